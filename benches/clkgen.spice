olobiquad clkgen: phase timing of the clock generator on its switch loads
.include $ROOT/benches/sar_load.spice
.param t_ramp=200n
.csparam half={vdd/2}

* supply and a clock through its driver's impedance
vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
vclk clk_src 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclk clk_src clk 100
cwclk clk 0 100f

* hold released at the start of the fourth phase 1
vhold hold_src 0 pwl(0 {vdd} 1.76u {vdd} 1.761u 0)
rhold hold_src hold 1k
cwhold hold 0 10f

xclkgen clk hold 0 p1 p1b p1d p1db p2 p2b p2d p2db rst rstb sar vdd 0 olobiquad_clkgen

* about twenty transmission gates and the phase wiring on each line
cp1 p1 0 170f
cp1b p1b 0 170f
cp1d p1d 0 170f
cp1db p1db 0 170f
cp2 p2 0 170f
cp2b p2b 0 170f
cp2d p2d 0 170f
cp2db p2db 0 170f
crst rst 0 100f
crstb rstb 0 100f

* the sar drive sees the next stage's gates, as in the filter testbenches
vmid mid 0 0.6
xsar mid mid sar mid mid vdd 0 bench_sar

.save v(p1) v(p1d) v(p2) v(p2d) v(sar) v(rst) i(vdd)
.tran 0.1n 4u 2.2u
.control
run

meas tran p2_fall when v(p2)=half fall=1
meas tran p2d_fall when v(p2d)=half fall=1
meas tran p1_rise when v(p1)=half rise=1 td=$&p2_fall
meas tran sar_rise when v(sar)=half rise=1 td=$&p2_fall
meas tran p1_fall when v(p1)=half fall=1 td=$&p1_rise
meas tran p1d_fall when v(p1d)=half fall=1 td=$&p1_rise
meas tran sar_fall when v(sar)=half fall=1 td=$&sar_rise
meas tran p2_rise when v(p2)=half rise=1 td=$&p1_fall
meas tran idd avg i(vdd) from=2.5u to=3.5u

let nonoverlap_12 = (p2_rise - p1_fall) * 1e9
let nonoverlap_21 = (p1_rise - p2_fall) * 1e9
let sar_lead = (sar_rise - p2_fall) * 1e9
let sar_lag = (p2_rise - sar_fall) * 1e9
let p1d_delay = (p1d_fall - p1_fall) * 1e9
let p2d_delay = (p2d_fall - p2_fall) * 1e9
let idd_ua = -idd * 1e6
echo "nonoverlap_ns = $&nonoverlap_12"
echo "nonoverlap_ns = $&nonoverlap_21"
echo "sar_margin_ns = $&sar_lead"
echo "sar_margin_ns = $&sar_lag"
echo "delay_ns = $&p1d_delay"
echo "delay_ns = $&p2d_delay"
echo "idd_ua = $&idd_ua"
rusage time
.endc
.end

olobiquad pd_current: supply current in power-down with the clock running
.include $ROOT/ip/olobiquad.spice
.include $ROOT/benches/sar_load.spice
.param t_ramp=200n t_rst=600n
.param fsel0=0 fsel1=0 fsel2=0
.include $ROOT/benches/harness.spice
.param pd_start=0 pd_end=1 t_pd=1.5u
.csparam clock_high={vdd} half={vdd/2}

vinp inp_src 0 0.6
vinn inn_src 0 0.6
vprep prep 0 0.6
vpren pren 0 0.6

* outside source's compliance
* the ideal 10 ua source has none, and would drive the ibias pin far past the supply through its
* 1 meg if the bias block ever let go of it. a real pmos source stops near its own supply, which
* this diode stands in for
xmcomply ibias_source vbench vbench vbench sg13_lv_pmos w=1u l=1u ng=1

.save i(vdda) i(vddd) v(sar) v(ready) v(clk) v(xdut.vcmi)

* the circuit is static in power-down, so the step may grow up to 2 us there
.tran 5n 103.5u 0 2u uic
.control
* readings 2 us and 100 us after pd rises, four clock periods each
let t_early = 3.5u
let t_late = 101.5u
let t_span = 2u
let t_early_end = t_early + t_span
let t_late_end = t_late + t_span

* clk reaches only the sequencer in power-down, whose current follows it at once, so between
* the readings it rests low and the step grows. it stops in a low half period after the early
* reading and restarts in phase 1.5 periods before the late one. delete all drops the stop, or
* resume would stop at once
stop when time > 5.52u
run
delete all
let t_restart = 100.75u
alter @vclk[pulse] = [ 0 $&clock_high $&t_restart 1n 1n 249n 500n ]
resume

meas tran idda_early avg i(vdda) from=$&t_early to=$&t_early_end
meas tran iddd_early avg i(vddd) from=$&t_early to=$&t_early_end
meas tran idda_late avg i(vdda) from=$&t_late to=$&t_late_end
meas tran iddd_late avg i(vddd) from=$&t_late to=$&t_late_end
meas tran sar_max max v(sar) from=$&t_early to=$&t_late_end
meas tran ready_max max v(ready) from=$&t_early to=$&t_late_end
meas tran vcmi_late find v(xdut.vcmi) at=$&t_late
meas tran clock_early when v(clk)=half rise=4 td=$&t_early
meas tran clock_late when v(clk)=half rise=4 td=$&t_late

let idd_early = -(idda_early + iddd_early) * 1e6
let idd_late = -(idda_late + iddd_late) * 1e6
let idda_early_ua = -idda_early * 1e6
let idda_late_ua = -idda_late * 1e6
let iddd_early_ua = -iddd_early * 1e6
let iddd_late_ua = -iddd_late * 1e6
let clock_early_us = (clock_early - t_early) * 1e6
let clock_late_us = (clock_late - t_late) * 1e6
let sar_mv = sar_max * 1e3
let ready_mv = ready_max * 1e3
echo "idd_pd_ua = $&idd_early"
echo "idd_pd_ua = $&idd_late"
echo "idd_pd_vdd_ua = $&idda_early_ua"
echo "idd_pd_vdd_ua = $&idda_late_ua"
echo "idd_pd_dig_ua = $&iddd_early_ua"
echo "idd_pd_dig_ua = $&iddd_late_ua"
echo "sar_pd_mv = $&sar_mv"
echo "ready_pd_mv = $&ready_mv"
echo "vcmi_pd_v = $&vcmi_late"
echo "clock_rise4_us = $&clock_early_us"
echo "clock_rise4_us = $&clock_late_us"
rusage time
.endc
.end

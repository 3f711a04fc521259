olobiquad code3_response: step between two levels after hold at code 3, sampled at the end of p1
.include $ROOT/ip/olobiquad.spice
.include $ROOT/benches/sar_load.spice
.param t_ramp=200n t_rst=600n t_step=208.75u
.param fsel0=1 fsel1=1 fsel2=0
.include $ROOT/benches/harness.spice

* fclk is clk / 8, so hold falls at 189.75 us and the step lands in p2 after the fifth sample
vinp inp_src 0 pwl(0 0.55 {t_step} 0.55 {t_step + 1n} 0.65)
vinn inn_src 0 pwl(0 0.65 {t_step} 0.65 {t_step + 1n} 0.55)
vprep prep 0 0.6
vpren pren 0 0.6

.save v(outp) v(outn) v(inp) v(inn) v(xdut.p1) v(xdut.hold)
* fclk toggles every fourth clk period and the circuit is quiet in between, so a 50 ns step
* cap costs no accuracy there and saves most of the time points; 60 samples after hold
.tran 5n 429u 0 50n uic
.control
* hold at 1 pc, as in the response testbench; delete all drops the stop, or resume would stop at once.
* the supply ramp and reset run at the sign-off options: since fclk passes clk during reset, the
* clock generator switches in the ramp, and at 1 pc with the 50 ns step cap the step collapsed at
* 89.6 ns at ss_1p08V_85C ("timestep too small", node vcm; design notes, run time of the corner
* code and power-down)
stop when time > 1u
run
delete all
option chgtol=1e-12
stop when time > 188u
resume
delete all
option chgtol=1e-13
resume
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let p1 = v(xdut.p1)
let hold = v(xdut.hold)
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata response.txt vout vin p1 hold
rusage time
.endc
.end

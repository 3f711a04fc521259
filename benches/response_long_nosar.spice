olobiquad response_long_nosar: the long step record without the sar load
.include $ROOT/ip/olobiquad.spice
* the sar is left out: an empty bench_sar takes its place
.subckt bench_sar outp outn sar prep pren vdd vss
.ends bench_sar
.param t_ramp=200n t_rst=600n t_step=95.1u
.param fsel0=0 fsel1=0 fsel2=0
.include $ROOT/benches/harness.spice

* -0.1 v to +0.1 v differential, in p2 so no sample straddles the step
vinp inp_src 0 pwl(0 0.55 {t_step} 0.55 {t_step + 1n} 0.65)
vinn inn_src 0 pwl(0 0.65 {t_step} 0.65 {t_step + 1n} 0.55)
vprep prep 0 0.6
vpren pren 0 0.6

.save v(outp) v(outn) v(inp) v(inn) v(xdut.p1) v(xdut.hold)
.options chgtol=1e-13
.tran 5n 175u uic
.control
run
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

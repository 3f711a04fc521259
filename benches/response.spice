olobiquad response: step between two levels after hold, sampled at the end of p1
.include $ROOT/ip/olobiquad.spice
.include $ROOT/benches/sar_load.spice
.param t_ramp=200n t_rst=600n t_step=35.1u
.param fsel0=0 fsel1=0 fsel2=0
.include $ROOT/benches/harness.spice

* -0.1 v to +0.1 v differential, in p2 so no sample straddles the step
vinp inp_src 0 pwl(0 0.55 {t_step} 0.55 {t_step + 1n} 0.65)
vinn inn_src 0 pwl(0 0.65 {t_step} 0.65 {t_step + 1n} 0.55)
vprep prep 0 0.6
vpren pren 0 0.6

.save v(outp) v(outn) v(inp) v(inn) v(xdut.p1) v(xdut.hold)
.tran 5n 75u uic
.control
* the 24.5 us before hold falls only bring the filter to its cleared state at the release, at a
* charge tolerance of 1 pc (design notes, the start-up window); delete all drops the stop, or
* resume would stop at once
option chgtol=1e-12
stop when time > 24.5u
run
delete all
* at a charge tolerance of 100 fc the fitted gains lie within 0.001 db of a reltol 1e-5 reference, closer than at 1 fc
option chgtol=1e-13
resume
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let p1 = v(xdut.p1)
let hold = v(xdut.hold)
* ten digits can print two time points near a clock edge as one time, which the post refuses
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata response.txt vout vin p1 hold
rusage time
.endc
.end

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
* the whole record at a charge tolerance of 1 pc, within 0.0033 db (20 khz) and 0.0003 db (dc)
* of a reltol 1e-5 reference (design notes, the start-up window)
option chgtol=1e-12
run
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

olobiquad startup_ramp: supplies ramped over 10 us, outputs and integrating capacitors start at a rail
.include $ROOT/ip/olobiquad.spice
.include $ROOT/benches/sar_load.spice
* rst_n is released after the ramp, as a power-on reset would
.param t_ramp=10u t_rst=10.6u
.param fsel0=0 fsel1=0 fsel2=0
.include $ROOT/benches/harness.spice

vinp inp_src 0 0.6
vinn inn_src 0 0.6
vprep prep 0 0.6
vpren pren 0 0.6

.ic v(xdut.v1p)={rail*vdd} v(xdut.v1n)={rail*vdd} v(outp)={rail*vdd} v(outn)={rail*vdd}
+ v(xdut.vg1p)={rail*vdd} v(xdut.vg1n)={rail*vdd} v(xdut.vg2p)={rail*vdd} v(xdut.vg2n)={rail*vdd}

.save v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.p1) v(xdut.p2)
* the common mode settles within the ramp, so 5 us after its end shows it staying
.tran 5n 15u uic
.control
* at 10 fc the settling time reads within 0.03 us of a tight reference and the run takes
* about two thirds of the time at 1 fc, while 100 fc read 3.5 us late (design notes, the
* start-up records)
option chgtol=1e-14
run
let cm1 = (v(xdut.v1p) + v(xdut.v1n)) / 2
let cm2 = (v(outp) + v(outn)) / 2
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
* ten digits can print two time points near a clock edge as one time, which the post refuses
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata startup_ramp.txt cm1 cm2 p1 p2
rusage time
.endc
.end

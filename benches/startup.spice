olobiquad startup: outputs and integrating capacitors start at a rail
.include $ROOT/ip/olobiquad.spice
.include $ROOT/benches/sar_load.spice
.param t_ramp=1n t_rst=600n
.param fsel0=0 fsel1=0 fsel2=0
.include $ROOT/benches/harness.spice

vinp inp_src 0 0.6
vinn inn_src 0 0.6
vprep prep 0 0.6
vpren pren 0 0.6

.ic v(xdut.v1p)={rail*vdd} v(xdut.v1n)={rail*vdd} v(outp)={rail*vdd} v(outn)={rail*vdd}
+ v(xdut.vg1p)={rail*vdd} v(xdut.vg1n)={rail*vdd} v(xdut.vg2p)={rail*vdd} v(xdut.vg2n)={rail*vdd}

.save v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.p1) v(xdut.p2) v(xdut.hold)
+ v(xdut.vg1p) v(xdut.vg1n) v(xdut.vg2p) v(xdut.vg2n) v(xdut.vcmi)
+ v(xdut.xota1.x1) v(xdut.xota1.y1) v(xdut.xota1.x2) v(xdut.xota1.y2)
+ v(xdut.xota2.x1) v(xdut.xota2.y1) v(xdut.xota2.x2) v(xdut.xota2.y2)

* hold falls about 25.3 us in, then 20 cycles of filtering
* the first 10 us at 100 fc: at typical, rail 1, the settling time reads 4.887 us against 5.041 us
* at 1 fc and 5.047 us in a reltol 1e-5 reference, and at rail 0 within 0.27 us of 10 fc at every
* corner, in about 60% of the time (design notes, run time of the corner code and power-down)
.options chgtol=1e-13
.tran 5n 36u uic
.control
* the common mode settles in the first 10 us at every corner and is then held flat by the
* cleared integrators until hold falls, so 10 us to 24.5 us run at a charge tolerance of 1 pc
* and the 20 cycles after hold at 100 fc (design notes, the start-up window); delete all
* drops each stop, or resume would stop at once
stop when time > 10u
run
delete all
option chgtol=1e-12
stop when time > 24.5u
resume
delete all
option chgtol=1e-13
resume
let cm1 = (v(xdut.v1p) + v(xdut.v1n)) / 2
let cm2 = (v(outp) + v(outn)) / 2
let vgcm1 = (v(xdut.vg1p) + v(xdut.vg1n)) / 2
let vgcm2 = (v(xdut.vg2p) + v(xdut.vg2n)) / 2
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let hold = v(xdut.hold)
let vcmi = v(xdut.vcmi)

* follower source to drain, one column a follower
let vsd11 = v(xdut.xota1.x1) - v(xdut.xota1.y1)
let vsd12 = v(xdut.xota1.x2) - v(xdut.xota1.y2)
let vsd21 = v(xdut.xota2.x1) - v(xdut.xota2.y1)
let vsd22 = v(xdut.xota2.x2) - v(xdut.xota2.y2)
* ten digits can print two time points near a clock edge as one time, which the post refuses
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata startup.txt cm1 cm2 vgcm1 vgcm2 p1 p2 vcmi hold vsd11 vsd12 vsd21 vsd22
rusage time
.endc
.end

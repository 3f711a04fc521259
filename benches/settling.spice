olobiquad settling: sar held at the opposite full scale connects at +0.4 v differential
.include $ROOT/ip/olobiquad.spice
.include $ROOT/benches/sar_load.spice
.param t_ramp=200n t_rst=600n
.param fsel0=0 fsel1=0 fsel2=0
.include $ROOT/benches/harness.spice

* the output passes +0.4 v about 26 us after hold ends
vinp inp_src 0 0.8
vinn inn_src 0 0.4
vprep prep 0 0.4
vpren pren 0 0.8

.save v(outp) v(outn) v(xdut.p1) v(sar) v(xdut.v1p) v(xdut.v1n) v(vdd)
+ v(xdut.xota2.ap) v(xdut.xota2.an) v(xdut.xota2.bp) v(xdut.xota2.bn)
.tran 5n 51.6u 50.9u uic
.control
* the 51 us before the window only bring the filter to its state there, for which a charge
* tolerance of 1 pc serves (the held output within 0.32 mv of the tight reference's). the
* settling time is set by the tolerances inside the window, so the last 0.4 us, from 55 ns
* before the sar connects, run at those of the tight reference, trtol back at 1
* (design notes, the settling window). delete all drops the stop, or resume would stop at once
option chgtol=1e-12
stop when time > 51.2u
run
delete all
option reltol=1e-5 chgtol=1e-17 trtol=1
resume
let vout = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
let p1 = v(xdut.p1)
let sar = v(sar)

* drops across the output stack of ota2, source to sink, both branches
let source_p = v(vdd) - v(xdut.xota2.ap)
let cascode_p = v(xdut.xota2.ap) - v(outp)
let ncascode_p = v(outp) - v(xdut.xota2.bp)
let sink_p = v(xdut.xota2.bp)
let source_n = v(vdd) - v(xdut.xota2.an)
let cascode_n = v(xdut.xota2.an) - v(outn)
let ncascode_n = v(outn) - v(xdut.xota2.bn)
let sink_n = v(xdut.xota2.bn)
* ten digits can print two time points near a clock edge as one time, which the post refuses
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata settling.txt vout vocm p1 sar source_p cascode_p ncascode_p sink_p source_n cascode_n ncascode_n sink_n
rusage time
.endc
.end

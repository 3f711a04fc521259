olobiquad function: 0.8 vpp differential 10 khz tone from power-up, gain over one period after ready
.include $ROOT/ip/olobiquad.spice
.include $ROOT/benches/sar_load.spice
.param t_ramp=200n t_rst=600n
.param fsel0=0 fsel1=0 fsel2=0
.include $ROOT/benches/harness.spice

vinp inp_src 0 sin(0.6 0.2 10k)
vinn inn_src 0 sin(0.6 -0.2 10k)
vprep prep 0 0.6
vpren pren 0 0.6

.save v(outp) v(outn) v(inp) v(inn) v(xdut.p1) v(ready)
.tran 5n 216u uic
.control
* the whole record at a charge tolerance of 1 pc: the gain error moved by 0.0003 db from 100 fc
* and by 0.001 db from 100 fc to 10 fc on the extracted ota (design notes, the function window)
option chgtol=1e-12
run
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let p1 = v(xdut.p1)
let ready = v(ready)
* ten digits can print two time points near a clock edge as one time, which the post refuses
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata function.txt vout vin p1 ready
rusage time
.endc
.end

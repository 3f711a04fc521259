olobiquad wake: wake-up from power-down at code 0, vcmi and the virtual grounds starting at vdd, the outputs at vss
.include $ROOT/ip/olobiquad.spice
.include $ROOT/benches/sar_load.spice
.param t_ramp=1n t_rst=600n
.param fsel0=0 fsel1=0 fsel2=0
.include $ROOT/benches/harness.spice
.param pd_start=1 pd_end=0 t_pd=1u

vinp inp_src 0 0.6
vinn inn_src 0 0.6
vprep prep 0 0.6
vpren pren 0 0.6

* outside source's compliance, as in pd_current
xmcomply ibias_source vbench vbench vbench sg13_lv_pmos w=1u l=1u ng=1

* reference bias block, never powered down, whose vcmi the virtual grounds must reach by the end
* of hold; the filter's own vcmi can't serve, because the reset switches tie them to it all through hold
iref vbench ibias_ref 10u
cref ibias_ref 0 1p
xref ibias_ref vbn_ref vbnc_ref vbpc_ref vbp_ref vbcm_ref vcmi_ref 0 vbench 0 olobiquad_bias

* power-down pulls vcmi and, through the reset switches, every virtual ground to vdd, while the
* floating outputs leak down to vss (within 100 us at ss_1p08V_85C). that is the state after a long
* power-down and the slowest for vcmi, which must then recharge the integrating capacitors
.ic v(xdut.vcmi)={vdd} v(xdut.vg1p)={vdd} v(xdut.vg1n)={vdd} v(xdut.vg2p)={vdd} v(xdut.vg2n)={vdd}
+ v(xdut.v1p)=0 v(xdut.v1n)=0 v(outp)=0 v(outn)=0

.save v(outp) v(outn) v(xdut.v1p) v(xdut.v1n) v(xdut.p1) v(xdut.p2) v(xdut.hold) v(pd)
+ v(xdut.vg1p) v(xdut.vg1n) v(xdut.vg2p) v(xdut.vg2n) v(xdut.vcmi) v(vcmi_ref)

* hold falls about 25.75 us in, 24 us after fclk restarts. At 100 fC the run takes half the
* time at 1 fC and reads within 0.007 mV (wake_vg) and 0.12 us (wake_cm) of a reltol 1e-5
* reference at typical, while 1 pC reads wake_vg 0.43 mV high, and 0.59 mV with 10 fC again
* from 24 us (design notes, run time of the corner code and power-down)
.options chgtol=1e-13
.tran 5n 26u uic
.control
run
let cm1 = (v(xdut.v1p) + v(xdut.v1n)) / 2
let cm2 = (v(outp) + v(outn)) / 2
let vgcm1 = (v(xdut.vg1p) + v(xdut.vg1n)) / 2
let vgcm2 = (v(xdut.vg2p) + v(xdut.vg2n)) / 2
let p1 = v(xdut.p1)
let p2 = v(xdut.p2)
let hold = v(xdut.hold)
let pd = v(pd)
let vcmi = v(xdut.vcmi)
let vcmi_ref = v(vcmi_ref)
* ten digits can print two time points near a clock edge as one time, which the post refuses
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata wake.txt cm1 cm2 vgcm1 vgcm2 p1 p2 vcmi vcmi_ref hold pd
rusage time
.endc
.end

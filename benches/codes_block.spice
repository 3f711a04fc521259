olobiquad codes_block: one section at code 0, then one slow cycle at code 7
.include @HEADER@
.include @CELLS@
.include @ROOT@/ip/olobiquad.spice
.include @ROOT@/benches/sar_load.spice

.param t_rst=600n t_hold=3u t_switch=8.05u t_restart=8.3u t_end=74u

* supplies, bench parts on their own supply
vdda vdd 0 {vdd}
vddd vdd_dig 0 {vdd}
vbench vbench 0 {vdd}

* chip reference and bias source, as in the whole-circuit harness
vref vref 0 0.6
rvcm vref vcm 100
ibias vbench ibias_source 10u
ribias ibias_source ibias_return 1meg
iret vbench ibias_return 10u
xmret ibias_return ibias_return 0 0 sg13_lv_nmos w=4u l=10u ng=2 as=0 ad=0 ps=0 pd=0
vibias ibias_source ibias 0
cibias ibias 0 1p

* clock starts high, so the clock generator's reset latch is transparent at the operating point
vclk clk_src 0 pulse({vdd} 0 250n 1n 1n 249n 500n)
rclk clk_src clk 100
cwclk clk 0 100f

* hold for the first cycles, then running
vhold hold_src 0 pwl(0 {vdd} {t_hold} {vdd} {t_hold + 1n} 0)
rhold hold_src hold 100
cwhold hold 0 100f

* The sequencer divides clk. It runs at code 0 from reset, then rst_n falls in a phase 1 while
* clk is high, which stops fclk high at once, and the sequencer takes code 7 while stopped. On
* restart fclk stays high for 64 clk periods more, so the slow phase 1 is 33.5 us and the slow
* phase 2 is 32 us.
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst + 1n} {vdd} {t_switch} {vdd} {t_switch + 1n} 0 {t_restart} 0 {t_restart + 1n} {vdd})
rrst rst_src rst_n 100
cwrst rst_n 0 100f
vfsel fsel_src 0 pwl(0 0 {t_switch} 0 {t_switch + 1n} {vdd})
rfsel fsel_src fsel 100
cwfsel fsel 0 100f
xseq clk rst_n fsel fsel fsel 0 fclk seq_hold ready vdd_dig 0 olobiquad_seq

* zero input through the source impedance
rinp vcm inp 1k
rinn vcm inn 1k
cwinp inp 0 100f
cwinn inn 0 100f
vprep prep 0 0.6
vpren pren 0 0.6

* one section, pd tied low
xbias ibias vbn vbnc vbpc vbp vbcm vcmi 0 vdd 0 olobiquad_bias
xclkgen fclk hold 0 p1 p1b p1d p1db p2 p2b p2d p2db rst rstb sar vdd 0 olobiquad_clkgen
xota1 vg1n vg1p v1p v1n cmfb1 vcm vbn vbnc vbpc vbp vbcm p1 p1b p2 p2b vdd 0 olobiquad_ota
xota2 vg2n vg2p outp outn cmfb2 vcm vbn vbnc vbpc vbp vbcm p1 p1b p2 p2b vdd 0 olobiquad_ota
xnetwork vg1p vg1n v1p v1n vg2p vg2n outp outn inp inn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd 0 olobiquad_network
xsar outp outn sar prep pren vbench 0 bench_sar

* The cmfb nodes hold only charge, so they start at their code-0 value, read once from a run of
* this testbench at tt_1p20V_27C. Hold ties the virtual grounds to vcmi at the operating point.
* Setting the outputs too made the operating point fail at ss_1p08V_m20C, so they start where
* the cmfb value puts them, and hold and the code-0 cycles before the switch settle them.
.ic v(cmfb1)=0.21865 v(cmfb2)=0.21865
* ngspice's first plain Newton solve ran into NaN at ss_1p08V_m20C, after which gmin stepping,
* source stepping and the transient operating point all failed; noopiter goes straight to gmin
* stepping, which finds the operating point at every corner, the same one at typical (offset
* shift 11.115 mV against 11.105 mV). At 100 fC the record takes 100 s instead of 245 s at
* typical and reads 11.005 mV (design notes, run time of the corner code and power-down)
.options noopiter chgtol=1e-13

.save v(p1) v(p2) v(fclk) v(vcmi) v(vg1p) v(vg1n) v(v1p) v(v1n) v(vg2p) v(vg2n) v(outp) v(outn) v(cmfb1) v(cmfb2)
* the slow phases are quiet between clk edges, where a 50 ns step cap halves the time points
.tran 5n {t_end} 0 50n
.control
run
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata block.txt v(p1) v(p2) v(vcmi) v(vg1p) v(vg1n) v(v1p) v(v1n) v(vg2p) v(vg2n) v(outp) v(outn) v(cmfb1) v(cmfb2)
echo "case block"
let rows = length(v(p1))
echo "rows = $&rows"
rusage time
.endc
.end

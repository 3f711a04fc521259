olobiquad seq_check: synthesised sequencer on the kit's standard cells, code 0 to ready, a pd cycle, then code 1 to the end of hold
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/seq/olobiquad_seq.spice
.param vdd=1.2 t_rst=600n t_fsel=30125n t_pd=113625n t_wake=116125n
.temp 27

* The supply is on from the start and the run begins from a computed operating
* point, with rst_n low, so every flop starts in reset.
vddd vdd_dig 0 {vdd}

* inputs through their drivers' impedance and a kit buffer
vclk clk_src 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclk clk_src clk_pin 100
cwclk clk_pin 0 100f
xbclk clk clk_pin vdd_dig 0 sg13g2_buf_1
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst + 1n} {vdd})
rrst rst_src rst_pin 100
cwrst rst_pin 0 100f
xbrst rst_n rst_pin vdd_dig 0 sg13g2_buf_1

* fsel0 rises while the filter runs at code 0, so it is taken only at the wake-up after pd
vfsel0 fsel0_src 0 pwl(0 0 {t_fsel} 0 {t_fsel + 1n} {vdd})
rfsel0 fsel0_src fsel0_pin 100
cwfsel0 fsel0_pin 0 100f
xbfsel0 fsel0 fsel0_pin vdd_dig 0 sg13g2_buf_1
rfsel1 fsel1 0 100
rfsel2 fsel2 0 100
vpd pd_src 0 pwl(0 0 {t_pd} 0 {t_pd + 1n} {vdd} {t_wake} {vdd} {t_wake + 1n} 0)
rpd pd_src pd_pin 100
cwpd pd_pin 0 100f
xbpd pd pd_pin vdd_dig 0 sg13g2_buf_1

xseq clk rst_n fsel0 fsel1 fsel2 pd fclk hold ready vdd_dig 0 olobiquad_seq

* fclk drives the clock generator's first inverter, hold the input pair of its reset latch
xpfclk sf fclk vdd_dig vdd_dig sg13_lv_pmos w=0.3u l=0.13u ng=1
xnfclk sf fclk 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1
xplatch sl0 hold vdd_dig vdd_dig sg13_lv_pmos w=0.3u l=0.13u ng=1
xnlatch sl1 hold 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1

.options method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-15
.save v(hold) v(ready) v(fclk) v(xseq.sync_1) v(xseq.pd_sync_1) v(xseq.request) v(xseq.code_0)
+ v(xseq.count_1) v(xseq.count_2) v(xseq.count_3) v(xseq.count_4) v(xseq.count_5)
+ v(xseq.count_6) v(xseq.count_7)

* Ready rises about 113.25 us in and hold falls at code 1 about 164.25 us in. With steps
* of up to 50 ns a flop toggled during the step into a clock edge, before its clock
* moved, so the step stays capped at 5 ns.
.tran 5n 165u 0 5n
.control
run
let hold = v(hold)
let ready = v(ready)
let fclk = v(fclk)
let sync_1 = v(xseq.sync_1)
let pd_sync_1 = v(xseq.pd_sync_1)
let request = v(xseq.request)
let code_0 = v(xseq.code_0)
let count_1 = v(xseq.count_1)
let count_2 = v(xseq.count_2)
let count_3 = v(xseq.count_3)
let count_4 = v(xseq.count_4)
let count_5 = v(xseq.count_5)
let count_6 = v(xseq.count_6)
let count_7 = v(xseq.count_7)
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata seq_check.txt hold ready fclk sync_1 pd_sync_1 request code_0 count_1 count_2 count_3 count_4 count_5 count_6 count_7
rusage time
.endc
.end

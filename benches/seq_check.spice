olobiquad seq_check: synthesised sequencer on the kit's standard cells, from reset to ready
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../build/seq/olobiquad_seq.spice
.param vdd=1.2 t_rst=600n
.temp 27

* The supply is on from the start and the run begins from a computed operating
* point, with rst_n low, so every flop starts in reset.
vddd vdd_dig 0 {vdd}

* clock and reset through their drivers' impedance and a kit buffer
vclk clk_src 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclk clk_src clk_pin 100
cwclk clk_pin 0 100f
xbclk clk clk_pin vdd_dig 0 sg13g2_buf_1
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst + 1n} {vdd})
rrst rst_src rst_pin 100
cwrst rst_pin 0 100f
xbrst rst_n rst_pin vdd_dig 0 sg13g2_buf_1

xseq clk rst_n hold ready vdd_dig 0 olobiquad_seq

* hold drives the input pair of the clock generator's reset latch
xplatch sl0 hold vdd_dig vdd_dig sg13_lv_pmos w=0.3u l=0.13u ng=1
xnlatch sl1 hold 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=1

.options method=gear reltol=1e-3 abstol=1e-10 chgtol=1e-15
.save v(hold) v(ready) v(xseq.sync_0) v(xseq.run_n) v(xseq.count_1) v(xseq.count_2)
+ v(xseq.count_3) v(xseq.count_4) v(xseq.count_5) v(xseq.count_6) v(xseq.count_7)

* Ready rises about 113.25 us in. With steps of up to 50 ns a flop toggled
* during the step into a clock edge, before its clock moved, so the step stays
* capped at 5 ns.
.tran 5n 114u 0 5n
.control
run
let hold = v(hold)
let ready = v(ready)
let sync_0 = v(xseq.sync_0)
let run_n = v(xseq.run_n)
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
wrdata seq_check.txt hold ready sync_0 run_n count_1 count_2 count_3 count_4 count_5 count_6 count_7
rusage time
.endc
.end

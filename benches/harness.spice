* supplies ramp up at power-up, bench parts on their own supply
vdda vdd 0 pwl(0 0 {t_ramp} {vdd})
vddd vdd_dig 0 pwl(0 0 {t_ramp} {vdd})
vbench vbench 0 pwl(0 0 {t_ramp} {vdd})

* chip reference
vref vref 0 0.6
rvcm vref vcm 100

* outside bias source, 10 ua behind 1 meg, read by vibias
* the 1 meg returns to a copy of the bias block's input diode fed with its own 10 ua, so it
* carries no current at the operating point. keep the copy the size of xmin in olobiquad_bias
ibias vbench ibias_source 10u
ribias ibias_source ibias_return 1meg
iret vbench ibias_return 10u
xmret ibias_return ibias_return 0 0 sg13_lv_nmos w=4u l=10u ng=2 as=0 ad=0 ps=0 pd=0
vibias ibias_source ibias 0
cibias ibias 0 1p

* clock and reset through their drivers' impedance
vclk clk_src 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclk clk_src clk 100
cwclk clk 0 100f
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst + 1n} {vdd})
rrst rst_src rst_n 100
cwrst rst_n 0 100f

* corner code and power-down, code 0 and running unless the bench sets them
vfsel0 fsel0_src 0 {fsel0 * vdd}
rfsel0 fsel0_src fsel0 100
cwfsel0 fsel0 0 100f
vfsel1 fsel1_src 0 {fsel1 * vdd}
rfsel1 fsel1_src fsel1 100
cwfsel1 fsel1 0 100f
vfsel2 fsel2_src 0 {fsel2 * vdd}
rfsel2 fsel2_src fsel2 100
cwfsel2 fsel2 0 100f
* pd steps from pd_start to pd_end at t_pd; a bench that moves it sets these after including this
* file, because ngspice keeps the last definition of a parameter
.param pd_start=0 pd_end=0 t_pd=1
vpd pd_src 0 pwl(0 {pd_start * vdd} {t_pd} {pd_start * vdd} {t_pd + 1n} {pd_end * vdd})
rpd pd_src pd 100
cwpd pd 0 100f

* signal source impedance
rinp inp_src inp 1k
rinn inn_src inn 1k
cwinp inp 0 100f
cwinn inn 0 100f

xdut vdd vdd_dig 0 clk rst_n fsel0 fsel1 fsel2 pd ibias vcm inp inn outp outn ready sar olobiquad
xsar outp outn sar prep pren vbench 0 bench_sar

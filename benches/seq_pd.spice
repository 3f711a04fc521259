olobiquad seq_pd: synthesised sequencer on its kit cells in power-down with the clock running
.include @HEADER@
.include @KIT_CELLS@
.include @SEQUENCER@

* supply on from the start, from an operating point with rst_n low, so every flop starts in reset
vddd vdd_dig 0 {vdd}

* inputs through their drivers' impedance, code 0
vclk clk_src 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
rclk clk_src clk 100
cwclk clk 0 100f
vrst rst_src 0 pwl(0 0 600n 0 601n {vdd})
rrst rst_src rst_n 100
cwrst rst_n 0 100f
vpd pd_src 0 pwl(0 0 1.5u 0 1.501u {vdd})
rpd pd_src pd 100
cwpd pd 0 100f
rfsel0 fsel0 0 100
rfsel1 fsel1 0 100
rfsel2 fsel2 0 100

xseq clk rst_n fsel0 fsel1 fsel2 pd fclk hold ready vdd_dig 0 olobiquad_seq

* clock generator and pads on the outputs
cwfclk fclk 0 5f
cwhold hold 0 5f
cwready ready 0 5f

.csparam half={vdd/2}

.save i(vddd) v(fclk) v(hold) v(ready) v(clk)

* A step of up to 50 ns let a flop toggle in the step into a clock edge, before its clock
* moved (seq_check), so the step stays capped at 5 ns.
.tran 5n 5.5u 0 5n
.control
run

* fclk stops by the third clk edge after pd and the gate closes one edge later, so the reading
* starts 1.5 periods after that. Every clk period in power-down is the same, so two serve: at
* tt_1p20V_27C the two periods from 4.5 us read 0.11989 uA and the four periods of the longer
* deck before 0.11974 uA (design notes, run time of the corner code and power-down)
let t_start = 4.5u
let t_end = 5.5u
meas tran iddd avg i(vddd) from=$&t_start to=$&t_end
meas tran fclk_min min v(fclk) from=$&t_start to=$&t_end
meas tran hold_min min v(hold) from=$&t_start to=$&t_end
meas tran ready_max max v(ready) from=$&t_start to=$&t_end
meas tran clock_rise when v(clk)=$&half rise=2 td=$&t_start

let idd_ua = -iddd * 1e6
let clock_us = (clock_rise - t_start) * 1e6
echo "seq_idd_pd_ua = $&idd_ua"
echo "fclk_pd_min_v = $&fclk_min"
echo "hold_pd_min_v = $&hold_min"
echo "ready_pd_max_v = $&ready_max"
echo "clock_rise2_us = $&clock_us"
rusage time
.endc
.end

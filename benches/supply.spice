olobiquad supply: analog supply current over 20 cycles from 1 us after hold is released, filtering a full-scale tone
.include $ROOT/ip/olobiquad.spice
.include $ROOT/benches/sar_load.spice
.param t_ramp=200n t_rst=600n
.param fsel0=0 fsel1=0 fsel2=0
.include $ROOT/benches/harness.spice

vinp inp_src 0 sin(0.6 0.2 10k)
vinn inn_src 0 sin(0.6 -0.2 10k)
vprep prep 0 0.6
vpren pren 0 0.6

* hold falls about 25.3 us after power-up; averaging after ready instead read 0.12 uA more
.save v(xdut.hold) i(vdda) i(vddd) i(vibias)
* at 100 fc the average lies within 0.06 ua of a reltol 1e-5 reference and the run takes half the time
.options chgtol=1e-13
.tran 5n 38u uic
.control
run
meas tran t_hold when v(xdut.hold)=0.6 fall=1
let t_start = t_hold + 1u
let t_end = t_start + 10u
meas tran idda avg i(vdda) from=$&t_start to=$&t_end
meas tran iddd avg i(vddd) from=$&t_start to=$&t_end
meas tran ibias avg i(vibias) from=$&t_start to=$&t_end
let idd = -idda * 1e6
let idd_dig = -iddd * 1e6
echo "idd_ua = $&idd"
echo "idd_dig_ua = $&idd_dig"
let ibias_ua = ibias * 1e6
echo "ibias_ua = $&ibias_ua"
let t_hold_us = t_hold * 1e6
echo "t_hold_us = $&t_hold_us"
rusage time
.endc
.end

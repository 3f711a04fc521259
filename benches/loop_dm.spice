olobiquad loop_dm: differential loop gain of each integrator in each phase, filter network with static switches
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../ip/olobiquad_tg.spice
.include ../ip/olobiquad_ota.spice
.include ../ip/olobiquad_bias.spice
.include $ROOT/ip/olobiquad.spice
.include $ROOT/benches/sar_load.spice

.param vinj=1 iinj=0


* one filter with its own bias, both otas and the sar, phases tied to the supplies
* the tian probe of an ota is active when its probe parameter is 1
* the 1 gh inductors are dc paths that open over the sweep, so the operating point is that of a settled transient
.subckt bench_case vref p1 p1b p2 p2b vdd vss probe1=0 probe2=0
rvcm vref vcm 100
rinp vref inp 1k
rinn vref inn 1k
* the 1 meg returns to a copy of the bias block's input diode fed with its own 10 ua, so it
* carries no current at the operating point. keep the copy the size of xmin in olobiquad_bias
iib vdd ibias 10u
rib ibias ibias_return 1meg
cib ibias vss 1p
iret vdd ibias_return 10u
xmret ibias_return ibias_return vss vss sg13_lv_nmos w=4u l=10u ng=2 as=0 ad=0 ps=0 pd=0
xbias ibias vbn vbnc vbpc vbp vbcm vcmi vss vdd vss olobiquad_bias
xcore vg1p vg1n v1p v1n vg2p vg2n outp outn inp inn vcm vcmi p1 p1b p1 p1b p2 p2b p2 p2b vss vdd vdd vss olobiquad_network
xota1 xp1 xn1 v1p v1n cmfb1 vcm vbn vbnc vbpc vbp vbcm p1 p1b p2 p2b vdd vss olobiquad_ota
xota2 xp2 xn2 outp outn cmfb2 vcm vbn vbnc vbpc vbp vbcm p1 p1b p2 p2b vdd vss olobiquad_ota
xsar outp outn p1 vcm vcm vdd vss bench_sar

* probes
vpp1 xp1 vg1n dc 0 ac {probe1*vinj}
vpn1 xn1 vg1p dc 0 ac {-probe1*vinj}
ipp1 vss xp1 dc 0 ac {probe1*iinj}
ipn1 vss xn1 dc 0 ac {-probe1*iinj}
vpp2 xp2 vg2n dc 0 ac {probe2*vinj}
vpn2 xn2 vg2p dc 0 ac {-probe2*vinj}
ipp2 vss xp2 dc 0 ac {probe2*iinj}
ipn2 vss xn2 dc 0 ac {-probe2*iinj}

* dc paths for the virtual grounds and cmfb
egn1 gn1 vss vol='v(vcmi)-(v(v1p)-v(v1n))/2'
egp1 gp1 vss vol='v(vcmi)+(v(v1p)-v(v1n))/2'
ecm1 gc1 vss vol='(v(v1p)+v(v1n))/2-v(vcm)+v(vbcm)'
lgn1 gn1 vg1n 1g
lgp1 gp1 vg1p 1g
lcm1 gc1 cmfb1 1g
egn2 gn2 vss vol='v(vcmi)-(v(outp)-v(outn))/2'
egp2 gp2 vss vol='v(vcmi)+(v(outp)-v(outn))/2'
ecm2 gc2 vss vol='(v(outp)+v(outn))/2-v(vcm)+v(vbcm)'
lgn2 gn2 vg2n 1g
lgp2 gp2 vg2p 1g
lcm2 gc2 cmfb2 1g
.ends bench_case

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.6

xi1p1 vref vdd vss vss vdd vdd vss bench_case probe1=1
xi1p2 vref vss vdd vdd vss vdd vss bench_case probe1=1
xi2p1 vref vdd vss vss vdd vdd vss bench_case probe2=1
xi2p2 vref vss vdd vdd vss vdd vss bench_case probe2=1

.control
set noaskquit

* voltage injection
alterparam vinj=1
alterparam iinj=0
reset
op
foreach c i1p1 i1p2 i2p1 i2p2
  let vg1cm = (v(x{$c}.vg1p)+v(x{$c}.vg1n))/2
  let vg2cm = (v(x{$c}.vg2p)+v(x{$c}.vg2n))/2
  let out1cm = (v(x{$c}.v1p)+v(x{$c}.v1n))/2
  let out2cm = (v(x{$c}.outp)+v(x{$c}.outn))/2
  let out1dm_mv = (v(x{$c}.v1p)-v(x{$c}.v1n))*1000
  let out2dm_mv = (v(x{$c}.outp)-v(x{$c}.outn))*1000
  let cmfb1v = v(x{$c}.cmfb1)
  let cmfb2v = v(x{$c}.cmfb2)
  let vcmiv = v(x{$c}.vcmi)
  echo "vcmi_$c = $&vcmiv"
  echo "vg1_cm_$c = $&vg1cm"
  echo "v1_cm_$c = $&out1cm"
  echo "v1_dm_mv_$c = $&out1dm_mv"
  echo "cmfb1_$c = $&cmfb1v"
  echo "vg2_cm_$c = $&vg2cm"
  echo "out_cm_$c = $&out2cm"
  echo "out_dm_mv_$c = $&out2dm_mv"
  echo "cmfb2_$c = $&cmfb2v"
end
ac dec 40 100 3g
set plotv = $curplot
foreach k 1 2
foreach p p1 p2
  set c = i{$k}{$p}
  let vx_$c = v(x{$c}.xp{$k})/2-v(x{$c}.xn{$k})/2
  let iv_$c = i(v.x{$c}.vpp{$k})/2-i(v.x{$c}.vpn{$k})/2
end
end

* current injection
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 100 3g

foreach k 1 2
foreach p p1 p2
  set c = i{$k}{$p}
  let vx1 = {$plotv}.vx_$c
  let iv1 = {$plotv}.iv_$c
  let vx2 = v(x{$c}.xp{$k})/2-v(x{$c}.xn{$k})/2
  let iv2 = i(v.x{$c}.vpp{$k})/2-i(v.x{$c}.vpn{$k})/2
  let loopgain = -1/(1-1/(2*(iv1*vx2-vx1*iv2)+vx1+iv2))
  let gain_db = db(loopgain)
  let phase_deg = cph(loopgain)*180/pi
  let f = real(frequency)
  let n = length(f)
  let j = 1
  let ugf = -1
  let pm = -999
  while j < n
    if gain_db[j] < 0
      if gain_db[j-1] >= 0
        let a = gain_db[j-1]/(gain_db[j-1]-gain_db[j])
        let ugf = exp(ln(f[j-1])+a*(ln(f[j])-ln(f[j-1])))
        let pm = 180+phase_deg[j-1]+a*(phase_deg[j]-phase_deg[j-1])
        let j = n
      end
    end
    let j = j+1
  end
  let ugf_mhz = ugf/1e6
  let dc_gain_db = gain_db[0]
  echo "case $c"
  echo "loop_gain_100_db = $&dc_gain_db"
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm"
end
end
rusage time
.endc

.end

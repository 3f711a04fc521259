olobiquad loop_cm: common-mode loop gain of each ota broken at cmfb, filter network with static switches
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../ip/olobiquad_tg.spice
.include ../ip/olobiquad_ota.spice
.include ../ip/olobiquad_bias.spice
.include $ROOT/ip/olobiquad.spice
.include $ROOT/benches/sar_load.spice


* one filter with its own bias, both otas and the sar, phases tied to the supplies
* cmfb of each ota is forced through a 0 v source on a node held by 1 f
* hold=1 clamps the outputs with 1 f, so the forcing current sees no loop
.subckt bench_case vref p1 p1b p2 p2b vdd vss hold=1e-21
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
xota1 vg1n vg1p v1p v1n cmfb1 vcm vbn vbnc vbpc vbp vbcm p1 p1b p2 p2b vdd vss olobiquad_ota
xota2 vg2n vg2p outp outn cmfb2 vcm vbn vbnc vbpc vbp vbcm p1 p1b p2 p2b vdd vss olobiquad_ota
xsar outp outn p1 vcm vcm vdd vss bench_sar

* output clamps
chold1p v1p vss {hold}
chold1n v1n vss {hold}
chold2p outp vss {hold}
chold2n outn vss {hold}

* forced cmfb
vf1 cmfb1 fc1 dc 0 ac 1
cfc1 fc1 vss 1
vf2 cmfb2 fc2 dc 0 ac 1
cfc2 fc2 vss 1

* dc paths for the virtual grounds and cmfb
egn1 gn1 vss vol='v(vcmi)-(v(v1p)-v(v1n))/2'
egp1 gp1 vss vol='v(vcmi)+(v(v1p)-v(v1n))/2'
ecm1 gc1 vss vol='(v(v1p)+v(v1n))/2-v(vcm)+v(vbcm)'
lgn1 gn1 vg1n 1g
lgp1 gp1 vg1p 1g
lcm1 gc1 fc1 1g
egn2 gn2 vss vol='v(vcmi)-(v(outp)-v(outn))/2'
egp2 gp2 vss vol='v(vcmi)+(v(outp)-v(outn))/2'
ecm2 gc2 vss vol='(v(outp)+v(outn))/2-v(vcm)+v(vbcm)'
lgn2 gn2 vg2n 1g
lgp2 gp2 vg2p 1g
lcm2 gc2 fc2 1g
.ends bench_case

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.6

xloop_p1 vref vdd vss vss vdd vdd vss bench_case
xopen_p1 vref vdd vss vss vdd vdd vss bench_case hold=1
xloop_p2 vref vss vdd vdd vss vdd vss bench_case
xopen_p2 vref vss vdd vdd vss vdd vss bench_case hold=1

.control
set noaskquit
op
foreach p p1 p2
  let vcmiv = v(xloop_{$p}.vcmi)
  let vbcmv = v(xloop_{$p}.vbcm)
  let out1cm = (v(xloop_{$p}.v1p)+v(xloop_{$p}.v1n))/2
  let out2cm = (v(xloop_{$p}.outp)+v(xloop_{$p}.outn))/2
  let vg1cm = (v(xloop_{$p}.vg1p)+v(xloop_{$p}.vg1n))/2
  let vg2cm = (v(xloop_{$p}.vg2p)+v(xloop_{$p}.vg2n))/2
  let cmfb1v = v(xloop_{$p}.cmfb1)
  let cmfb2v = v(xloop_{$p}.cmfb2)
  echo "vcmi_$p = $&vcmiv"
  echo "vbcm_$p = $&vbcmv"
  echo "v1_cm_$p = $&out1cm"
  echo "vg1_cm_$p = $&vg1cm"
  echo "cmfb1_$p = $&cmfb1v"
  echo "out_cm_$p = $&out2cm"
  echo "vg2_cm_$p = $&vg2cm"
  echo "cmfb2_$p = $&cmfb2v"
end

ac dec 40 1k 3g
foreach k 1 2
foreach p p1 p2
  let loopgain = i(v.xloop_{$p}.vf{$k})/i(v.xopen_{$p}.vf{$k})-1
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
  let low_db = gain_db[0]
  let low_deg = phase_deg[0]
  echo "case cm_i{$k}{$p}"
  echo "cm_loop_gain_1k_db = $&low_db"
  echo "cm_loop_phase_1k_deg = $&low_deg"
  echo "cm_ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm"
end
end
rusage time
.endc

.end

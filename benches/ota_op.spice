* supplies and references
* the bias block has its own supply, so idd_ua is the ota alone
vdd vdd 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vbench vbench 0 {vdd}
vss vss 0 0
vcm vcm0 0 0.6
rcm vcm0 vcm 1k
iib vbench ibias 10u
rib ibias ibias_return 1meg
cib vbench ibias 1p
xbias ibias vbn vbnc vbpc vbp vbcm vcmi vss vdd_bias vss olobiquad_bias

* phase 1 held
vhi hi 0 {vdd}
vlo lo 0 0
xdut inp inn outp outn cmfb vcm vbn vbnc vbpc vbp vbcm hi lo lo hi vdd vss olobiquad_ota

* unity feedback that holds the input common mode at vcmi
einp finp 0 vol='v(vcmi)-(v(outp)-v(outn))/2'
einn finn 0 vol='v(vcmi)+(v(outp)-v(outn))/2'
rinp finp inp 10k
rinn finn inn 10k

* cmfb at the charge that the refresh leaves on the sense capacitors
ecm fcm 0 vol='(v(outp)+v(outn))/2-v(vcm)+v(vbcm)'
rcmfb fcm cmfb 10k

* the 1 meg returns to a copy of the bias block's input diode fed with its own 10 ua, so it
* carries no current at the operating point. keep the copy the size of xmin in olobiquad_bias.
* it comes last, so the mismatch samples draw the same values for the bias block and the ota
iret vbench ibias_return 10u
xmret ibias_return ibias_return vss vss sg13_lv_nmos w=4u l=10u ng=2 as=0 ad=0 ps=0 pd=0

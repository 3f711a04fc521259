olobiquad ota_gain: open-loop dc gain of the ota against its differential output
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../ip/olobiquad_tg.spice
.include ../ip/olobiquad_ota.spice
.include ../ip/olobiquad_bias.spice

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm0 0 0.6
rcm vcm0 vcm 1k
* the 1 meg returns to a copy of the bias block's input diode fed with its own 10 ua, so it
* carries no current at the operating point. keep the copy the size of xmin in olobiquad_bias
iib vdd ibias 10u
rib ibias ibias_return 1meg
cib vdd ibias 1p
iret vdd ibias_return 10u
xmret ibias_return ibias_return vss vss sg13_lv_nmos w=4u l=10u ng=2 as=0 ad=0 ps=0 pd=0
xbias ibias vbn vbnc vbpc vbp vbcm vcmi vss vdd vss olobiquad_bias

* phase 1 held
vhi hi 0 {vdd}
vlo lo 0 0
xdut inp inn outp outn cmfb vcm vbn vbnc vbpc vbp vbcm hi lo lo hi vdd vss olobiquad_ota

* feedback that holds the differential output at the target and the input common mode at vcmi
* it opens over the ac analysis through the 1 gh inductors, and the inputs then follow vacp and vacn
vtarget target 0 0
einp finp 0 vol='v(vcmi)-(v(outp)-v(outn)-v(target))/2'
einn finn 0 vol='v(vcmi)+(v(outp)-v(outn)-v(target))/2'
linp finp hp 1g
linn finn hn 1g
chp hp 0 1
chn hn 0 1
vacp inp hp dc 0 ac 0.5
vacn inn hn dc 0 ac -0.5

* cmfb at the charge that the refresh leaves on the sense capacitors, at dc and ac
ecm fcm 0 vol='(v(outp)+v(outn))/2-v(vcm)+v(vbcm)'
rcmfb fcm cmfb 10k

.control
set noaskquit
let count = 25
let targets = vector(count)*0.05-0.6
let vod_v = vector(count)
let gain_v = vector(count)
let cm_v = vector(count)
set keep = $curplot

* small-signal gain at 10 hz, far below the ota's first pole, at each target
let k = 0
while k < count
  let x = {$keep}.targets[k]
  alter vtarget dc = $&x
  op
  let {$keep}.vod_v[k] = v(outp)-v(outn)
  let {$keep}.cm_v[k] = (v(outp)+v(outn))/2-v(vcm)
  destroy $curplot
  ac lin 1 10 10
  let gain = mag(v(outp)-v(outn))/mag(v(inp)-v(inn))
  let {$keep}.gain_v[k] = gain
  destroy $curplot
  let k = k+1
end

setplot $keep
let gains_db = db(gain_v)
let gain_rest_db = gains_db[12]
let a = gains_db[4]
let b = gains_db[20]
let gain_0p4_db = (a lt b)*a+(a ge b)*b
let a = gains_db[0]
let b = gains_db[24]
let gain_0p6_db = (a lt b)*a+(a ge b)*b
let vod_0p6_v = vod_v[24]
let vod_m0p6_v = vod_v[0]
let cm_mv = cm_v*1000
let cm_a = abs(cm_mv)
let out_cm_err_mv = vecmax(cm_a)
echo "gain_rest_db = $&gain_rest_db"
echo "gain_0p4_db = $&gain_0p4_db"
echo "gain_0p6_db = $&gain_0p6_db"
echo "vod_0p6_v = $&vod_0p6_v"
echo "vod_m0p6_v = $&vod_m0p6_v"
echo "out_cm_err_mv = $&out_cm_err_mv"

* the whole curve for the real-number model
setplot new
let vod = {$keep}.vod_v
let gain_db = db({$keep}.gain_v)
setscale vod
set wr_singlescale
set wr_vecnames
wrdata ota_gain.txt gain_db
rusage time
.endc

.end

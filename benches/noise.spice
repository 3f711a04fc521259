olobiquad noise: input-referred noise density of the ota at rest, in phase 1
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

vhi hi 0 {vdd}
vlo lo 0 0
xdut inp inn outp outn cmfb vcm vbn vbnc vbpc vbp vbcm hi lo lo hi vdd vss olobiquad_ota

* dc feedback through 1 gh inductors holds the outputs at vcm and the inputs at vcmi, and opens over the sweep
* the behavioural sources sit outside the ota and carry no noise of their own
einp finp 0 vol='v(vcmi)-(v(outp)-v(outn))/2'
einn finn 0 vol='v(vcmi)+(v(outp)-v(outn))/2'
linp finp hp 1g
linn finn hn 1g
chp hp 0 1
chn hn 0 1
vacp inp hp dc 0 ac 1
vacn inn hn dc 0

ecm fcm 0 vol='(v(outp)+v(outn))/2-v(vcm)+v(vbcm)'
rcmfb fcm cmfb 10k

* the inductors' resistance-free paths and the 1 f capacitors add no noise
.control
set noaskquit
noise v(outp,outn) vacp dec 10 1k 100meg
setplot noise1
* points of the dec 10 sweep from 1 khz: 10 khz, 100 khz, 1 mhz, 10 mhz
let density_10k_nv = inoise_spectrum[10]*1e9
let density_100k_nv = inoise_spectrum[20]*1e9
let density_1m_nv = inoise_spectrum[30]*1e9
let density_10m_nv = inoise_spectrum[40]*1e9
echo "density_10k_nv = $&density_10k_nv"
echo "density_100k_nv = $&density_100k_nv"
echo "density_1m_nv = $&density_1m_nv"
echo "density_10m_nv = $&density_10m_nv"
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
rusage time
.endc
.end

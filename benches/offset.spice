olobiquad offset: input-referred offset of the ota at its operating point
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../ip/olobiquad_tg.spice
.include ../ip/olobiquad_ota.spice
.include ../ip/olobiquad_bias.spice

.include $ROOT/benches/ota_op.spice

.control
op
let vos_mv = (v(outp)-v(outn))*1000
let out_cm_err_mv = ((v(outp)+v(outn))/2-v(vcm))*1000
let in_cm = (v(inp)+v(inn))/2
let idd_ua = -i(vdd)*1e6
let bias_ua = -i(vdd_bias)*1e6
echo "vos_mv = $&vos_mv"
echo "out_cm_err_mv = $&out_cm_err_mv"
echo "in_cm = $&in_cm"
echo "vcmi = $&v(vcmi)"
echo "vbcm = $&v(vbcm)"
echo "cmfb = $&v(cmfb)"
echo "idd_ua = $&idd_ua"
echo "bias_ua = $&bias_ua"

rusage time
.endc

.end

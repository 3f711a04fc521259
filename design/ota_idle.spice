olobiquad ota_idle: static supply current of the ota alone at its operating point
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../ip/olobiquad_tg.spice
.include ../ip/olobiquad_ota.spice
.include ../ip/olobiquad_bias.spice

.include $ROOT/benches/ota_op.spice

.control
op
let idd_ua = -i(vdd)*1e6
let bias_ua = -i(vdd_bias)*1e6
let vos_mv = (v(outp)-v(outn))*1000
let out_cm_err_mv = ((v(outp)+v(outn))/2-v(vcm))*1000
echo "idd_ua = $&idd_ua"
echo "bias_ua = $&bias_ua"
echo "vos_mv = $&vos_mv"
echo "out_cm_err_mv = $&out_cm_err_mv"
echo "vcmi = $&v(vcmi)"
echo "cmfb = $&v(cmfb)"
rusage time
.endc

.end

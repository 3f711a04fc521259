olobiquad margins: saturation margins of the ota devices at the offset operating point
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../ip/olobiquad_tg.spice
.include ../ip/olobiquad_ota.spice
.include ../ip/olobiquad_bias.spice

.include $ROOT/benches/ota_op.spice

.control
op
* saturation margins, worse device of each pair
let m1 = abs(@n.xdut.xmf1.nsg13_lv_pmos[vds])-abs(@n.xdut.xmf1.nsg13_lv_pmos[vdss])
let m2 = abs(@n.xdut.xmf2.nsg13_lv_pmos[vds])-abs(@n.xdut.xmf2.nsg13_lv_pmos[vdss])
let follower_mv = ((m1 lt m2)*m1+(m1 ge m2)*m2)*1000
echo "follower_mv = $&follower_mv"
let follower_vdss_mv = abs(@n.xdut.xmf1.nsg13_lv_pmos[vdss])*1000
echo "follower_vdss_mv = $&follower_vdss_mv"
let m1 = abs(@n.xdut.xmsh1.nsg13_lv_pmos[vds])-abs(@n.xdut.xmsh1.nsg13_lv_pmos[vdss])
let m2 = abs(@n.xdut.xmsh2.nsg13_lv_pmos[vds])-abs(@n.xdut.xmsh2.nsg13_lv_pmos[vdss])
let shunt_mv = ((m1 lt m2)*m1+(m1 ge m2)*m2)*1000
echo "shunt_mv = $&shunt_mv"
let m1 = abs(@n.xdut.xmk1.nsg13_lv_nmos[vds])-abs(@n.xdut.xmk1.nsg13_lv_nmos[vdss])
let m2 = abs(@n.xdut.xmk2.nsg13_lv_nmos[vds])-abs(@n.xdut.xmk2.nsg13_lv_nmos[vdss])
let fvf_sink_mv = ((m1 lt m2)*m1+(m1 ge m2)*m2)*1000
echo "fvf_sink_mv = $&fvf_sink_mv"
let m1 = abs(@n.xdut.xm1.nsg13_lv_pmos[vds])-abs(@n.xdut.xm1.nsg13_lv_pmos[vdss])
let m2 = abs(@n.xdut.xm2.nsg13_lv_pmos[vds])-abs(@n.xdut.xm2.nsg13_lv_pmos[vdss])
let input_mv = ((m1 lt m2)*m1+(m1 ge m2)*m2)*1000
echo "input_mv = $&input_mv"
let m1 = abs(@n.xdut.xmnm1.nsg13_lv_nmos[vds])-abs(@n.xdut.xmnm1.nsg13_lv_nmos[vdss])
let m2 = abs(@n.xdut.xmnm2.nsg13_lv_nmos[vds])-abs(@n.xdut.xmnm2.nsg13_lv_nmos[vdss])
let copy_mirror_mv = ((m1 lt m2)*m1+(m1 ge m2)*m2)*1000
echo "copy_mirror_mv = $&copy_mirror_mv"
let m1 = abs(@n.xdut.xmnsp.nsg13_lv_nmos[vds])-abs(@n.xdut.xmnsp.nsg13_lv_nmos[vdss])
let m2 = abs(@n.xdut.xmnsn.nsg13_lv_nmos[vds])-abs(@n.xdut.xmnsn.nsg13_lv_nmos[vdss])
let copy_sink_mv = ((m1 lt m2)*m1+(m1 ge m2)*m2)*1000
echo "copy_sink_mv = $&copy_sink_mv"
let m1 = abs(@n.xdut.xmcmp.nsg13_lv_nmos[vds])-abs(@n.xdut.xmcmp.nsg13_lv_nmos[vdss])
let m2 = abs(@n.xdut.xmcmn.nsg13_lv_nmos[vds])-abs(@n.xdut.xmcmn.nsg13_lv_nmos[vdss])
let cmfb_sink_mv = ((m1 lt m2)*m1+(m1 ge m2)*m2)*1000
echo "cmfb_sink_mv = $&cmfb_sink_mv"
* output stacks, worse side of each device
let m1 = abs(@n.xdut.xmpsp.nsg13_lv_pmos[vds])-abs(@n.xdut.xmpsp.nsg13_lv_pmos[vdss])
let m2 = abs(@n.xdut.xmpsn.nsg13_lv_pmos[vds])-abs(@n.xdut.xmpsn.nsg13_lv_pmos[vdss])
let copy_source_mv = ((m1 lt m2)*m1+(m1 ge m2)*m2)*1000
echo "copy_source_mv = $&copy_source_mv"
let m1 = abs(@n.xdut.xmpfp.nsg13_lv_pmos[vds])-abs(@n.xdut.xmpfp.nsg13_lv_pmos[vdss])
let m2 = abs(@n.xdut.xmpfn.nsg13_lv_pmos[vds])-abs(@n.xdut.xmpfn.nsg13_lv_pmos[vdss])
let fixed_source_mv = ((m1 lt m2)*m1+(m1 ge m2)*m2)*1000
echo "fixed_source_mv = $&fixed_source_mv"
let m1 = abs(@n.xdut.xmpcp.nsg13_lv_pmos[vds])-abs(@n.xdut.xmpcp.nsg13_lv_pmos[vdss])
let m2 = abs(@n.xdut.xmpcn.nsg13_lv_pmos[vds])-abs(@n.xdut.xmpcn.nsg13_lv_pmos[vdss])
let pmos_cascode_mv = ((m1 lt m2)*m1+(m1 ge m2)*m2)*1000
echo "pmos_cascode_mv = $&pmos_cascode_mv"
let m1 = abs(@n.xdut.xmncp.nsg13_lv_nmos[vds])-abs(@n.xdut.xmncp.nsg13_lv_nmos[vdss])
let m2 = abs(@n.xdut.xmncn.nsg13_lv_nmos[vds])-abs(@n.xdut.xmncn.nsg13_lv_nmos[vdss])
let nmos_cascode_mv = ((m1 lt m2)*m1+(m1 ge m2)*m2)*1000
echo "nmos_cascode_mv = $&nmos_cascode_mv"
* replica of the output branch in the bias block
let replica_ncascode_mv = (abs(@n.xbias.xmncr.nsg13_lv_nmos[vds])-abs(@n.xbias.xmncr.nsg13_lv_nmos[vdss]))*1000
echo "replica_ncascode_mv = $&replica_ncascode_mv"
let replica_pcascode_mv = (abs(@n.xbias.xmpcr.nsg13_lv_pmos[vds])-abs(@n.xbias.xmpcr.nsg13_lv_pmos[vdss]))*1000
echo "replica_pcascode_mv = $&replica_pcascode_mv"
let replica_follower_sink_mv = (abs(@n.xbias.xmsfk.nsg13_lv_nmos[vds])-abs(@n.xbias.xmsfk.nsg13_lv_nmos[vdss]))*1000
echo "replica_follower_sink_mv = $&replica_follower_sink_mv"
rusage time
.endc

.end

* olobiquad_bias: cascode bias, vcmi and vbcm replicas
.subckt olobiquad_bias ibias vbn vbnc vbpc vbp vbcm vcmi pd vdd vss

* complement of pd, minimum size because it drives only gates
xmpdn pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpdp pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* input diode
* not cut from ibias in power-down: with a series switch the loop_cm and codes operating points
* failed at ss cold, so the diode's gate line is pulled to vss instead and the outside current
* runs to ground
xmin ibias ibias vss vss sg13_lv_nmos w=4u l=10u ng=2 as=0 ad=0 ps=0 pd=0

* pmos reference
xmn1 gq ibias vss vss sg13_lv_nmos w=2u l=10u ng=1 as=0 ad=0 ps=0 pd=0
xmpq1 eq gq vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=0 ad=0 ps=0 pd=0
xmpq2 gq vbpc eq vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=0 ad=0 ps=0 pd=0

* fvf sink bias
xmp5 fbn gq vdd vdd sg13_lv_pmos w=3u l=1u ng=1 as=0 ad=0 ps=0 pd=0
xmp5c vbn vbpc fbn vdd sg13_lv_pmos w=3u l=0.5u ng=1 as=0 ad=0 ps=0 pd=0
xmbn vbn vbn vss vss sg13_lv_nmos w=4u l=10u ng=1 as=0 ad=0 ps=0 pd=0

* fixed output current
xmn2 vbp ibias vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0 ad=0 ps=0 pd=0
xmbp vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=0 ad=0 ps=0 pd=0

* cascode biases
xmn3 vbpc ibias vss vss sg13_lv_nmos w=1u l=10u ng=1 as=0 ad=0 ps=0 pd=0
xmbpc vbpc vbpc vdd vdd sg13_lv_pmos w=1.5u l=2u ng=1 as=0 ad=0 ps=0 pd=0
xmp3 fnc gq vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=0 ad=0 ps=0 pd=0
xmp3c vbnc vbpc fnc vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=0 ad=0 ps=0 pd=0
xmbnc vbnc vbnc vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0 ad=0 ps=0 pd=0

* copy of the ota's nmos diode at its current density
xmp4 fdr gq vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=0 ad=0 ps=0 pd=0
xmp4c dr vbpc fdr vdd sg13_lv_pmos w=4u l=0.5u ng=1 as=0 ad=0 ps=0 pd=0
xmdr dr dr vss vss sg13_lv_nmos w=6u l=0.75u ng=2 as=0 ad=0 ps=0 pd=0

* pmos mirror replica, fed from the diode copy as in the ota, with the ota's fingers
xmnmr hr dr vss vss sg13_lv_nmos w=6u l=0.75u ng=2 as=0 ad=0 ps=0 pd=0
xmnhr gr vbnc hr vss sg13_lv_nmos w=20u l=0.5u ng=2 as=0 ad=0 ps=0 pd=0
xmper gr vbpc er vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=0 ad=0 ps=0 pd=0
xmpdr er gr vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=0 ad=0 ps=0 pd=0

* output branch replica
* fingers as the ota's, whose finger width sets the threshold voltage that the replica copies
* a follower ties the sink gate to the replica's output one gate-source voltage lower, so the
* replica's cascodes sit nearer the ota's drain voltages than with the sink gate on the output
xmpsr ar gr vdd vdd sg13_lv_pmos w=12.5u l=0.5u ng=1 as=0 ad=0 ps=0 pd=0
xmpfr ar vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=0 ad=0 ps=0 pd=0
xmpcr cr vbpc ar vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=0 ad=0 ps=0 pd=0
xmncr cr vbnc br vss sg13_lv_nmos w=60u l=0.75u ng=12 as=0 ad=0 ps=0 pd=0
xmnsr br dr vss vss sg13_lv_nmos w=7.5u l=0.75u ng=2 as=0 ad=0 ps=0 pd=0
xmcmr br vbcm vss vss sg13_lv_nmos w=24u l=2u ng=4 as=0 ad=0 ps=0 pd=0
xmsfr vdd cr vbcm vss sg13_lv_nmos w=4u l=1u ng=1 as=0 ad=0 ps=0 pd=0
xmsfk vbcm vbn vss vss sg13_lv_nmos w=8u l=10u ng=2 as=0 ad=0 ps=0 pd=0
* the follower and its output cap add a pole to the replica's loop, so cr carries the dominant one
xccr cr vss cap_cmim w=30u l=30u

* vcmi replica of shunt and follower
* the shunt copy runs at a low current density, so vcmi sits mid-window instead of at the follower's edge
* four times the fingers at that density, so that the sink (1.7 uA) brings vcmi back from vdd well
* inside hold after power-down, with the integrators' outputs starting near vss
xmshr ys ys vdd vdd sg13_lv_pmos w=80u l=1u ng=16 as=0 ad=0 ps=0 pd=0
xmfr vcmi vcmi ys ys sg13_lv_pmos w=32u l=1u ng=8 as=0 ad=0 ps=0 pd=0
xmncm vcmi dr vss vss sg13_lv_nmos w=4u l=1u ng=4 as=0 ad=0 ps=0 pd=0

* power-down pulls
* minimum-length nmos leak least in this kit, a few pA against 2 to 10 uA on each line
xmoffib ibias pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmoffbn vbn pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmoffbnc vbnc pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xmoffdr dr pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* 0.5 um long, so they leak a few pA as well
xmoffgq gq pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xmoffbp vbp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xmoffbpc vbpc pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
xmoffgr gr pdb vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1
* vcmi at vdd turns every follower and input device off through the closed reset switches.
* left floating, it is charged by the replica diodes while shunt, input device and nmos diode
* still conduct. 1 um charges it and the top plates well inside 2 us and leaks tens of pA at
* most, against the 1.7 uA sink
xmoffcmi vcmi pdb vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1

* decoupling
xcvcmi vcmi vss cap_cmim w=26u l=26u
xcvbcm vbcm vss cap_cmim w=18u l=18u

.ends olobiquad_bias

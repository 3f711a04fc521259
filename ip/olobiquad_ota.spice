* olobiquad_ota: fvf class-ab ota with switched-capacitor cmfb
.subckt olobiquad_ota inp inn outp outn cmfb vcm vbn vbnc vbpc vbp vbcm p1 p1b p2 p2b vdd vss
* fingers up to 10 um wide where the loops allow: each drawn finger is one device in every
* extracted whole-circuit run, and the run time follows the device count. the input quad keeps
* 4 um fingers (8 um fingers cost 3 degrees of pm_dm and 6 of fvf_pm at ff) and the nmos
* output cascodes 5 um (10 um fingers cost 14 mV of stack margin at typical). the replicas in
* olobiquad_bias keep the same fingers, because the kit's threshold voltage moves with a
* finger's width

* flipped voltage followers
* follower and input device of one side share a source and a well, so bulk is tied to source
xmf1 y1 inp x1 x1 sg13_lv_pmos w=32u l=0.5u ng=8 as=0 ad=0 ps=0 pd=0
xmf2 y2 inn x2 x2 sg13_lv_pmos w=32u l=0.5u ng=8 as=0 ad=0 ps=0 pd=0
xmsh1 x1 y1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0
xmsh2 x2 y2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0 ad=0 ps=0 pd=0
* sinks at low gm/id because their error reaches the input at 1.25 gm(sink)/gm1
* width leaves that share unchanged and keeps the sinks saturated at ss hot
xmk1 y1 vbn vss vss sg13_lv_nmos w=4u l=10u ng=1 as=0 ad=0 ps=0 pd=0
xmk2 y2 vbn vss vss sg13_lv_nmos w=4u l=10u ng=1 as=0 ad=0 ps=0 pd=0
* y needs a dominant pole in each follower loop; its wiring and a 2 um square give it
xcy1 y1 vdd cap_cmim w=2u l=2u
xcy2 y2 vdd cap_cmim w=2u l=2u

* input devices, k = 1 at l=0.5u, so the rest current is low and the peak current high
xm1 d1 inn x1 x1 sg13_lv_pmos w=32u l=0.5u ng=8 as=0 ad=0 ps=0 pd=0
xm2 d2 inp x2 x2 sg13_lv_pmos w=32u l=0.5u ng=8 as=0 ad=0 ps=0 pd=0

* nmos diodes
* l=0.75u balances matching against the mirror pole, which sets the margin of the light phases
xmd1 d1 d1 vss vss sg13_lv_nmos w=6u l=0.75u ng=2 as=0 ad=0 ps=0 pd=0
xmd2 d2 d2 vss vss sg13_lv_nmos w=6u l=0.75u ng=2 as=0 ad=0 ps=0 pd=0

* copies of the diode current into the pmos mirrors
* both mirrors are cascoded so that every copy sees the drain voltage of its reference
* the cascodes are wide so that their gate-source voltage hardly rises at the peak current
xmnm1 h1 d1 vss vss sg13_lv_nmos w=6u l=0.75u ng=2 as=0 ad=0 ps=0 pd=0
xmnm2 h2 d2 vss vss sg13_lv_nmos w=6u l=0.75u ng=2 as=0 ad=0 ps=0 pd=0
xmnh1 g1 vbnc h1 vss sg13_lv_nmos w=20u l=0.5u ng=2 as=0 ad=0 ps=0 pd=0
xmnh2 g2 vbnc h2 vss sg13_lv_nmos w=20u l=0.5u ng=2 as=0 ad=0 ps=0 pd=0
xmpe1 g1 vbpc e1 vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=0 ad=0 ps=0 pd=0
xmpe2 g2 vbpc e2 vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=0 ad=0 ps=0 pd=0
xmpd1 e1 g1 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=0 ad=0 ps=0 pd=0
xmpd2 e2 g2 vdd vdd sg13_lv_pmos w=10u l=0.5u ng=1 as=0 ad=0 ps=0 pd=0

* output branch p: sources 1.25 i1, sinks 1.25 i2
* copies and fixed source sit in weak inversion at rest, so their vdsat leaves headroom at full scale
* the fixed source and cmfb sink carry 5 uA, so the cmfb sink's gm exceeds the copies' at rest
* wide cascodes keep the stack saturated up to about 100 uA
xmpsp ap g1 vdd vdd sg13_lv_pmos w=12.5u l=0.5u ng=1 as=0 ad=0 ps=0 pd=0
xmpfp ap vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=0 ad=0 ps=0 pd=0
xmpcp outp vbpc ap vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=0 ad=0 ps=0 pd=0
xmncp outp vbnc bp vss sg13_lv_nmos w=60u l=0.75u ng=12 as=0 ad=0 ps=0 pd=0
xmnsp bp d2 vss vss sg13_lv_nmos w=7.5u l=0.75u ng=2 as=0 ad=0 ps=0 pd=0
* 48 um2 keeps the sink's own vt error near 0.56 mV, which the output common mode takes in full
xmcmp bp cmfb vss vss sg13_lv_nmos w=24u l=2u ng=4 as=0 ad=0 ps=0 pd=0

* output branch n: sources 1.25 i2, sinks 1.25 i1
xmpsn an g2 vdd vdd sg13_lv_pmos w=12.5u l=0.5u ng=1 as=0 ad=0 ps=0 pd=0
xmpfn an vbp vdd vdd sg13_lv_pmos w=16u l=1u ng=2 as=0 ad=0 ps=0 pd=0
xmpcn outn vbpc an vdd sg13_lv_pmos w=40u l=0.5u ng=4 as=0 ad=0 ps=0 pd=0
xmncn outn vbnc bn vss sg13_lv_nmos w=60u l=0.75u ng=12 as=0 ad=0 ps=0 pd=0
xmnsn bn d1 vss vss sg13_lv_nmos w=7.5u l=0.75u ng=2 as=0 ad=0 ps=0 pd=0
xmcmn bn cmfb vss vss sg13_lv_nmos w=24u l=2u ng=4 as=0 ad=0 ps=0 pd=0

* output load
* slows the lightly loaded phases, while the sar phase still settles in time
* two units a side, since the kit's generator draws at most 30 um a side
xclp_1 outp vss cap_cmim w=23.35u l=23.35u
xclp_2 outp vss cap_cmim w=23.35u l=23.35u
xcln_1 outn vss cap_cmim w=23.35u l=23.35u
xcln_2 outn vss cap_cmim w=23.35u l=23.35u

* switched-capacitor cmfb
xccp outp cmfb cap_cmim w=8u l=8u
xccn outn cmfb cap_cmim w=8u l=8u
xcsp sp sbp cap_cmim w=5.6u l=5.6u
xcsn sn sbn cap_cmim w=5.6u l=5.6u
xs1 sp vcm p1 p1b vdd vss olobiquad_tg
xs2 sbp vbcm p1 p1b vdd vss olobiquad_tg
xs3 sp outp p2 p2b vdd vss olobiquad_tg
xs4 sbp cmfb p2 p2b vdd vss olobiquad_tg
xs5 sn vcm p1 p1b vdd vss olobiquad_tg
xs6 sbn vbcm p1 p1b vdd vss olobiquad_tg
xs7 sn outn p2 p2b vdd vss olobiquad_tg
xs8 sbn cmfb p2 p2b vdd vss olobiquad_tg

.ends olobiquad_ota

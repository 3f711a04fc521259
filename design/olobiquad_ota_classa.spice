* olobiquad_ota: class-a folded-cascode reference with the same switched-capacitor cmfb
.subckt olobiquad_ota inp inn outp outn cmfb vcm vbn vbnc vbpc vbp vbcm p1 p1b p2 p2b vdd vss

* sizing choice: the ota draws 10 units uA at rest (tail 5 units uA, each output source
* 2.5 units uA). every current-carrying width scales with units, which need not be whole,
* and fingers are rounded up, so densities and bias voltages stay put when it changes.
* 7.8 settles the filter as fast as the project's extracted ota at ss_1p08V_85C
.param units=7.8

* tail, fingers of the bias block's vbp unit (8u/1u at 2.5 uA)
xmt tail vbp vdd vdd sg13_lv_pmos w={units*16u} l=1u ng={ceil(units*4)} as=0 ad=0 ps=0 pd=0

* input pair, 1.25 uA a finger near weak inversion for gm
* short l keeps the input capacitance down, and the well on the tail lowers vsg, so the
* tail keeps about 0.4 V at ss_1p08V_85C, where vcmi is lowest
xm1 bp inn tail tail sg13_lv_pmos w={units*8u} l=0.5u ng={ceil(units*2)} as=0 ad=0 ps=0 pd=0
xm2 bn inp tail tail sg13_lv_pmos w={units*8u} l=0.5u ng={ceil(units*2)} as=0 ad=0 ps=0 pd=0

* output sources at half the tail each, so each side slews at half the tail both ways
xmpsp ap vbp vdd vdd sg13_lv_pmos w={units*8u} l=1u ng={ceil(units*2)} as=0 ad=0 ps=0 pd=0
xmpsn an vbp vdd vdd sg13_lv_pmos w={units*8u} l=1u ng={ceil(units*2)} as=0 ad=0 ps=0 pd=0

* cascodes at the densities of the project ota's output branch, so the swing is the same
* the nmos cascode is short because the fold node's pole limits the lightly loaded phases
xmpcp outp vbpc ap vdd sg13_lv_pmos w={units*1.7u} l=0.5u ng={ceil(units)} as=0 ad=0 ps=0 pd=0
xmpcn outn vbpc an vdd sg13_lv_pmos w={units*1.7u} l=0.5u ng={ceil(units)} as=0 ad=0 ps=0 pd=0
xmncp outp vbnc bp vss sg13_lv_nmos w={units*1.7u} l=0.5u ng={ceil(units)} as=0 ad=0 ps=0 pd=0
xmncn outn vbnc bn vss sg13_lv_nmos w={units*1.7u} l=0.5u ng={ceil(units)} as=0 ad=0 ps=0 pd=0

* sinks, fingers of the bias block's vbcm unit (4u/2u at 0.83 uA, the replica's fixed 5 uA over
* six fingers), so with the outputs at vcm and cmfb at vbcm they take exactly the tail's half and
* the source
* a third of each sink is on cmfb
* no load capacitor on the outputs: the fold node's pole lies well above every phase's
* crossover, so the lightest phase keeps about 80 degrees
xmnsp bp vbcm vss vss sg13_lv_nmos w={units*16u} l=2u ng={ceil(units*4)} as=0 ad=0 ps=0 pd=0
xmnsn bn vbcm vss vss sg13_lv_nmos w={units*16u} l=2u ng={ceil(units*4)} as=0 ad=0 ps=0 pd=0
xmcmp bp cmfb vss vss sg13_lv_nmos w={units*8u} l=2u ng={ceil(units*2)} as=0 ad=0 ps=0 pd=0
xmcmn bn cmfb vss vss sg13_lv_nmos w={units*8u} l=2u ng={ceil(units*2)} as=0 ad=0 ps=0 pd=0

* switched-capacitor cmfb, as in the project ota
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

* output loads among capacitors to other nets, in both node orders
.subckt olobiquad_ota inp inn outp outn cmfb vdd vss
xclp_1 outp vss cap_cmim w=23.35u l=23.35u
X7 VSS OUTN CAP_CMIM
+ l=23.35u w = 23.35u
xclp_2 outp vss cap_cmim w=10u l=5u ; second size
xccp outp cmfb cap_cmim w=8u l=8u
xccn outn cmfb cap_cmim w=8u l=8u
xcy y1 vdd cap_cmim w=4u l=4u
xmp outp inp vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
cw outn vss 3f
.ends olobiquad_ota

.subckt other outp vss
xbig outp vss cap_cmim w=30u l=30u
.ends other

* an output load without its length
.subckt olobiquad_ota inp inn outp outn cmfb vdd vss
xclp_1 outp vss cap_cmim w=23.35u l=23.35u
xcln_1 outn vss cap_cmim w=23.35u
.ends olobiquad_ota

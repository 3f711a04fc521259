* no output load, only the sense capacitors
.subckt olobiquad_ota inp inn outp outn cmfb vdd vss
xccp outp cmfb cap_cmim w=8u l=8u
xccn outn cmfb cap_cmim w=8u l=8u
.ends olobiquad_ota

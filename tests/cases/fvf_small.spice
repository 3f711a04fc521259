* shunts among devices that share some of their nets
.subckt olobiquad_tg a b en enb vdd vss
xmp a enb b vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends olobiquad_tg

.subckt olobiquad_ota inp inn vdd vss
xa x1 y1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xb x2 Y2 vdd vdd SG13_LV_PMOS
+ w = 1u l=0.13u ng=1 ; side 2
* neighbours that must stay
xc x1 y1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xd y1 inp x1 x1 sg13_lv_pmos w=4u l=1u ng=1
xe q y1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xf x2 y1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg x1 y2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
c1 x1 y1 1f
xt x1 y1 q r vdd vss olobiquad_tg
.ends olobiquad_ota

.subckt other x1 y1 vdd
xz x1 y1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends other

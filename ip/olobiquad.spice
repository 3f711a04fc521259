* olobiquad: second-order butterworth sc low-pass, 20 khz at 2 mhz
.subckt olobiquad vdd vdd_dig vss clk rst_n fsel0 fsel1 fsel2 pd ibias vcm inp inn outp outn ready sar

xbias ibias vbn vbnc vbpc vbp vbcm vcmi pd vdd vss olobiquad_bias
xclkgen fclk hold pd p1 p1b p1d p1db p2 p2b p2d p2db rst rstb sar vdd vss olobiquad_clkgen
xseq clk rst_n fsel0 fsel1 fsel2 pd fclk hold ready vdd_dig vss olobiquad_seq

xota1 vg1n vg1p v1p v1n cmfb1 vcm vbn vbnc vbpc vbp vbcm p1 p1b p2 p2b vdd vss olobiquad_ota
xota2 vg2n vg2p outp outn cmfb2 vcm vbn vbnc vbpc vbp vbcm p1 p1b p2 p2b vdd vss olobiquad_ota

xnetwork vg1p vg1n v1p v1n vg2p vg2n outp outn inp inn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss olobiquad_network
.ends olobiquad

* switched-capacitor network of both integrators
.subckt olobiquad_network vg1p vg1n v1p v1n vg2p vg2n outp outn inp inn vcm vcmi p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vdd vss
* integrator 1, p side
xsinbp1 binp inp p1d p1db vdd vss olobiquad_tg
xsinbp2 binp vcm p2d p2db vdd vss olobiquad_tg
xsintp1 tinp vcmi p1 p1b vdd vss olobiquad_tg
xsintp2 tinp vg1p p2 p2b vdd vss olobiquad_tg
xsfbbp1 bfbp outn p1d p1db vdd vss olobiquad_tg
xsfbbp2 bfbp vcm p2d p2db vdd vss olobiquad_tg
xsfbtp1 tfbp vcmi p1 p1b vdd vss olobiquad_tg
xsfbtp2 tfbp vg1p p2 p2b vdd vss olobiquad_tg
xsdbp1 bdp vcm p1d p1db vdd vss olobiquad_tg
xsdbp2 bdp v1p p2d p2db vdd vss olobiquad_tg
xsdtp1 tdp vcmi p1 p1b vdd vss olobiquad_tg
xsdtp2 tdp vg1p p2 p2b vdd vss olobiquad_tg

* integrator 2, p side
xsabp1 bap v1p p1d p1db vdd vss olobiquad_tg
xsabp2 bap vcm p2d p2db vdd vss olobiquad_tg
xsatp1 tap vcmi p1 p1b vdd vss olobiquad_tg
xsatp2 tap vg2p p2 p2b vdd vss olobiquad_tg

* integrator 1, n side
xsinbn1 binn inn p1d p1db vdd vss olobiquad_tg
xsinbn2 binn vcm p2d p2db vdd vss olobiquad_tg
xsintn1 tinn vcmi p1 p1b vdd vss olobiquad_tg
xsintn2 tinn vg1n p2 p2b vdd vss olobiquad_tg
xsfbbn1 bfbn outp p1d p1db vdd vss olobiquad_tg
xsfbbn2 bfbn vcm p2d p2db vdd vss olobiquad_tg
xsfbtn1 tfbn vcmi p1 p1b vdd vss olobiquad_tg
xsfbtn2 tfbn vg1n p2 p2b vdd vss olobiquad_tg
xsdbn1 bdn vcm p1d p1db vdd vss olobiquad_tg
xsdbn2 bdn v1n p2d p2db vdd vss olobiquad_tg
xsdtn1 tdn vcmi p1 p1b vdd vss olobiquad_tg
xsdtn2 tdn vg1n p2 p2b vdd vss olobiquad_tg

* integrator 2, n side
xsabn1 ban v1n p1d p1db vdd vss olobiquad_tg
xsabn2 ban vcm p2d p2db vdd vss olobiquad_tg
xsatn1 tan vcmi p1 p1b vdd vss olobiquad_tg
xsatn2 tan vg2n p2 p2b vdd vss olobiquad_tg

* hold: outputs shorted, virtual grounds to vcmi
xrst1o v1p v1n rst rstb vdd vss olobiquad_tg
xrst1p vg1p vcmi rst rstb vdd vss olobiquad_tg
xrst1n vg1n vcmi rst rstb vdd vss olobiquad_tg
xrst2o outp outn rst rstb vdd vss olobiquad_tg
xrst2p vg2p vcmi rst rstb vdd vss olobiquad_tg
xrst2n vg2n vcmi rst rstb vdd vss olobiquad_tg

* capacitor arrays, 5.6 um units, top plate on the virtual-ground side
xci1p_1 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_2 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_3 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_4 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_5 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_6 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_7 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_8 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_9 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_10 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_11 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_12 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_13 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_14 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_15 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_16 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_17 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_18 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_19 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_20 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_21 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_22 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_23 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_24 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_25 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_26 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_27 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_28 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_29 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_30 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_31 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_32 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_33 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_34 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_35 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_36 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_37 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_38 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_39 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_40 vg1p v1p cap_cmim w=5.6u l=5.6u
xci1p_41 vg1p v1p cap_cmim w=5.6u l=5.6u

xci1n_1 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_2 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_3 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_4 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_5 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_6 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_7 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_8 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_9 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_10 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_11 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_12 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_13 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_14 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_15 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_16 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_17 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_18 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_19 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_20 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_21 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_22 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_23 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_24 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_25 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_26 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_27 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_28 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_29 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_30 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_31 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_32 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_33 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_34 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_35 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_36 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_37 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_38 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_39 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_40 vg1n v1n cap_cmim w=5.6u l=5.6u
xci1n_41 vg1n v1n cap_cmim w=5.6u l=5.6u

xcinp_1 tinp binp cap_cmim w=5.6u l=5.6u
xcinp_2 tinp binp cap_cmim w=5.6u l=5.6u
xcinp_3 tinp binp cap_cmim w=5.6u l=5.6u

xcinn_1 tinn binn cap_cmim w=5.6u l=5.6u
xcinn_2 tinn binn cap_cmim w=5.6u l=5.6u
xcinn_3 tinn binn cap_cmim w=5.6u l=5.6u

xcfbp_1 tfbp bfbp cap_cmim w=5.6u l=5.6u
xcfbp_2 tfbp bfbp cap_cmim w=5.6u l=5.6u
xcfbp_3 tfbp bfbp cap_cmim w=5.6u l=5.6u

xcfbn_1 tfbn bfbn cap_cmim w=5.6u l=5.6u
xcfbn_2 tfbn bfbn cap_cmim w=5.6u l=5.6u
xcfbn_3 tfbn bfbn cap_cmim w=5.6u l=5.6u

xcdp_1 tdp bdp cap_cmim w=5.6u l=5.6u
xcdp_2 tdp bdp cap_cmim w=5.6u l=5.6u
xcdp_3 tdp bdp cap_cmim w=5.6u l=5.6u
xcdp_4 tdp bdp cap_cmim w=5.6u l=5.6u

xcdn_1 tdn bdn cap_cmim w=5.6u l=5.6u
xcdn_2 tdn bdn cap_cmim w=5.6u l=5.6u
xcdn_3 tdn bdn cap_cmim w=5.6u l=5.6u
xcdn_4 tdn bdn cap_cmim w=5.6u l=5.6u

xci2p_1 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_2 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_3 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_4 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_5 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_6 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_7 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_8 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_9 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_10 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_11 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_12 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_13 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_14 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_15 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_16 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_17 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_18 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_19 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_20 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_21 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_22 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_23 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_24 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_25 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_26 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_27 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_28 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_29 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_30 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_31 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_32 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_33 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_34 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_35 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_36 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_37 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_38 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_39 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_40 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_41 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_42 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_43 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_44 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_45 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_46 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_47 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_48 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_49 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_50 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_51 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_52 vg2p outp cap_cmim w=5.6u l=5.6u
xci2p_53 vg2p outp cap_cmim w=5.6u l=5.6u

xci2n_1 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_2 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_3 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_4 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_5 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_6 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_7 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_8 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_9 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_10 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_11 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_12 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_13 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_14 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_15 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_16 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_17 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_18 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_19 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_20 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_21 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_22 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_23 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_24 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_25 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_26 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_27 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_28 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_29 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_30 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_31 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_32 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_33 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_34 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_35 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_36 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_37 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_38 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_39 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_40 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_41 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_42 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_43 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_44 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_45 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_46 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_47 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_48 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_49 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_50 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_51 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_52 vg2n outn cap_cmim w=5.6u l=5.6u
xci2n_53 vg2n outn cap_cmim w=5.6u l=5.6u

xcap_1 tap bap cap_cmim w=5.6u l=5.6u
xcap_2 tap bap cap_cmim w=5.6u l=5.6u
xcap_3 tap bap cap_cmim w=5.6u l=5.6u

xcan_1 tan ban cap_cmim w=5.6u l=5.6u
xcan_2 tan ban cap_cmim w=5.6u l=5.6u
xcan_3 tan ban cap_cmim w=5.6u l=5.6u

* estimated wire loads until drawn
cwvg1p vg1p vss 20f
cwvg1n vg1n vss 20f
cwvg2p vg2p vss 20f
cwvg2n vg2n vss 20f
cwv1p v1p vss 30f
cwv1n v1n vss 30f
cwoutp outp vss 30f
cwoutn outn vss 30f
cwvcmi vcmi vss 100f
cwvcm vcm vss 100f

* bottom plates, about 0.5 ff a unit, and switch nodes
cbv1p v1p vss 21f
cbv1n v1n vss 21f
cboutp outp vss 27f
cboutn outn vss 27f
cbbinp binp vss 4.5f
cbbfbp bfbp vss 4.5f
cbbdp bdp vss 5f
cbbap bap vss 4.5f
cwtinp tinp vss 3f
cwtfbp tfbp vss 3f
cwtdp tdp vss 3f
cwtap tap vss 3f
cbbinn binn vss 4.5f
cbbfbn bfbn vss 4.5f
cbbdn bdn vss 5f
cbban ban vss 4.5f
cwtinn tinn vss 3f
cwtfbn tfbn vss 3f
cwtdn tdn vss 3f
cwtan tan vss 3f

* phase lines across the arrays
cwp1 p1 vss 50f
cwp1b p1b vss 50f
cwp1d p1d vss 50f
cwp1db p1db vss 50f
cwp2 p2 vss 50f
cwp2b p2b vss 50f
cwp2d p2d vss 50f
cwp2db p2db vss 50f
cwrst rst vss 50f
cwrstb rstb vss 50f
.ends olobiquad_network

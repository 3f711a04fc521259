* olobiquad_clkgen: non-overlapping two-phase clock with delayed phases and reset drivers
.subckt olobiquad_clkgen clk hold pd p1 p1b p1d p1db p2 p2b p2d p2db rst rstb sar vdd vss

* input buffer
xn_in0 ckn clk vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xp_in0 ckn clk vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1
xn_in1 ckp ckn vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xp_in1 ckp ckn vdd vdd sg13_lv_pmos w=0.84u l=0.13u ng=1

* cross-coupled nor pair, each fed back from the other delayed phase
* The long series pmos slow only the rising nor output, which adds to the
* non-overlap without delaying the falling edges.
xn_a0 a1 ckn vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xn_a1 a1 p2d vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xp_a0 sa1 p2d vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1
xp_a1 a1 ckn sa1 vdd sg13_lv_pmos w=0.3u l=0.6u ng=1
xn_b0 a2 ckp vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xn_b1 a2 p1d vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1
xp_b0 sa2 p1d vdd vdd sg13_lv_pmos w=0.3u l=0.6u ng=1
xp_b1 a2 ckp sa2 vdd sg13_lv_pmos w=0.3u l=0.6u ng=1

* phase 1 predrivers
xn_1c c1n a1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp_1c c1n a1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn_1i c1 c1n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_1i c1 c1n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* phase 1 drivers
xn_1o p1 c1n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp_1o p1 c1n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn_1b p1b c1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp_1b p1b c1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
* sar drive, held low in power-down so the sar stays off the output
* the power-down pmos is twice as wide so that the stack slows the rising edge only a little
xn_sar sar c1n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xn_sarpd sar pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp_sarpd ssar pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1
xp_sar sar c1n ssar vdd sg13_lv_pmos w=2u l=0.13u ng=1

* phase 1 delay
xn_1s e1 c1 vss vss sg13_lv_nmos w=0.3u l=2u ng=1
xp_1s e1 c1 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
xc_1s e1 vss cap_cmim w=4.5u l=4.5u
xn_1f f1 e1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_1f f1 e1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn_1e d1n f1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp_1e d1n f1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn_1j d1 d1n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_1j d1 d1n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn_1do p1d d1n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp_1do p1d d1n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn_1db p1db d1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp_1db p1db d1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* phase 2 predrivers
xn_2c c2n a2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp_2c c2n a2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn_2i c2 c2n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_2i c2 c2n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* phase 2 drivers
xn_2o p2 c2n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp_2o p2 c2n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn_2b p2b c2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp_2b p2b c2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* phase 2 delay
xn_2s e2 c2 vss vss sg13_lv_nmos w=0.3u l=2u ng=1
xp_2s e2 c2 vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
xc_2s e2 vss cap_cmim w=4.5u l=4.5u
xn_2f f2 e2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_2f f2 e2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn_2e d2n f2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp_2e d2n f2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn_2j d2 d2n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_2j d2 d2n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn_2do p2d d2n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp_2do p2d d2n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xn_2db p2db d2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp_2db p2db d2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* reset latch
* The latch is transparent only in phase 1, so rst changes only while every
* phase 2 switch is open and never races the clock edge that moves hold.
xp_l0 sl0 hold vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xp_l1 ln c1n sl0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xn_l1 ln c1 sl1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xn_l0 sl1 hold vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xn_lq lq ln vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_lq lq ln vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xp_k0 sk0 lq vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xp_k1 ln c1 sk0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xn_k1 ln c1n sk1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xn_k0 sk1 lq vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* reset drivers
xn_ro rst ln vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp_ro rst ln vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn_rb rstb lq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp_rb rstb lq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

.ends olobiquad_clkgen

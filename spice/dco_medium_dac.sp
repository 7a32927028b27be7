.subckt dco_medium_dac vdda vss iref m0 m1 m2 m3 m4 m5 iout dump

* binary cells on the unit line, a sixteenth of a unit per cell unit, long so the ratio holds at every corner
* Each cell steers into iout or into dump, which sits near ictl's level, so a switch node barely moves and
* a bank update puts almost no charge into the ring. The cascodes keep what does move off the cells' drains.

xms0 s0 iref vss vss sg13_lv_nmos w=2.5u l=8u m=1
xmc0 d0 vcas s0 vss sg13_lv_nmos w=0.3u l=0.13u m=1 $ cascode near weak inversion, so the cell's drain sits near 0.2 V and stays there
xmo0 d0 g0 iout vss sg13_lv_nmos w=0.3u l=0.13u $ switches sized to the cell's current, so every cell's drain sits alike at ss and 900 MHz
xmd0 d0 b0 dump vss sg13_lv_nmos w=0.3u l=0.13u
xa0p a0 m0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ first stage and pass gate of equal delay, so g and b cross together
xa0n a0 m0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xt0n m0 vdda t0 vss sg13_lv_nmos w=0.3u l=0.13u
xt0p m0 vss t0 vdda sg13_lv_pmos w=0.6u l=0.13u
xg0p g0 a0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xg0n g0 a0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc0p b0 t0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xc0n b0 t0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xk0p b0 g0 vdda vdda sg13_lv_pmos w=0.15u l=0.5u $ weak cross-coupled pair holds g and b complementary through the crossing
xk0n b0 g0 vss vss sg13_lv_nmos w=0.15u l=0.5u
xl0p g0 b0 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xl0n g0 b0 vss vss sg13_lv_nmos w=0.15u l=0.5u

xms1 s1 iref vss vss sg13_lv_nmos w=2.5u l=8u m=2
xmc1 d1 vcas s1 vss sg13_lv_nmos w=0.3u l=0.13u m=2
xmo1 d1 g1 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd1 d1 b1 dump vss sg13_lv_nmos w=0.3u l=0.13u
xa1p a1 m1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xa1n a1 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xt1n m1 vdda t1 vss sg13_lv_nmos w=0.3u l=0.13u
xt1p m1 vss t1 vdda sg13_lv_pmos w=0.6u l=0.13u
xg1p g1 a1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xg1n g1 a1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc1p b1 t1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xc1n b1 t1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xk1p b1 g1 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xk1n b1 g1 vss vss sg13_lv_nmos w=0.15u l=0.5u
xl1p g1 b1 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xl1n g1 b1 vss vss sg13_lv_nmos w=0.15u l=0.5u

xms2 s2 iref vss vss sg13_lv_nmos w=2.5u l=8u m=4
xmc2 d2 vcas s2 vss sg13_lv_nmos w=0.3u l=0.13u m=4
xmo2 d2 g2 iout vss sg13_lv_nmos w=0.5u l=0.13u
xmd2 d2 b2 dump vss sg13_lv_nmos w=0.5u l=0.13u
xa2p a2 m2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xa2n a2 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xt2n m2 vdda t2 vss sg13_lv_nmos w=0.3u l=0.13u
xt2p m2 vss t2 vdda sg13_lv_pmos w=0.6u l=0.13u
xg2p g2 a2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xg2n g2 a2 vss vss sg13_lv_nmos w=0.25u l=0.13u
xc2p b2 t2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xc2n b2 t2 vss vss sg13_lv_nmos w=0.25u l=0.13u
xk2p b2 g2 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xk2n b2 g2 vss vss sg13_lv_nmos w=0.15u l=0.5u
xl2p g2 b2 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xl2n g2 b2 vss vss sg13_lv_nmos w=0.15u l=0.5u

xms3 s3 iref vss vss sg13_lv_nmos w=2.5u l=8u m=8
xmc3 d3 vcas s3 vss sg13_lv_nmos w=0.3u l=0.13u m=8
xmo3 d3 g3 iout vss sg13_lv_nmos w=1u l=0.13u
xmd3 d3 b3 dump vss sg13_lv_nmos w=1u l=0.13u
xa3p a3 m3 vdda vdda sg13_lv_pmos w=0.8u l=0.13u
xa3n a3 m3 vss vss sg13_lv_nmos w=0.4u l=0.13u
xt3n m3 vdda t3 vss sg13_lv_nmos w=0.4u l=0.13u
xt3p m3 vss t3 vdda sg13_lv_pmos w=0.8u l=0.13u
xg3p g3 a3 vdda vdda sg13_lv_pmos w=1u l=0.13u
xg3n g3 a3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc3p b3 t3 vdda vdda sg13_lv_pmos w=1u l=0.13u
xc3n b3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk3p b3 g3 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xk3n b3 g3 vss vss sg13_lv_nmos w=0.15u l=0.5u
xl3p g3 b3 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xl3n g3 b3 vss vss sg13_lv_nmos w=0.15u l=0.5u

xms4 s4 iref vss vss sg13_lv_nmos w=2.5u l=8u m=16
xmc4 d4 vcas s4 vss sg13_lv_nmos w=0.3u l=0.13u m=16
xmo4 d4 g4 iout vss sg13_lv_nmos w=2u l=0.13u
xmd4 d4 b4 dump vss sg13_lv_nmos w=2u l=0.13u
xa4p a4 m4 vdda vdda sg13_lv_pmos w=1.2u l=0.13u
xa4n a4 m4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xt4n m4 vdda t4 vss sg13_lv_nmos w=0.6u l=0.13u
xt4p m4 vss t4 vdda sg13_lv_pmos w=1.2u l=0.13u
xg4p g4 a4 vdda vdda sg13_lv_pmos w=2u l=0.13u
xg4n g4 a4 vss vss sg13_lv_nmos w=1u l=0.13u
xc4p b4 t4 vdda vdda sg13_lv_pmos w=2u l=0.13u
xc4n b4 t4 vss vss sg13_lv_nmos w=1u l=0.13u
xk4p b4 g4 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xk4n b4 g4 vss vss sg13_lv_nmos w=0.15u l=0.5u
xl4p g4 b4 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xl4n g4 b4 vss vss sg13_lv_nmos w=0.15u l=0.5u

xms5 s5 iref vss vss sg13_lv_nmos w=2.5u l=8u m=32
xmc5 d5 vcas s5 vss sg13_lv_nmos w=0.3u l=0.13u m=32
xmo5 d5 g5 iout vss sg13_lv_nmos w=4u l=0.13u
xmd5 d5 b5 dump vss sg13_lv_nmos w=4u l=0.13u
xa5p a5 m5 vdda vdda sg13_lv_pmos w=2.4u l=0.13u $ first stages scaled to their loads, or bit 5 lags the others by about 40 ps
xa5n a5 m5 vss vss sg13_lv_nmos w=1.2u l=0.13u
xt5n m5 vdda t5 vss sg13_lv_nmos w=1.2u l=0.13u
xt5p m5 vss t5 vdda sg13_lv_pmos w=2.4u l=0.13u
xg5p g5 a5 vdda vdda sg13_lv_pmos w=4u l=0.13u
xg5n g5 a5 vss vss sg13_lv_nmos w=2u l=0.13u
xc5p b5 t5 vdda vdda sg13_lv_pmos w=4u l=0.13u
xc5n b5 t5 vss vss sg13_lv_nmos w=2u l=0.13u
xk5p b5 g5 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xk5n b5 g5 vss vss sg13_lv_nmos w=0.15u l=0.5u
xl5p g5 b5 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xl5n g5 b5 vss vss sg13_lv_nmos w=0.15u l=0.5u

* cascode bias, near 0.8 V
xcr vdda vcas vss rppd w=0.5u l=60u $ about 30 kohm, 20 uA
xcd vcas vcas vss vss sg13_lv_nmos w=1u l=4u
xcc vcas vss cap_cmim w=10u l=10u

* dump level
* A ring nmos conducts with its gate at vdda, so a replica with gate and drain at vdda sits near ictl and
* tracks it over corners. The bleed holds it there whatever the dumped current. The fine bank dumps here too.
xrep vdda vdda dump vss sg13_lv_nmos w=8u l=0.13u $ within 40 mV of ictl's mean from 450 to 900 MHz
xbl dump iref vss vss sg13_lv_nmos w=10u l=2u m=3 $ about 150 uA, three coarse cells

cwo iout vss 20f $ wire-load estimate to the ring

.ends

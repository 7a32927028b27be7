.subckt dco_fine_dac vdda vss iref f0 f1 f2 f3 f4 f5 f6 iout dump

* binary cells on the unit line, 1/512 of a unit per cell unit, long so the ratio holds at every corner
* Each cell steers into iout or into the medium bank's dump, near ictl's level, with the medium cells' drivers.

xms0 d0 iref vss vss sg13_lv_nmos w=0.3u l=36u m=1
xmo0 d0 g0 iout vss sg13_lv_nmos w=0.3u l=0.13u $ bits 5 and 6 wider, or the 64-unit cell's drain sits lowest at ss
xmd0 d0 b0 dump vss sg13_lv_nmos w=0.3u l=0.13u
xa0p a0 f0 vdda vdda sg13_lv_pmos w=0.6u l=0.13u $ drivers as in the medium bank
xa0n a0 f0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xt0n f0 vdda t0 vss sg13_lv_nmos w=0.3u l=0.13u
xt0p f0 vss t0 vdda sg13_lv_pmos w=0.6u l=0.13u
xg0p g0 a0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xg0n g0 a0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc0p b0 t0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xc0n b0 t0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xk0p b0 g0 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xk0n b0 g0 vss vss sg13_lv_nmos w=0.15u l=0.5u
xl0p g0 b0 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xl0n g0 b0 vss vss sg13_lv_nmos w=0.15u l=0.5u

xms1 d1 iref vss vss sg13_lv_nmos w=0.3u l=36u m=2
xmo1 d1 g1 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd1 d1 b1 dump vss sg13_lv_nmos w=0.3u l=0.13u
xa1p a1 f1 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xa1n a1 f1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xt1n f1 vdda t1 vss sg13_lv_nmos w=0.3u l=0.13u
xt1p f1 vss t1 vdda sg13_lv_pmos w=0.6u l=0.13u
xg1p g1 a1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xg1n g1 a1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc1p b1 t1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xc1n b1 t1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xk1p b1 g1 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xk1n b1 g1 vss vss sg13_lv_nmos w=0.15u l=0.5u
xl1p g1 b1 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xl1n g1 b1 vss vss sg13_lv_nmos w=0.15u l=0.5u

xms2 d2 iref vss vss sg13_lv_nmos w=0.3u l=36u m=4
xmo2 d2 g2 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd2 d2 b2 dump vss sg13_lv_nmos w=0.3u l=0.13u
xa2p a2 f2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xa2n a2 f2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xt2n f2 vdda t2 vss sg13_lv_nmos w=0.3u l=0.13u
xt2p f2 vss t2 vdda sg13_lv_pmos w=0.6u l=0.13u
xg2p g2 a2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xg2n g2 a2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc2p b2 t2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xc2n b2 t2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xk2p b2 g2 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xk2n b2 g2 vss vss sg13_lv_nmos w=0.15u l=0.5u
xl2p g2 b2 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xl2n g2 b2 vss vss sg13_lv_nmos w=0.15u l=0.5u

xms3 d3 iref vss vss sg13_lv_nmos w=0.3u l=36u m=8
xmo3 d3 g3 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd3 d3 b3 dump vss sg13_lv_nmos w=0.3u l=0.13u
xa3p a3 f3 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xa3n a3 f3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xt3n f3 vdda t3 vss sg13_lv_nmos w=0.3u l=0.13u
xt3p f3 vss t3 vdda sg13_lv_pmos w=0.6u l=0.13u
xg3p g3 a3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xg3n g3 a3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc3p b3 t3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xc3n b3 t3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xk3p b3 g3 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xk3n b3 g3 vss vss sg13_lv_nmos w=0.15u l=0.5u
xl3p g3 b3 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xl3n g3 b3 vss vss sg13_lv_nmos w=0.15u l=0.5u

xms4 d4 iref vss vss sg13_lv_nmos w=0.3u l=36u m=16
xmo4 d4 g4 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd4 d4 b4 dump vss sg13_lv_nmos w=0.3u l=0.13u
xa4p a4 f4 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xa4n a4 f4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xt4n f4 vdda t4 vss sg13_lv_nmos w=0.3u l=0.13u
xt4p f4 vss t4 vdda sg13_lv_pmos w=0.6u l=0.13u
xg4p g4 a4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xg4n g4 a4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xc4p b4 t4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xc4n b4 t4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xk4p b4 g4 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xk4n b4 g4 vss vss sg13_lv_nmos w=0.15u l=0.5u
xl4p g4 b4 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xl4n g4 b4 vss vss sg13_lv_nmos w=0.15u l=0.5u

xms5 d5 iref vss vss sg13_lv_nmos w=0.3u l=36u m=32
xmo5 d5 g5 iout vss sg13_lv_nmos w=0.5u l=0.13u
xmd5 d5 b5 dump vss sg13_lv_nmos w=0.5u l=0.13u
xa5p a5 f5 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xa5n a5 f5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xt5n f5 vdda t5 vss sg13_lv_nmos w=0.3u l=0.13u
xt5p f5 vss t5 vdda sg13_lv_pmos w=0.6u l=0.13u
xg5p g5 a5 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xg5n g5 a5 vss vss sg13_lv_nmos w=0.25u l=0.13u
xc5p b5 t5 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xc5n b5 t5 vss vss sg13_lv_nmos w=0.25u l=0.13u
xk5p b5 g5 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xk5n b5 g5 vss vss sg13_lv_nmos w=0.15u l=0.5u
xl5p g5 b5 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xl5n g5 b5 vss vss sg13_lv_nmos w=0.15u l=0.5u

xms6 d6 iref vss vss sg13_lv_nmos w=0.3u l=36u m=64
xmo6 d6 g6 iout vss sg13_lv_nmos w=1u l=0.13u
xmd6 d6 b6 dump vss sg13_lv_nmos w=1u l=0.13u
xa6p a6 f6 vdda vdda sg13_lv_pmos w=0.6u l=0.13u
xa6n a6 f6 vss vss sg13_lv_nmos w=0.3u l=0.13u
xt6n f6 vdda t6 vss sg13_lv_nmos w=0.3u l=0.13u
xt6p f6 vss t6 vdda sg13_lv_pmos w=0.6u l=0.13u
xg6p g6 a6 vdda vdda sg13_lv_pmos w=1u l=0.13u
xg6n g6 a6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xc6p b6 t6 vdda vdda sg13_lv_pmos w=1u l=0.13u
xc6n b6 t6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xk6p b6 g6 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xk6n b6 g6 vss vss sg13_lv_nmos w=0.15u l=0.5u
xl6p g6 b6 vdda vdda sg13_lv_pmos w=0.15u l=0.5u
xl6n g6 b6 vss vss sg13_lv_nmos w=0.15u l=0.5u

cwo iout vss 20f $ wire-load estimate to the ring

.ends

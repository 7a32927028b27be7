.subckt dco_medium_dac vdda vss iref m0 m1 m2 m3 m4 m5 iout dump

* binary cells on the unit line, a sixteenth of a unit per cell unit, long so the ratio holds at every corner
* Each cell steers into iout or into dump, whose level is held near ictl's, so a cell's drain barely moves
* when it switches and puts almost no charge into the ring. The cascodes keep what does move off the cells'
* large drains.
xms0 s0 iref vss vss sg13_lv_nmos w=2.5u l=8u m=1
xmc0 d0 vcas s0 vss sg13_lv_nmos w=0.3u l=0.13u m=1 $ cascode near weak inversion, so s sits about 0.2 V up
xmo0 d0 m0 iout vss sg13_lv_nmos w=0.3u l=0.13u $ switches sized by the cell's current, so a carry's turning-on and turning-off widths match
xmd0 d0 b0 dump vss sg13_lv_nmos w=0.3u l=0.13u
xb0p b0 m0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xb0n b0 m0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms1 s1 iref vss vss sg13_lv_nmos w=2.5u l=8u m=2
xmc1 d1 vcas s1 vss sg13_lv_nmos w=0.3u l=0.13u m=2
xmo1 d1 m1 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd1 d1 b1 dump vss sg13_lv_nmos w=0.3u l=0.13u
xb1p b1 m1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xb1n b1 m1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms2 s2 iref vss vss sg13_lv_nmos w=2.5u l=8u m=4
xmc2 d2 vcas s2 vss sg13_lv_nmos w=0.3u l=0.13u m=4
xmo2 d2 m2 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd2 d2 b2 dump vss sg13_lv_nmos w=0.3u l=0.13u
xb2p b2 m2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xb2n b2 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms3 s3 iref vss vss sg13_lv_nmos w=2.5u l=8u m=8
xmc3 d3 vcas s3 vss sg13_lv_nmos w=0.3u l=0.13u m=8
xmo3 d3 m3 iout vss sg13_lv_nmos w=0.5u l=0.13u
xmd3 d3 b3 dump vss sg13_lv_nmos w=0.5u l=0.13u
xb3p b3 m3 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xb3n b3 m3 vss vss sg13_lv_nmos w=0.25u l=0.13u
xms4 s4 iref vss vss sg13_lv_nmos w=2.5u l=8u m=16
xmc4 d4 vcas s4 vss sg13_lv_nmos w=0.3u l=0.13u m=16
xmo4 d4 m4 iout vss sg13_lv_nmos w=1u l=0.13u
xmd4 d4 b4 dump vss sg13_lv_nmos w=1u l=0.13u
xb4p b4 m4 vdda vdda sg13_lv_pmos w=1u l=0.13u
xb4n b4 m4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xms5 s5 iref vss vss sg13_lv_nmos w=2.5u l=8u m=32
xmc5 d5 vcas s5 vss sg13_lv_nmos w=0.3u l=0.13u m=32
xmo5 d5 m5 iout vss sg13_lv_nmos w=2u l=0.13u
xmd5 d5 b5 dump vss sg13_lv_nmos w=2u l=0.13u
xb5p b5 m5 vdda vdda sg13_lv_pmos w=2u l=0.13u
xb5n b5 m5 vss vss sg13_lv_nmos w=1u l=0.13u

* cascode bias, near 0.8 V
xcr vdda vcas vss rppd w=0.5u l=60u $ about 30 kohm, 20 uA
xcd vcas vcas vss vss sg13_lv_nmos w=1u l=4u
xcc vcas vss cap_cmim w=10u l=10u

* dump level
* A ring nmos conducts with its gate at vdda, so a replica with its gate and drain at vdda sits near ictl and
* tracks it over corners. The bleed keeps it there whatever the dumped current.
xrep vdda vdda dump vss sg13_lv_nmos w=8u l=0.13u $ within 40 mV of ictl's mean from 450 to 900 MHz
xbl dump iref vss vss sg13_lv_nmos w=10u l=2u m=3 $ about 150 uA, three coarse cells

cwo iout vss 20f $ wire-load estimate to the ring

.ends

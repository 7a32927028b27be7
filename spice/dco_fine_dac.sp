.subckt dco_fine_dac vdda vss iref f0 f1 f2 f3 f4 f5 f6 iout dump

* binary cells on the unit line, 1/512 of a unit per cell unit, long so the ratio holds at every corner
* Each cell steers into iout or into the medium bank's dump, near ictl's level.
xms0 d0 iref vss vss sg13_lv_nmos w=0.3u l=36u m=1
xmo0 d0 f0 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd0 d0 b0 dump vss sg13_lv_nmos w=0.3u l=0.13u
xb0p b0 f0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xb0n b0 f0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms1 d1 iref vss vss sg13_lv_nmos w=0.3u l=36u m=2
xmo1 d1 f1 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd1 d1 b1 dump vss sg13_lv_nmos w=0.3u l=0.13u
xb1p b1 f1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xb1n b1 f1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms2 d2 iref vss vss sg13_lv_nmos w=0.3u l=36u m=4
xmo2 d2 f2 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd2 d2 b2 dump vss sg13_lv_nmos w=0.3u l=0.13u
xb2p b2 f2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xb2n b2 f2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms3 d3 iref vss vss sg13_lv_nmos w=0.3u l=36u m=8
xmo3 d3 f3 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd3 d3 b3 dump vss sg13_lv_nmos w=0.3u l=0.13u
xb3p b3 f3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xb3n b3 f3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms4 d4 iref vss vss sg13_lv_nmos w=0.3u l=36u m=16
xmo4 d4 f4 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd4 d4 b4 dump vss sg13_lv_nmos w=0.3u l=0.13u
xb4p b4 f4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xb4n b4 f4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms5 d5 iref vss vss sg13_lv_nmos w=0.3u l=36u m=32
xmo5 d5 f5 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd5 d5 b5 dump vss sg13_lv_nmos w=0.3u l=0.13u
xb5p b5 f5 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xb5n b5 f5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms6 d6 iref vss vss sg13_lv_nmos w=0.3u l=36u m=64
xmo6 d6 f6 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd6 d6 b6 dump vss sg13_lv_nmos w=0.3u l=0.13u
xb6p b6 f6 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xb6n b6 f6 vss vss sg13_lv_nmos w=0.15u l=0.13u

cwo iout vss 20f $ wire-load estimate to the ring

.ends

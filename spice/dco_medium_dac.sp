.subckt dco_medium_dac vdda vss iref m0 m1 m2 m3 m4 m5 iout

* binary cells on the unit line, a sixteenth of a unit per cell unit, long so the ratio holds at every corner
* Each cell steers into iout or into vdda, so its current never stops.
xms0 d0 iref vss vss sg13_lv_nmos w=2.5u l=8u m=1
xmo0 d0 m0 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd0 d0 m0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xms1 d1 iref vss vss sg13_lv_nmos w=2.5u l=8u m=2
xmo1 d1 m1 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd1 d1 m1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xms2 d2 iref vss vss sg13_lv_nmos w=2.5u l=8u m=4
xmo2 d2 m2 iout vss sg13_lv_nmos w=0.5u l=0.13u
xmd2 d2 m2 vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xms3 d3 iref vss vss sg13_lv_nmos w=2.5u l=8u m=8
xmo3 d3 m3 iout vss sg13_lv_nmos w=1u l=0.13u
xmd3 d3 m3 vdda vdda sg13_lv_pmos w=1u l=0.13u
xms4 d4 iref vss vss sg13_lv_nmos w=2.5u l=8u m=16
xmo4 d4 m4 iout vss sg13_lv_nmos w=2u l=0.13u
xmd4 d4 m4 vdda vdda sg13_lv_pmos w=2u l=0.13u
xms5 d5 iref vss vss sg13_lv_nmos w=2.5u l=8u m=32
xmo5 d5 m5 iout vss sg13_lv_nmos w=4u l=0.13u
xmd5 d5 m5 vdda vdda sg13_lv_pmos w=4u l=0.13u

cwo iout vss 20f $ wire-load estimate to the ring

.ends

.subckt dco_medium_dac vdda vss iref m0 m1 m2 m3 m4 m5 iout

* binary steering cells, lsb is a sixteenth of a unit
* The dump side is a pmos on the same code line, so each cell needs no inverter and its node moves little on a switch.
xms0 d0 iref vdda vdda sg13_lv_pmos w=0.5u l=2u m=1 $ 8u/16, same l as the unit
xmo0 d0 m0 iout vss sg13_lv_nmos w=0.5u l=0.13u m=1
xmd0 d0 m0 vss vdda sg13_lv_pmos w=0.5u l=0.13u m=1
xms1 d1 iref vdda vdda sg13_lv_pmos w=0.5u l=2u m=2
xmo1 d1 m1 iout vss sg13_lv_nmos w=0.5u l=0.13u m=2
xmd1 d1 m1 vss vdda sg13_lv_pmos w=0.5u l=0.13u m=2
xms2 d2 iref vdda vdda sg13_lv_pmos w=0.5u l=2u m=4
xmo2 d2 m2 iout vss sg13_lv_nmos w=0.5u l=0.13u m=4
xmd2 d2 m2 vss vdda sg13_lv_pmos w=0.5u l=0.13u m=4
xms3 d3 iref vdda vdda sg13_lv_pmos w=0.5u l=2u m=8
xmo3 d3 m3 iout vss sg13_lv_nmos w=0.5u l=0.13u m=8
xmd3 d3 m3 vss vdda sg13_lv_pmos w=0.5u l=0.13u m=8
xms4 d4 iref vdda vdda sg13_lv_pmos w=0.5u l=2u m=16
xmo4 d4 m4 iout vss sg13_lv_nmos w=0.5u l=0.13u m=16
xmd4 d4 m4 vss vdda sg13_lv_pmos w=0.5u l=0.13u m=16
xms5 d5 iref vdda vdda sg13_lv_pmos w=0.5u l=2u m=32
xmo5 d5 m5 iout vss sg13_lv_nmos w=0.5u l=0.13u m=32
xmd5 d5 m5 vss vdda sg13_lv_pmos w=0.5u l=0.13u m=32

cwo iout vss 20f $ wire-load estimate to the ring

.ends

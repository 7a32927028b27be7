.subckt dco_medium_dac vdda vss iref m0 m1 m2 m3 m4 m5 iout

* local line, a sixteenth of a unit per cell unit
xma na iref vdda vdda sg13_lv_pmos w=8u l=2u $ one unit
xmnd na na vss vss sg13_lv_nmos w=2u l=4u $ strong inversion, so the drain voltage step to nl costs little
xmnm nl na vss vss sg13_lv_nmos w=2u l=4u
xmpd nl nl vdda vdda sg13_lv_pmos w=2u l=2u m=16 $ a full unit through the diode keeps the line fast, tau near 20 ns

* binary cells, same geometry as the line diode because narrow pmos carry more than their width says
* Each cell steers into iout or into a replica of the ring's control diode, so its node hardly moves on a switch.
xms0 d0 nl vdda vdda sg13_lv_pmos w=2u l=2u m=1
xmo0 d0 m0 iout vss sg13_lv_nmos w=0.5u l=0.13u m=1
xmd0 d0 mb0 dump vss sg13_lv_nmos w=0.5u l=0.13u m=1
xip0 mb0 m0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xin0 mb0 m0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms1 d1 nl vdda vdda sg13_lv_pmos w=2u l=2u m=2
xmo1 d1 m1 iout vss sg13_lv_nmos w=0.5u l=0.13u m=2
xmd1 d1 mb1 dump vss sg13_lv_nmos w=0.5u l=0.13u m=2
xip1 mb1 m1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xin1 mb1 m1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms2 d2 nl vdda vdda sg13_lv_pmos w=2u l=2u m=4
xmo2 d2 m2 iout vss sg13_lv_nmos w=0.5u l=0.13u m=4
xmd2 d2 mb2 dump vss sg13_lv_nmos w=0.5u l=0.13u m=4
xip2 mb2 m2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xin2 mb2 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms3 d3 nl vdda vdda sg13_lv_pmos w=2u l=2u m=8
xmo3 d3 m3 iout vss sg13_lv_nmos w=0.5u l=0.13u m=8
xmd3 d3 mb3 dump vss sg13_lv_nmos w=0.5u l=0.13u m=8
xip3 mb3 m3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xin3 mb3 m3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms4 d4 nl vdda vdda sg13_lv_pmos w=2u l=2u m=16
xmo4 d4 m4 iout vss sg13_lv_nmos w=0.5u l=0.13u m=16
xmd4 d4 mb4 dump vss sg13_lv_nmos w=0.5u l=0.13u m=16
xip4 mb4 m4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xin4 mb4 m4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms5 d5 nl vdda vdda sg13_lv_pmos w=2u l=2u m=32
xmo5 d5 m5 iout vss sg13_lv_nmos w=0.5u l=0.13u m=32
xmd5 d5 mb5 dump vss sg13_lv_nmos w=0.5u l=0.13u m=32
xip5 mb5 m5 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xin5 mb5 m5 vss vss sg13_lv_nmos w=0.15u l=0.13u

* A dump below ictl makes each cell that turns on draw its node's charge from iout. The former w=8u l=1u m=4
* diode sat 80 mV low at 900 MHz, and the major carry cost the ring 0.10 UI of phase.
xmr dump dump vss vss sg13_lv_nmos w=4u l=0.5u m=2 $ the ring's control diode at an eighth of its size, level with ictl at 900 MHz for 20 uA dumped at mid-scale

cwo iout vss 20f $ wire-load estimate to the ring
cwl nl vss 5f $ wire-load estimate

.ends

.subckt dco_fine_dac vdda vss iref f0 f1 f2 f3 f4 f5 f6 iout

* local line, 1/512 of a unit per cell unit
xma na iref vdda vdda sg13_lv_pmos w=8u l=2u $ one unit
xmnd na na vss vss sg13_lv_nmos w=0.5u l=8u m=4 $ long, so the drain voltage step to nl costs under 5 %
xmnm nl na vss vss sg13_lv_nmos w=0.5u l=8u $ a quarter unit
xmpd nl nl vdda vdda sg13_lv_pmos w=0.5u l=1u m=128 $ small cells keep the line near 1 pF, tau near 15 ns

* binary cells, same geometry as the line diode
* Each cell steers into iout or into a replica of the ring's control diode, so its node hardly moves on a switch.
xms0 d0 nl vdda vdda sg13_lv_pmos w=0.5u l=1u m=1
xmo0 d0 f0 iout vss sg13_lv_nmos w=0.3u l=0.13u m=1
xmd0 d0 fb0 dump vss sg13_lv_nmos w=0.3u l=0.13u m=1
xip0 fb0 f0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xin0 fb0 f0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms1 d1 nl vdda vdda sg13_lv_pmos w=0.5u l=1u m=2
xmo1 d1 f1 iout vss sg13_lv_nmos w=0.3u l=0.13u m=2
xmd1 d1 fb1 dump vss sg13_lv_nmos w=0.3u l=0.13u m=2
xip1 fb1 f1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xin1 fb1 f1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms2 d2 nl vdda vdda sg13_lv_pmos w=0.5u l=1u m=4
xmo2 d2 f2 iout vss sg13_lv_nmos w=0.3u l=0.13u m=4
xmd2 d2 fb2 dump vss sg13_lv_nmos w=0.3u l=0.13u m=4
xip2 fb2 f2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xin2 fb2 f2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms3 d3 nl vdda vdda sg13_lv_pmos w=0.5u l=1u m=8
xmo3 d3 f3 iout vss sg13_lv_nmos w=0.3u l=0.13u m=8
xmd3 d3 fb3 dump vss sg13_lv_nmos w=0.3u l=0.13u m=8
xip3 fb3 f3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xin3 fb3 f3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms4 d4 nl vdda vdda sg13_lv_pmos w=0.5u l=1u m=16
xmo4 d4 f4 iout vss sg13_lv_nmos w=0.3u l=0.13u m=16
xmd4 d4 fb4 dump vss sg13_lv_nmos w=0.3u l=0.13u m=16
xip4 fb4 f4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xin4 fb4 f4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms5 d5 nl vdda vdda sg13_lv_pmos w=0.5u l=1u m=32
xmo5 d5 f5 iout vss sg13_lv_nmos w=0.3u l=0.13u m=32
xmd5 d5 fb5 dump vss sg13_lv_nmos w=0.3u l=0.13u m=32
xip5 fb5 f5 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xin5 fb5 f5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xms6 d6 nl vdda vdda sg13_lv_pmos w=0.5u l=1u m=64
xmo6 d6 f6 iout vss sg13_lv_nmos w=0.3u l=0.13u m=64
xmd6 d6 fb6 dump vss sg13_lv_nmos w=0.3u l=0.13u m=64
xip6 fb6 f6 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xin6 fb6 f6 vss vss sg13_lv_nmos w=0.15u l=0.13u

xmr dump dump vss vss sg13_lv_nmos w=1u l=1u $ an eighth of a control diode unit for the small fine current, so dump stays near ictl

cwo iout vss 20f $ wire-load estimate to the ring
cwl nl vss 5f $ wire-load estimate

.ends

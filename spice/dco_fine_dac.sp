.subckt dco_fine_dac vdda vss iref f0 f1 f2 f3 f4 f5 f6 iout

* local line at 1/512 of a unit
xma na iref vdda vdda sg13_lv_pmos w=2u l=2u $ quarter unit, 2.5 uA
xmnd na na vss vss sg13_lv_nmos w=1u l=2u m=8
xmnm nf na vss vss sg13_lv_nmos w=1u l=2u $ divides by 8
xmpd nf nf vdda vdda sg13_lv_pmos w=0.5u l=2u m=16 $ divides by 16 again

* binary steering cells, pmos dump as in the medium bank
xms0 d0 nf vdda vdda sg13_lv_pmos w=0.5u l=2u m=1
xmo0 d0 f0 iout vss sg13_lv_nmos w=0.3u l=0.13u $ cells carry at most 1.3 uA
xmd0 d0 f0 vss vdda sg13_lv_pmos w=0.3u l=0.13u
xms1 d1 nf vdda vdda sg13_lv_pmos w=0.5u l=2u m=2
xmo1 d1 f1 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd1 d1 f1 vss vdda sg13_lv_pmos w=0.3u l=0.13u
xms2 d2 nf vdda vdda sg13_lv_pmos w=0.5u l=2u m=4
xmo2 d2 f2 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd2 d2 f2 vss vdda sg13_lv_pmos w=0.3u l=0.13u
xms3 d3 nf vdda vdda sg13_lv_pmos w=0.5u l=2u m=8
xmo3 d3 f3 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd3 d3 f3 vss vdda sg13_lv_pmos w=0.3u l=0.13u
xms4 d4 nf vdda vdda sg13_lv_pmos w=0.5u l=2u m=16
xmo4 d4 f4 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd4 d4 f4 vss vdda sg13_lv_pmos w=0.3u l=0.13u
xms5 d5 nf vdda vdda sg13_lv_pmos w=0.5u l=2u m=32
xmo5 d5 f5 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd5 d5 f5 vss vdda sg13_lv_pmos w=0.3u l=0.13u
xms6 d6 nf vdda vdda sg13_lv_pmos w=0.5u l=2u m=64
xmo6 d6 f6 iout vss sg13_lv_nmos w=0.3u l=0.13u
xmd6 d6 f6 vss vdda sg13_lv_pmos w=0.3u l=0.13u

cwo iout vss 20f $ wire-load estimate to the ring
cwf nf vss 5f $ wire-load estimate

.ends

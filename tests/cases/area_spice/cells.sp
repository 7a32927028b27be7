.subckt pair vdd vss a y
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends

.subckt cells vdd vss a y long=0
xsingle y a vss vss sg13_lv_nmos w=1u l=0.13u $ 1.5708 um2
xwide y a vss vss sg13_lv_nmos w=2u l=0.13u
+ ng=2 m=3 ; 3 of 2.3562 um2
xpairs vdd vss a y pair m=2
.if (long == 1)
xlong y a vss vss sg13_lv_nmos w=1u l=100u
.else
xr a vss vss rppd w=0.5u l=10u
.endif
cw y vss 2f
.ends

.subckt bias vdda vss en t0 t1 t2 t3 t4 t5 iref

* beta multiplier, about 4.8 uA at tt
xm1 nb nb vss vss sg13_lv_nmos w=1u l=4u m=20 $ 20 trim units
xm2 pb nb ns vss sg13_lv_nmos w=1u l=4u m=80 $ k=4
xr1 ns vss vss rppd w=0.5u l=28u $ sets the current
xm3 pb pb vdda vdda sg13_lv_pmos w=4u l=2u
xm4 nb pb vdda vdda sg13_lv_pmos w=4u l=2u

* start-up
* The weak pull-up holds su high while nb is low, and the injector then pulls pb down and nb up.
xms1 su vss vdda vdda sg13_lv_pmos w=0.15u l=20u $ well under 1 uA when running
xms2 su nb vss vss sg13_lv_nmos w=4u l=0.5u $ pulls su well under the injector threshold
xms3 pb su sx vss sg13_lv_nmos w=0.5u l=0.5u
xme2 sx en nb vss sg13_lv_nmos w=0.5u l=0.13u

* enable
xme1 pb en vdda vdda sg13_lv_pmos w=0.5u l=0.13u
xme3 iref en vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* trim, iu = (21 + t) / 42 of the nominal unit
xmt iref nb vss vss sg13_lv_nmos w=1u l=4u m=21 $ 0.5 of nominal
xmt0 n0 nb vss vss sg13_lv_nmos w=1u l=4u m=1
xst0 n0 t0 iref vss sg13_lv_nmos w=1u l=0.13u
xmt1 n1 nb vss vss sg13_lv_nmos w=1u l=4u m=2
xst1 n1 t1 iref vss sg13_lv_nmos w=1u l=0.13u
xmt2 n2 nb vss vss sg13_lv_nmos w=1u l=4u m=4
xst2 n2 t2 iref vss sg13_lv_nmos w=1u l=0.13u
xmt3 n3 nb vss vss sg13_lv_nmos w=1u l=4u m=8
xst3 n3 t3 iref vss sg13_lv_nmos w=1u l=0.13u
xmt4 n4 nb vss vss sg13_lv_nmos w=1u l=4u m=16
xst4 n4 t4 iref vss sg13_lv_nmos w=1u l=0.13u
xmt5 n5 nb vss vss sg13_lv_nmos w=1u l=4u m=32
xst5 n5 t5 iref vss sg13_lv_nmos w=1u l=0.13u

* unit diode, the dac cells mirror it
xmu iref iref vdda vdda sg13_lv_pmos w=8u l=2u $ one unit

xci iref vdda cap_cmim w=52u l=52u $ 4 pF holds iref against switching kicks
cwi iref vss 30f $ wire-load estimate to the three dacs
cwb nb vss 5f $ wire-load estimate

.ends

.subckt bias vdda vss en bypass t0 t1 t2 t3 t4 t5 iref

* beta multiplier, about 4.8 uA at tt
xm1 nb nb vss vss sg13_lv_nmos w=1u l=4u m=20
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
xme3 pd en vdda vdda sg13_lv_pmos w=0.5u l=0.13u

* trim reference, one leg unit in strong inversion
xmr pd nb vss vss sg13_lv_nmos w=1u l=4u m=60 $ 14 uA
xmd pd pd vdda vdda sg13_lv_pmos w=1.5u l=1u $ gm/I near 4, so the legs add little noise

* filter, pole near 16 kHz
* No switched drain reaches pf: the legs' drains sit on the low-impedance unit line.
xrf pd pf vss rppd w=0.5u l=1923u $ 1 Mohm
xcf pf vdda cap_cmim w=81.6u l=81.6u $ 10 pF

* bypass, closed during start-up and calibration so that pf follows each trim step at once
xbi bypass_n bypass vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xbin bypass_n bypass vss vss sg13_lv_nmos w=0.15u l=0.13u
xbn pd bypass pf vss sg13_lv_nmos w=0.5u l=0.13u
xbp pd bypass_n pf vdda sg13_lv_pmos w=0.5u l=0.13u

* trim legs, iu = (21 + t) / 42 of the nominal unit
xml iref pf vdda vdda sg13_lv_pmos w=1.5u l=1u m=21 $ 0.5 of nominal
xml0 n0 pf vdda vdda sg13_lv_pmos w=1.5u l=1u m=1
xst0 n0 t0 iref vss sg13_lv_nmos w=1u l=0.13u m=1
xml1 n1 pf vdda vdda sg13_lv_pmos w=1.5u l=1u m=2
xst1 n1 t1 iref vss sg13_lv_nmos w=1u l=0.13u m=2
xml2 n2 pf vdda vdda sg13_lv_pmos w=1.5u l=1u m=4
xst2 n2 t2 iref vss sg13_lv_nmos w=1u l=0.13u m=4
xml3 n3 pf vdda vdda sg13_lv_pmos w=1.5u l=1u m=8
xst3 n3 t3 iref vss sg13_lv_nmos w=1u l=0.13u m=8
xml4 n4 pf vdda vdda sg13_lv_pmos w=1.5u l=1u m=16
xst4 n4 t4 iref vss sg13_lv_nmos w=1u l=0.13u m=16
xml5 n5 pf vdda vdda sg13_lv_pmos w=1.5u l=1u m=32
xst5 n5 t5 iref vss sg13_lv_nmos w=1u l=0.13u m=32

* unit line, 12 cell units at nominal trim
* It carries as much current as the cells at 900 MHz, because its thermal noise reaches every cell.
xmu iref iref vss vss sg13_lv_nmos w=10u l=2u m=12

cwi iref vss 60f $ wire-load estimate to the three dacs
cwb nb vss 5f $ wire-load estimate
cwf pf vss 20f $ wire-load estimate

.ends

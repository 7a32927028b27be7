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

* filter, pole near 4 kHz
* No switched drain reaches pf: the legs' drains sit on the low-impedance unit line.
xrf pd pf vss rppd w=0.5u l=1923u $ 1 Mohm
xcf pf vdda cap_cmim w=163.2u l=163.2u $ 40 pF, so the beta multiplier and the resistor are quiet from 30 kHz up

* bypass, closed during start-up and calibration so that pf follows each trim step at once
xbi bypass_n bypass vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xbin bypass_n bypass vss vss sg13_lv_nmos w=0.15u l=0.13u
xbn pd bypass pf vss sg13_lv_nmos w=0.5u l=0.13u
xbp pd bypass_n pf vdda sg13_lv_pmos w=0.5u l=0.13u

* trim legs, iu = (15 + t) / 42 of the nominal unit, so the trim spans 0.36 to 1.86 of it: the fast, hot
* die with bcs resistors needs about 19.5 units and the slow, cold die with wcs resistors about 69
* Every leg unit has its own pmos switch at its source, held on for the 15 fixed units, so no leg loses
* its drive to a switch as iref rises and every leg sees the same drop.
xsl sl vss vdda vdda sg13_lv_pmos w=4u l=0.13u m=15
xml iref pf sl vdda sg13_lv_pmos w=1.5u l=1u m=15 $ 0.36 of nominal
xti0 tb0 t0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xtn0 tb0 t0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xs0 s0 tb0 vdda vdda sg13_lv_pmos w=4u l=0.13u m=1
xml0 iref pf s0 vdda sg13_lv_pmos w=1.5u l=1u m=1
xti1 tb1 t1 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xtn1 tb1 t1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xs1 s1 tb1 vdda vdda sg13_lv_pmos w=4u l=0.13u m=2
xml1 iref pf s1 vdda sg13_lv_pmos w=1.5u l=1u m=2
xti2 tb2 t2 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xtn2 tb2 t2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xs2 s2 tb2 vdda vdda sg13_lv_pmos w=4u l=0.13u m=4
xml2 iref pf s2 vdda sg13_lv_pmos w=1.5u l=1u m=4
xti3 tb3 t3 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xtn3 tb3 t3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xs3 s3 tb3 vdda vdda sg13_lv_pmos w=4u l=0.13u m=8
xml3 iref pf s3 vdda sg13_lv_pmos w=1.5u l=1u m=8
xti4 tb4 t4 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xtn4 tb4 t4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xs4 s4 tb4 vdda vdda sg13_lv_pmos w=4u l=0.13u m=16
xml4 iref pf s4 vdda sg13_lv_pmos w=1.5u l=1u m=16
xti5 tb5 t5 vdda vdda sg13_lv_pmos w=0.3u l=0.13u
xtn5 tb5 t5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xs5 s5 tb5 vdda vdda sg13_lv_pmos w=4u l=0.13u m=32
xml5 iref pf s5 vdda sg13_lv_pmos w=1.5u l=1u m=32

* unit line, 12 cell units at nominal trim
* It carries as much current as the cells at 900 MHz, because its thermal noise reaches every cell.
xmu iref iref vss vss sg13_lv_nmos w=10u l=2u m=12

cwi iref vss 60f $ wire-load estimate to the three dacs
cwb nb vss 5f $ wire-load estimate
cwf pf vss 20f $ wire-load estimate

.ends

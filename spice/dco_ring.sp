.subckt dco_ring vdda vss ictl ckv

* control mirror
xmdn ictl ictl vss vss sg13_lv_nmos w=4u l=0.5u m=16 $ dac current in, near weak inversion at 900 MHz
xmnb vbp ictl vss vss sg13_lv_nmos w=4u l=0.5u m=10 $ 1.25x on the pmos side, so vp sits firmly near vdda and the rail level settles fast
xmdp vbp vbp vdda vdda sg13_lv_pmos w=10u l=0.5u m=8 $ half the source width, so vbp settles in a few ns

* starving sources, shared by the three stages
xmps vp vbp vdda vdda sg13_lv_pmos w=10u l=0.5u m=16 $ fully on gives the unstarved ring, l=0.5u keeps the gate lines fast
xmns vn ictl vss vss sg13_lv_nmos w=4u l=0.5u m=16 $ 1:1 with the dac current

* ring
xmp1 a1 a3 vp vdda sg13_lv_pmos w=16u l=0.13u $ minimum length, so the unstarved ring runs near 3 GHz at ss
xmn1 a1 a3 vn vss sg13_lv_nmos w=8u l=0.13u
xmp2 a2 a1 vp vdda sg13_lv_pmos w=16u l=0.13u
xmn2 a2 a1 vn vss sg13_lv_nmos w=8u l=0.13u
xmp3 a3 a2 vp vdda sg13_lv_pmos w=16u l=0.13u
xmn3 a3 a2 vn vss sg13_lv_nmos w=8u l=0.13u
xc1 a1 vss cap_cmim w=5u l=1.33u $ 10 fF, sets the current per MHz
xc2 a2 vss cap_cmim w=5u l=1.33u
xc3 a3 vss cap_cmim w=5u l=1.33u

* wire-load estimates
cw1 a1 vss 3f
cw2 a2 vss 3f
cw3 a3 vss 3f
cwp vp vss 5f
cwn vn vss 5f
cwc ictl vss 20f

* ckv buffer
* The ring swings between its own rails, whose common level moves with current and corner.
* The first inverter is ac coupled and biased at its own threshold, so ckv keeps its duty.
xcc a3 bin cap_cmim w=8u l=8u $ 96 fF against about 5 fF of inverter input
xmrp b1 vss bin vdda sg13_lv_pmos w=0.3u l=4u $ bias resistor, a few hundred kohm, tau about 30 ns
xmrn b1 vdda bin vss sg13_lv_nmos w=0.15u l=4u
xmb1p b1 bin vdda vdda sg13_lv_pmos w=2u l=0.13u $ light load on the ring
xmb1n b1 bin vss vss sg13_lv_nmos w=1u l=0.13u
xmb2p ckv b1 vdda vdda sg13_lv_pmos w=6u l=0.13u $ 40 fF of ckv load in about 30 ps
xmb2n ckv b1 vss vss sg13_lv_nmos w=3u l=0.13u
cwb b1 vss 2f

.ends

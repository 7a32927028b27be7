.subckt dco_ring vdda vss ictl ckv

* ring, starved from its nmos side only: ictl is the stages' common source, and the banks sink from it
* Five times the first cut's devices and current, for 5 dB less thermal noise at the same frequency.
xmp1 a1 a3 vdda vdda sg13_lv_pmos w=16u l=0.13u m=5 $ minimum length, so the unstarved ring runs near 4 GHz at ss
xmn1 a1 a3 ictl vss sg13_lv_nmos w=8u l=0.13u m=5
xmp2 a2 a1 vdda vdda sg13_lv_pmos w=16u l=0.13u m=5
xmn2 a2 a1 ictl vss sg13_lv_nmos w=8u l=0.13u m=5
xmp3 a3 a2 vdda vdda sg13_lv_pmos w=16u l=0.13u m=5
xmn3 a3 a2 ictl vss sg13_lv_nmos w=8u l=0.13u m=5
xc1 a1 vss cap_cmim w=5u l=6.6u $ 50 fF against about 400 fF of devices
xc2 a2 vss cap_cmim w=5u l=6.6u
xc3 a3 vss cap_cmim w=5u l=6.6u

* wire-load estimates
cw1 a1 vss 8f
cw2 a2 vss 8f
cw3 a3 vss 8f
cwn ictl vss 20f

* ckv buffer
* The ring swings between vdda and ictl, whose level moves with current and corner.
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

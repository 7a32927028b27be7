.subckt dco_coarse_dac vdda vss iref tilt0 tilt1 tilt2 tilt3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 iout

* base, always on
xmb iout iref vss vss sg13_lv_nmos w=9.73u l=2u m=3 $ 2.9 units, ring near 350 MHz at code 0 with medium and fine at mid-scale

* tilt line for the cells from c_mid up, 0 to 2 units through binary pmos legs
xti tp iref vss vss sg13_lv_nmos w=10u l=2u m=2 $ two units in
xtp tp tp vdda vdda sg13_lv_pmos w=1u l=1u m=15
xtl0 g0 tp vdda vdda sg13_lv_pmos w=1u l=1u m=1
xts0 g0 tilt0 nt vss sg13_lv_nmos w=1u l=0.13u m=1
xtl1 g1 tp vdda vdda sg13_lv_pmos w=1u l=1u m=2
xts1 g1 tilt1 nt vss sg13_lv_nmos w=1u l=0.13u m=2
xtl2 g2 tp vdda vdda sg13_lv_pmos w=1u l=1u m=4
xts2 g2 tilt2 nt vss sg13_lv_nmos w=1u l=0.13u m=4
xtl3 g3 tp vdda vdda sg13_lv_pmos w=1u l=1u m=8
xts3 g3 tilt3 nt vss sg13_lv_nmos w=1u l=0.13u m=8
xtd nt nt vss vss sg13_lv_nmos w=10u l=2u m=2 $ the unit line's density at tilt 15

* thermometer cells, widths sized one by one at tt for 50 MHz steps
* A cell steers into iout or into vdda, so its current never stops and its gate lines see only the drain step.
xmc0 d0 iref vss vss sg13_lv_nmos w=9.10u l=2u $ l=2u for flicker and matching, 10u is one unit
xsc0 d0 c0 iout vss sg13_lv_nmos w=2u l=0.13u
xdc0 d0 c0 vdda vdda sg13_lv_pmos w=2u l=0.13u
xmc1 d1 iref vss vss sg13_lv_nmos w=9.25u l=2u
xsc1 d1 c1 iout vss sg13_lv_nmos w=2u l=0.13u
xdc1 d1 c1 vdda vdda sg13_lv_pmos w=2u l=0.13u
xmc2 d2 iref vss vss sg13_lv_nmos w=9.40u l=2u
xsc2 d2 c2 iout vss sg13_lv_nmos w=2u l=0.13u
xdc2 d2 c2 vdda vdda sg13_lv_pmos w=2u l=0.13u
xmc3 d3 iref vss vss sg13_lv_nmos w=9.55u l=2u
xsc3 d3 c3 iout vss sg13_lv_nmos w=2u l=0.13u
xdc3 d3 c3 vdda vdda sg13_lv_pmos w=2u l=0.13u
xmc4 d4 iref vss vss sg13_lv_nmos w=9.70u l=2u
xsc4 d4 c4 iout vss sg13_lv_nmos w=2u l=0.13u
xdc4 d4 c4 vdda vdda sg13_lv_pmos w=2u l=0.13u
xmc5 d5 iref vss vss sg13_lv_nmos w=9.85u l=2u
xsc5 d5 c5 iout vss sg13_lv_nmos w=2u l=0.13u
xdc5 d5 c5 vdda vdda sg13_lv_pmos w=2u l=0.13u
xmc6 d6 iref vss vss sg13_lv_nmos w=8.50u l=2u $ 0.85 of the cell on the unit line
xtc6 d6 nt vss vss sg13_lv_nmos w=3.00u l=2u $ 0.30 on the tilt line, 1.01 in all at tilt 8
xsc6 d6 c6 iout vss sg13_lv_nmos w=2u l=0.13u
xdc6 d6 c6 vdda vdda sg13_lv_pmos w=2u l=0.13u
xmc7 d7 iref vss vss sg13_lv_nmos w=8.62u l=2u
xtc7 d7 nt vss vss sg13_lv_nmos w=3.04u l=2u
xsc7 d7 c7 iout vss sg13_lv_nmos w=2u l=0.13u
xdc7 d7 c7 vdda vdda sg13_lv_pmos w=2u l=0.13u
xmc8 d8 iref vss vss sg13_lv_nmos w=8.75u l=2u
xtc8 d8 nt vss vss sg13_lv_nmos w=3.09u l=2u
xsc8 d8 c8 iout vss sg13_lv_nmos w=2u l=0.13u
xdc8 d8 c8 vdda vdda sg13_lv_pmos w=2u l=0.13u
xmc9 d9 iref vss vss sg13_lv_nmos w=8.88u l=2u
xtc9 d9 nt vss vss sg13_lv_nmos w=3.13u l=2u
xsc9 d9 c9 iout vss sg13_lv_nmos w=2u l=0.13u
xdc9 d9 c9 vdda vdda sg13_lv_pmos w=2u l=0.13u
xmc10 d10 iref vss vss sg13_lv_nmos w=9.00u l=2u
xtc10 d10 nt vss vss sg13_lv_nmos w=3.18u l=2u
xsc10 d10 c10 iout vss sg13_lv_nmos w=2u l=0.13u
xdc10 d10 c10 vdda vdda sg13_lv_pmos w=2u l=0.13u
xmc11 d11 iref vss vss sg13_lv_nmos w=9.13u l=2u
xtc11 d11 nt vss vss sg13_lv_nmos w=3.22u l=2u
xsc11 d11 c11 iout vss sg13_lv_nmos w=2u l=0.13u
xdc11 d11 c11 vdda vdda sg13_lv_pmos w=2u l=0.13u
xmc12 d12 iref vss vss sg13_lv_nmos w=9.26u l=2u
xtc12 d12 nt vss vss sg13_lv_nmos w=3.27u l=2u
xsc12 d12 c12 iout vss sg13_lv_nmos w=2u l=0.13u
xdc12 d12 c12 vdda vdda sg13_lv_pmos w=2u l=0.13u
xmc13 d13 iref vss vss sg13_lv_nmos w=9.39u l=2u
xtc13 d13 nt vss vss sg13_lv_nmos w=3.31u l=2u
xsc13 d13 c13 iout vss sg13_lv_nmos w=2u l=0.13u
xdc13 d13 c13 vdda vdda sg13_lv_pmos w=2u l=0.13u
xmc14 d14 iref vss vss sg13_lv_nmos w=9.51u l=2u
xtc14 d14 nt vss vss sg13_lv_nmos w=3.36u l=2u
xsc14 d14 c14 iout vss sg13_lv_nmos w=2u l=0.13u
xdc14 d14 c14 vdda vdda sg13_lv_pmos w=2u l=0.13u
xmc15 d15 iref vss vss sg13_lv_nmos w=9.64u l=2u
xtc15 d15 nt vss vss sg13_lv_nmos w=3.40u l=2u
xsc15 d15 c15 iout vss sg13_lv_nmos w=2u l=0.13u
xdc15 d15 c15 vdda vdda sg13_lv_pmos w=2u l=0.13u

cwo iout vss 40f $ wire-load estimate to the ring
cwt nt vss 10f $ wire-load estimate
xct nt vss cap_cmim w=26u l=26u $ 1 pF against the tilt cells' drain steps

.ends

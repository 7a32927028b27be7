.subckt dco_coarse_dac vdda vss iref tilt0 tilt1 tilt2 tilt3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 iout

* base, always on
xmb iout iref vdda vdda sg13_lv_pmos w=17.6u l=2u $ 2.2 units, ring above 200 MHz at every code

* tilt line for the cells from c_mid up
* The legs are long nmos of one geometry under a pmos pair of the unit geometry. Narrow pmos legs carry
* far more than their width says, and short nmos legs in weak inversion gain 30 % from their drain voltage.
xmti ti iref vdda vdda sg13_lv_pmos w=8u l=2u m=2 $ two units in
xmtd ti ti vss vss sg13_lv_nmos w=0.5u l=8u m=100 $ each leg unit is 0.01
xmt0 nt ti vss vss sg13_lv_nmos w=0.5u l=8u m=85
xmt1 t1 ti vss vss sg13_lv_nmos w=0.5u l=8u m=2 $ 0.02 per tilt lsb
xst1 nt tilt0 t1 vss sg13_lv_nmos w=0.5u l=0.13u
xmt2 t2 ti vss vss sg13_lv_nmos w=0.5u l=8u m=4
xst2 nt tilt1 t2 vss sg13_lv_nmos w=0.5u l=0.13u
xmt3 t3 ti vss vss sg13_lv_nmos w=0.5u l=8u m=8
xst3 nt tilt2 t3 vss sg13_lv_nmos w=0.5u l=0.13u
xmt4 t4 ti vss vss sg13_lv_nmos w=0.5u l=8u m=16
xst4 nt tilt3 t4 vss sg13_lv_nmos w=0.5u l=0.13u
xmtp nt nt vdda vdda sg13_lv_pmos w=8u l=2u m=2 $ two units out, so the tilt line has the unit density times 0.85 to 1.15

* thermometer cells, widths sized one by one at tt for 50 MHz steps
* Cells steer to a pmos dump when off, so their drains stay near 0.3 to 0.5 V and kick the gate lines little on a preset.
xmc0 d0 iref vdda vdda sg13_lv_pmos w=6.96u l=2u $ l=2u for flicker and matching, 8u is one unit
xsc0 d0 c0 iout vss sg13_lv_nmos w=1u l=0.13u
xdc0 d0 c0 vss vdda sg13_lv_pmos w=1u l=0.13u
xmc1 d1 iref vdda vdda sg13_lv_pmos w=7.08u l=2u $ 2 % under the tt sizing, which gives 54 MHz at ff
xsc1 d1 c1 iout vss sg13_lv_nmos w=1u l=0.13u
xdc1 d1 c1 vss vdda sg13_lv_pmos w=1u l=0.13u
xmc2 d2 iref vdda vdda sg13_lv_pmos w=7.20u l=2u $ 4 % under the tt sizing, which gives 55.8 MHz at ff against 48.4 at tt
xsc2 d2 c2 iout vss sg13_lv_nmos w=1u l=0.13u
xdc2 d2 c2 vss vdda sg13_lv_pmos w=1u l=0.13u
xmc3 d3 iref vdda vdda sg13_lv_pmos w=7.79u l=2u
xsc3 d3 c3 iout vss sg13_lv_nmos w=1u l=0.13u
xdc3 d3 c3 vss vdda sg13_lv_pmos w=1u l=0.13u
xmc4 d4 iref vdda vdda sg13_lv_pmos w=8.10u l=2u
xsc4 d4 c4 iout vss sg13_lv_nmos w=1u l=0.13u
xdc4 d4 c4 vss vdda sg13_lv_pmos w=1u l=0.13u
xmc5 d5 iref vdda vdda sg13_lv_pmos w=8.42u l=2u
xsc5 d5 c5 iout vss sg13_lv_nmos w=1u l=0.13u
xdc5 d5 c5 vss vdda sg13_lv_pmos w=1u l=0.13u
xmc6 d6 nt vdda vdda sg13_lv_pmos w=8.18u l=2u $ tilted cells sized for tilt code 8 (factor 1.01)
xsc6 d6 c6 iout vss sg13_lv_nmos w=1u l=0.13u
xdc6 d6 c6 vss vdda sg13_lv_pmos w=1u l=0.13u
xmc7 d7 nt vdda vdda sg13_lv_pmos w=8.50u l=2u
xsc7 d7 c7 iout vss sg13_lv_nmos w=1u l=0.13u
xdc7 d7 c7 vss vdda sg13_lv_pmos w=1u l=0.13u
xmc8 d8 nt vdda vdda sg13_lv_pmos w=8.82u l=2u
xsc8 d8 c8 iout vss sg13_lv_nmos w=1u l=0.13u
xdc8 d8 c8 vss vdda sg13_lv_pmos w=1u l=0.13u
xmc9 d9 nt vdda vdda sg13_lv_pmos w=9.14u l=2u
xsc9 d9 c9 iout vss sg13_lv_nmos w=1u l=0.13u
xdc9 d9 c9 vss vdda sg13_lv_pmos w=1u l=0.13u
xmc10 d10 nt vdda vdda sg13_lv_pmos w=9.45u l=2u
xsc10 d10 c10 iout vss sg13_lv_nmos w=1u l=0.13u
xdc10 d10 c10 vss vdda sg13_lv_pmos w=1u l=0.13u
xmc11 d11 nt vdda vdda sg13_lv_pmos w=9.74u l=2u
xsc11 d11 c11 iout vss sg13_lv_nmos w=1u l=0.13u
xdc11 d11 c11 vss vdda sg13_lv_pmos w=1u l=0.13u
xmc12 d12 nt vdda vdda sg13_lv_pmos w=9.99u l=2u
xsc12 d12 c12 iout vss sg13_lv_nmos w=1u l=0.13u
xdc12 d12 c12 vss vdda sg13_lv_pmos w=1u l=0.13u
xmc13 d13 nt vdda vdda sg13_lv_pmos w=10.19u l=2u
xsc13 d13 c13 iout vss sg13_lv_nmos w=1u l=0.13u
xdc13 d13 c13 vss vdda sg13_lv_pmos w=1u l=0.13u
xmc14 d14 nt vdda vdda sg13_lv_pmos w=10.34u l=2u
xsc14 d14 c14 iout vss sg13_lv_nmos w=1u l=0.13u
xdc14 d14 c14 vss vdda sg13_lv_pmos w=1u l=0.13u
xmc15 d15 nt vdda vdda sg13_lv_pmos w=10.42u l=2u
xsc15 d15 c15 iout vss sg13_lv_nmos w=1u l=0.13u
xdc15 d15 c15 vss vdda sg13_lv_pmos w=1u l=0.13u

cwo iout vss 30f $ wire-load estimate to the ring
cwr nt vss 10f $ wire-load estimate
xcv nt vdda cap_cmim w=36u l=36u $ 2 pF holds the tilt line against switching kicks

.ends

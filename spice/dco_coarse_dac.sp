.subckt dco_coarse_dac vdda vss iref tilt0 tilt1 tilt2 tilt3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 iout

* base, always on
xmb iout iref vdda vdda sg13_lv_pmos w=17.6u l=2u $ 2.2 units, ring above 200 MHz at every code

* tilt line for the cells from c_mid up
xmt0 nt iref vdda vdda sg13_lv_pmos w=0.2u l=2u m=85 $ unit is 1/40 of a dac unit, 85 units give 0.85
xmt1 t1 iref vdda vdda sg13_lv_pmos w=0.2u l=2u m=2 $ 0.02 per tilt lsb
xst1 t1 tilt0 nt vss sg13_lv_nmos w=0.5u l=0.13u
xmt2 t2 iref vdda vdda sg13_lv_pmos w=0.2u l=2u m=4
xst2 t2 tilt1 nt vss sg13_lv_nmos w=0.5u l=0.13u
xmt3 t3 iref vdda vdda sg13_lv_pmos w=0.2u l=2u m=8
xst3 t3 tilt2 nt vss sg13_lv_nmos w=0.5u l=0.13u
xmt4 t4 iref vdda vdda sg13_lv_pmos w=0.2u l=2u m=16
xst4 t4 tilt3 nt vss sg13_lv_nmos w=0.5u l=0.13u
xmtd nt nt vss vss sg13_lv_nmos w=4u l=2u m=2 $ about 25 uA, vov near 0.2 V
xmtm vtl nt vss vss sg13_lv_nmos w=4u l=2u m=2
xmtp vtl vtl vdda vdda sg13_lv_pmos w=20u l=2u $ 2.5 units wide, so vtl has the unit density times the tilt factor

* thermometer cells, widths sized one by one at tt for 50 MHz steps
xmc0 d0 iref vdda vdda sg13_lv_pmos w=6.67u l=2u $ l=2u for flicker and matching, 8u is one unit
xsc0 d0 c0 iout vss sg13_lv_nmos w=1u l=0.13u $ series switch, coarse codes change only on a preset
xmc1 d1 iref vdda vdda sg13_lv_pmos w=7.04u l=2u
xsc1 d1 c1 iout vss sg13_lv_nmos w=1u l=0.13u
xmc2 d2 iref vdda vdda sg13_lv_pmos w=7.39u l=2u
xsc2 d2 c2 iout vss sg13_lv_nmos w=1u l=0.13u
xmc3 d3 iref vdda vdda sg13_lv_pmos w=7.74u l=2u
xsc3 d3 c3 iout vss sg13_lv_nmos w=1u l=0.13u
xmc4 d4 iref vdda vdda sg13_lv_pmos w=8.07u l=2u
xsc4 d4 c4 iout vss sg13_lv_nmos w=1u l=0.13u
xmc5 d5 iref vdda vdda sg13_lv_pmos w=8.38u l=2u
xsc5 d5 c5 iout vss sg13_lv_nmos w=1u l=0.13u
xmc6 d6 vtl vdda vdda sg13_lv_pmos w=8.60u l=2u $ tilted cells sized for tilt code 8 (factor 1.01)
xsc6 d6 c6 iout vss sg13_lv_nmos w=1u l=0.13u
xmc7 d7 vtl vdda vdda sg13_lv_pmos w=8.90u l=2u
xsc7 d7 c7 iout vss sg13_lv_nmos w=1u l=0.13u
xmc8 d8 vtl vdda vdda sg13_lv_pmos w=9.20u l=2u
xsc8 d8 c8 iout vss sg13_lv_nmos w=1u l=0.13u
xmc9 d9 vtl vdda vdda sg13_lv_pmos w=9.48u l=2u
xsc9 d9 c9 iout vss sg13_lv_nmos w=1u l=0.13u
xmc10 d10 vtl vdda vdda sg13_lv_pmos w=9.75u l=2u
xsc10 d10 c10 iout vss sg13_lv_nmos w=1u l=0.13u
xmc11 d11 vtl vdda vdda sg13_lv_pmos w=10.02u l=2u
xsc11 d11 c11 iout vss sg13_lv_nmos w=1u l=0.13u
xmc12 d12 vtl vdda vdda sg13_lv_pmos w=10.28u l=2u
xsc12 d12 c12 iout vss sg13_lv_nmos w=1u l=0.13u
xmc13 d13 vtl vdda vdda sg13_lv_pmos w=10.53u l=2u
xsc13 d13 c13 iout vss sg13_lv_nmos w=1u l=0.13u
xmc14 d14 vtl vdda vdda sg13_lv_pmos w=10.79u l=2u
xsc14 d14 c14 iout vss sg13_lv_nmos w=1u l=0.13u
xmc15 d15 vtl vdda vdda sg13_lv_pmos w=11.04u l=2u
xsc15 d15 c15 iout vss sg13_lv_nmos w=1u l=0.13u

cwo iout vss 30f $ wire-load estimate to the ring
cwr vtl vss 10f $ wire-load estimate

.ends

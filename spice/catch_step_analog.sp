.subckt catch_step_analog vdda vddd vss fref ckv ckout
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 m0 m1 m2 m3 m4 m5 f0 f1 f2 f3 f4 f5 f6
+ t0 t1 t2 t3 t4 t5 tilt0 tilt1 tilt2 tilt3 bias_en bias_bypass vpa_rst_n
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 tq16 tq17 tq18 tq19 tq20 tq21 tq22 tq23 tq24 tq25 tq26 tq27 tq28 tq29 tq30 tq31 tq32 tq33 tq34 tq35 tq36 tq37 tq38 tq39 tq40 tq41 tq42 tq43 tq44 tq45 tq46 tq47 tq48 tq49 tq50 tq51 tq52 tq53 tq54 tq55 tq56 tq57 tq58 tq59 tq60 tq61 tq62 tq63 tq64 tq65 tq66 tq67 tq68 tq69 tq70 tq71 tq72 tq73 tq74 tq75 tq76 tq77 tq78 tq79
+ vq0 vq1 vq2 vq3 vq4 vq5 vq6 vq7 sel

* oscillator: bias, the three banks into the ring's starving node
xbias vdda vss bias_en bias_bypass t0 t1 t2 t3 t4 t5 iref bias
xcoarse vdda vss iref tilt0 tilt1 tilt2 tilt3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 ictl dco_coarse_dac
xmedium vdda vss iref m0 m1 m2 m3 m4 m5 ictl dump dco_medium_dac
xfine vdda vss iref f0 f1 f2 f3 f4 f5 f6 ictl dump dco_fine_dac
xring vdda vss ictl ckv dco_ring

* phase domain
xtdc vddd vss ckv fref fref_d tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 tq16 tq17 tq18 tq19 tq20 tq21 tq22 tq23 tq24 tq25 tq26 tq27 tq28 tq29 tq30 tq31 tq32 tq33 tq34 tq35 tq36 tq37 tq38 tq39 tq40 tq41 tq42 tq43 tq44 tq45 tq46 tq47 tq48 tq49 tq50 tq51 tq52 tq53 tq54 tq55 tq56 tq57 tq58 tq59 tq60 tq61 tq62 tq63 tq64 tq65 tq66 tq67 tq68 tq69 tq70 tq71 tq72 tq73 tq74 tq75 tq76 tq77 tq78 tq79 sel tdc
xretimer vddd vss fref_d ckv sel ckr retimer
xvpa vddd vss ckv ckr fref_d vpa_rst_n vq0 vq1 vq2 vq3 vq4 vq5 vq6 vq7 vpa

* output
xout vddd vss ckv ckout outbuf

* wire-load estimates of the nets between blocks
cw_ckv ckv vss 15f
cw_fref_d fref_d vss 5f
cw_ckr ckr vss 5f
cw_ictl ictl vss 10f

* decoupling of the two supplies, damped against the package lead as in outbuf
xdeca vdda vss cap_cmim w=50u l=50u m=2  ; 7.5 pF
xdampa vdda dampa vss rppd w=20u l=0.5u  ; about 10 ohm
xdeca_damped dampa vss cap_cmim w=50u l=50u m=4  ; 15 pF
xdecd vddd vss cap_cmim w=50u l=50u m=2
xdampd vddd dampd vss rppd w=20u l=0.5u
xdecd_damped dampd vss cap_cmim w=50u l=50u m=4

.ends catch_step_analog

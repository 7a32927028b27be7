* three fingers of one mirror, a capacitor pair and a resistor
.subckt mirror vdd vss in out
X0 out in vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X1 in in vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X3 out in vss vss sg13_lv_nmos ad=0.76p
+ pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X4 out vss cap_cmim l=5u w=1.33u
X5 out vss cap_cmim l=5u w=1.33u
R0 vdd in 10k
Cw0 out vss 2.5e-15
Cw1 in vss 1.2e-15
.ends mirror

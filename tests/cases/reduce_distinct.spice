* devices that differ in one size or one terminal
.subckt apart vdd vss a b g h
X0 a g b vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X1 a g b vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=2u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u pre_layout=0
X3 a h b vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X4 a g vss vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X5 a g b vdd sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X6 a g b vdd sg13_lv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
X7 a g b vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.6p ps=2.68u w=1u l=0.13u pre_layout=0
.ends apart

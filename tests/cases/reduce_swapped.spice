* fingers of one device written with source and drain in both orders
.subckt pair vdd vss a b g
X0 a g b vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=1.36p pd=8.68u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=0.76p pd=4.38u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X3 a g b vss sg13_lv_nmos ad=760f pd=4.38u as=1360f ps=8.68u w=4u l=0.13u pre_layout=0
.ends pair

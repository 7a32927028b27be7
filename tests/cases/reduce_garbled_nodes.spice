* a transistor with its source missing
.subckt broken a g vss
X0 a g vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u pre_layout=0
.ends broken

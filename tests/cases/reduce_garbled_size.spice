* a transistor whose width is not a number
.subckt broken a g b vss
X0 a g b vss sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=wide l=0.13u pre_layout=0
.ends broken

* a device that already has a multiplier, beside two more fingers of it
.subckt legs vss ti nt
X0 nt ti vss vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=8u pre_layout=0 m=4
X1 vss ti nt vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=8u pre_layout=0
X2 nt ti vss vss sg13_lv_nmos ad=95f pd=0.88u as=95f ps=0.88u w=0.5u l=8u pre_layout=0
.ends legs

.subckt retimer_flop vddd vss d ck q
* single-phase flop, q is d inverted at the rising edge of ck; ckv keeps the dynamic nodes refreshed
xp1 n1 d vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xp2 a ck n1 vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xn1 a d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xp3 b ck vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xn2 b a n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xn3 n2 ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xp4 q b vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xn4 q ck n3 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xn5 n3 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
.ends

.subckt retimer vddd vss fref_d ckv sel ckr
* ckv buffers: ckb clocks the falling-edge flop, ckd the rising-edge flop
xpc1 ckb ckv vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=4
xnc1 ckb ckv vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xpc2 ckd ckb vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=4
xnc2 ckd ckb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4

* fref_d held back a few gates so that sel has settled before either flop can take the new level
xpd1 d1 fref_d vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=2
xnd1 d1 fref_d vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd2 d2 d1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=2
xnd2 d2 d1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpd3 db d2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xnd3 db d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2

* both edge kinds
xrise vddd vss db ckd qr retimer_flop
xfall vddd vss db ckb qf retimer_flop

* the edge kind chosen by the tdc; sel only changes while both flops hold low
xps selb sel vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=2
xns selb sel vss vss sg13_lv_nmos w=0.15u l=0.13u
xpm1 m1 sel vddd vddd sg13_lv_pmos w=0.9u l=0.13u ng=6
xpm2 m1 qr vddd vddd sg13_lv_pmos w=0.9u l=0.13u ng=6
xpm3 ckrb selb m1 vddd sg13_lv_pmos w=0.9u l=0.13u ng=6
xpm4 ckrb qf m1 vddd sg13_lv_pmos w=0.9u l=0.13u ng=6
xnm1 ckrb sel m2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xnm2 m2 qr vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xnm3 ckrb selb m3 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xnm4 m3 qf vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xpo ckr ckrb vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=4
xno ckr ckrb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4

* wire load estimate, ckr to the vpa sample register
cw ckr vss 5f
.ends

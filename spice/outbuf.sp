.subckt outbuf vddd vss ckv ckout

* input stage
xn1 n1 ckv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1  ; about 2 fF on ckv
xp1 n1 ckv vddd vddd sg13_lv_pmos w=1.0u l=0.13u ng=1  ; p/n of 2 balances rise and fall at tt

* taper
xn2 n2 n1 vss vss sg13_lv_nmos w=1.3u l=0.13u ng=1  ; fanout of about 3 from here on
xp2 n2 n1 vddd vddd sg13_lv_pmos w=2.6u l=0.13u ng=2
xn3 n3 n2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xp3 n3 n2 vddd vddd sg13_lv_pmos w=8u l=0.13u ng=4

* output stage
xn4 ckout n3 vss vss sg13_lv_nmos w=13u l=0.13u ng=8  ; 200 fF of stub at about 3.5 times its own gate
xp4 ckout n3 vddd vddd sg13_lv_pmos w=26u l=0.13u ng=8

* wire-load estimates
c1 n1 vss 0.5f
c2 n2 vss 1f
c3 n3 vss 2f

* local decoupling
* the undamped cap alone rings with a 1 nH supply lead near 2.6 GHz, a harmonic of 650 MHz,
* so a larger branch with about 10 ohm in series damps it (30 mV of ripple from 450 to 900 MHz at tt)
xdecap vddd vss cap_cmim w=50u l=50u  ; 3.75 pF for the output edge
xdamp vddd damp vss rppd w=20u l=0.5u  ; about 10 ohm, near sqrt(1 nH / 15 pF)
xdecap_damped damp vss cap_cmim w=50u l=50u m=4  ; 15 pF

.ends outbuf

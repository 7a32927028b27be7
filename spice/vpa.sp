.subckt vpa_flop vddd vss d ck rst_n q bb bq
* single-phase flop, q is d inverted at the rising edge of ck; held low while rst_n is low
xp1 n1 d vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xp2 a ck n1 vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xn1 a d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xp3 b ck vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xn2 b a n2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xnr n2 rst_n n4 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xn3 n4 ck vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xp4 q b vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xn4 q ck n3 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xn5 n3 b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
* static copies, so the mux and the sample register never load the dynamic node
xp6 bb q vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xn6 bb q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xp7 bq bb vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xn7 bq bb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
.ends

.subckt vpa_latch vddd vss d p pb q
* clocked inverter, transparent while p is high
xp2 a pb vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=4
xp1 s d a vddd sg13_lv_pmos w=1.2u l=0.13u ng=4
xn1 s d b vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xn2 b p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
* hold; the long keeper gives way to the clocked inverter
xp3 q s vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xn3 q s vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xp4 s q vddd vddd sg13_lv_pmos w=0.15u l=1u
xn4 s q vss vss sg13_lv_nmos w=0.15u l=1u
.ends

.subckt vpa vddd vss ckv ckr fref_d rst_n q0 q1 q2 q3 q4 q5 q6 q7
* ckv buffers for the eight counter flops
xpc1 ckb ckv vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=4
xnc1 ckb ckv vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xpc2 ck ckb vddd vddd sg13_lv_pmos w=3.6u l=0.13u ng=12
xnc2 ck ckb vss vss sg13_lv_nmos w=1.8u l=0.13u ng=12

* counter, all bits on ck; the flop inverts, so each d is the xnor of the bit and its carry
xf0 vddd vss t0 ck rst_n t0 bb0 b0 vpa_flop
xf1 vddd vss d1 ck rst_n t1 bb1 b1 vpa_flop
xf2 vddd vss d2 ck rst_n t2 bb2 b2 vpa_flop
xf3 vddd vss d3 ck rst_n t3 bb3 b3 vpa_flop
xf4 vddd vss d4 ck rst_n t4 bb4 b4 vpa_flop
xf5 vddd vss d5 ck rst_n t5 bb5 b5 vpa_flop
xf6 vddd vss d6 ck rst_n t6 bb6 b6 vpa_flop
xf7 vddd vss d7 ck rst_n t7 bb7 b7 vpa_flop

* carries, c1 is b0
* c(i+1) = c(i) and b(i)
xpn2a cb2 b0 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xpn2b cb2 b1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xnn2a cb2 b0 nc2 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xnn2b nc2 b1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xpi2 c2 cb2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xni2 c2 cb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xpn3a cb3 c2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xpn3b cb3 b2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xnn3a cb3 c2 nc3 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xnn3b nc3 b2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xpi3 c3 cb3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xni3 c3 cb3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xpn4a cb4 c3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xpn4b cb4 b3 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xnn4a cb4 c3 nc4 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xnn4b nc4 b3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xpi4 c4 cb4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xni4 c4 cb4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xpn5a cb5 c4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xpn5b cb5 b4 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xnn5a cb5 c4 nc5 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xnn5b nc5 b4 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xpi5 c5 cb5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xni5 c5 cb5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xpn6a cb6 c5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xpn6b cb6 b5 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xnn6a cb6 c5 nc6 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xnn6b nc6 b5 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xpi6 c6 cb6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xni6 c6 cb6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xpn7a cb7 c6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xpn7b cb7 b6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xnn7a cb7 c6 nc7 vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xnn7b nc7 b6 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xpi7 c7 cb7 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xni7 c7 cb7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2

* xnor by pass gates: d = b when the carry is set, else bb
xta1 d1 b0 b1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xtb1 d1 bb0 b1 vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xtc1 d1 bb0 bb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xtd1 d1 b0 bb1 vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xta2 d2 c2 b2 vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xtb2 d2 cb2 b2 vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xtc2 d2 cb2 bb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xtd2 d2 c2 bb2 vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xta3 d3 c3 b3 vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xtb3 d3 cb3 b3 vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xtc3 d3 cb3 bb3 vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xtd3 d3 c3 bb3 vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xta4 d4 c4 b4 vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xtb4 d4 cb4 b4 vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xtc4 d4 cb4 bb4 vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xtd4 d4 c4 bb4 vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xta5 d5 c5 b5 vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xtb5 d5 cb5 b5 vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xtc5 d5 cb5 bb5 vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xtd5 d5 c5 bb5 vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xta6 d6 c6 b6 vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xtb6 d6 cb6 b6 vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xtc6 d6 cb6 bb6 vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xtd6 d6 c6 bb6 vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xta7 d7 c7 b7 vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xtb7 d7 cb7 b7 vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xtc7 d7 cb7 bb7 vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xtd7 d7 c7 bb7 vddd sg13_lv_pmos w=0.6u l=0.13u ng=4

* sample window: open from fref_d until ckr rises, so the count is taken a few gates after ckr
* and then held until the next fref_d
xpw1 w1 ckr vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xnw1 w1 ckr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xpw2 w2 w1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xnw2 w2 w1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xpw3 w3 w2 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xnw3 w3 w2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xpx1 x fref_d vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=4
xpx2 x w3 vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=4
xnx1 x fref_d nx vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xnx2 nx w3 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xpa1 p x vddd vddd sg13_lv_pmos w=2.4u l=0.13u ng=8
xna1 p x vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8
xpa2 pb p vddd vddd sg13_lv_pmos w=2.4u l=0.13u ng=8
xna2 pb p vss vss sg13_lv_nmos w=1.2u l=0.13u ng=8

* sample register
xs0 vddd vss b0 p pb q0 vpa_latch
xs1 vddd vss b1 p pb q1 vpa_latch
xs2 vddd vss b2 p pb q2 vpa_latch
xs3 vddd vss b3 p pb q3 vpa_latch
xs4 vddd vss b4 p pb q4 vpa_latch
xs5 vddd vss b5 p pb q5 vpa_latch
xs6 vddd vss b6 p pb q6 vpa_latch
xs7 vddd vss b7 p pb q7 vpa_latch

* wire load estimates: ck along the counter, p and pb along the register, fref_d from the tdc
cwck ck vss 10f
cwp p vss 8f
cwpb pb vss 8f
cwfd fref_d vss 3f
.ends

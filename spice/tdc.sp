.subckt tdc_inv vddd vss a y
* narrow fingers keep the stage under 35 ps at ss
xp y a vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=4
xn y a vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
* wire load estimate, tap to its flop
cw y vss 0.5f
.ends

.subckt tdc_latch vddd vss d p pb q
* clocked inverter, transparent while p is high; input devices next to s keep s light
xp2 a pb vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=4
xp1 s d a vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xn1 s d b vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xn2 b p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
* hold; the long keeper gives way to the clocked inverter
xp3 q s vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=2
xn3 q s vss vss sg13_lv_nmos w=0.15u l=0.13u
xp4 s q vddd vddd sg13_lv_pmos w=0.15u l=1u
xn4 s q vss vss sg13_lv_nmos w=0.15u l=1u
.ends

.subckt tdc_latch_inv vddd vss d p pb q
xp2 a pb vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=4
xp1 s d a vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xn1 s d b vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xn2 b p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xp3 qint s vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=2
xn3 qint s vss vss sg13_lv_nmos w=0.15u l=0.13u
xp4 s qint vddd vddd sg13_lv_pmos w=0.15u l=1u
xn4 s qint vss vss sg13_lv_nmos w=0.15u l=1u
* output inverter keeps the logic load off the latch
xp5 q qint vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=2
xn5 q qint vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends

.subckt tdc_latch_sel vddd vss d p pb q sel
* corrected tap with a second output that picks the retimer's edge kind
xp2 a pb vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=4
xp1 s d a vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xn1 s d b vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xn2 b p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xp3 qint s vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=2
xn3 qint s vss vss sg13_lv_nmos w=0.15u l=0.13u
xp4 s qint vddd vddd sg13_lv_pmos w=0.15u l=1u
xn4 s qint vss vss sg13_lv_nmos w=0.15u l=1u
xp5 q qint vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=2
xn5 q qint vss vss sg13_lv_nmos w=0.15u l=0.13u
xp6 sel qint vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xn6 sel qint vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
.ends

.subckt tdc_front vddd vss ckv fref fref_d n0 p pb
* reference input
xpi frefb fref vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=2
xni frefb fref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2

* delay line, about 2 ns at tt; built of inverters like the chain, so it stays longer than the span
* at every corner and the chain is full of ckv when the pulse closes
xpd1 d1 fref vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=2
xnd1 d1 fref vss vss sg13_lv_nmos w=0.15u l=0.13u
xcd1 d1 vss cap_cmim w=4u l=4u
xpd2 d2 d1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=2
xnd2 d2 d1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xcd2 d2 vss cap_cmim w=4u l=4u
xpd3 d3 d2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=2
xnd3 d3 d2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xcd3 d3 vss cap_cmim w=4u l=4u
xpd4 d4 d3 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=2
xnd4 d4 d3 vss vss sg13_lv_nmos w=0.15u l=0.13u
xcd4 d4 vss cap_cmim w=4u l=4u
xpd5 d5 d4 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=2
xnd5 d5 d4 vss vss sg13_lv_nmos w=0.15u l=0.13u
xcd5 d5 vss cap_cmim w=4u l=4u
xpd6 d6 d5 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=2
xnd6 d6 d5 vss vss sg13_lv_nmos w=0.15u l=0.13u
xcd6 d6 vss cap_cmim w=4u l=4u
xpd7 d7 d6 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=2
xnd7 d7 d6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2

* fd to the sampling pulse
xpf fd d7 vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=4
xnf fd d7 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4

* sampling pulse, three loaded gates wide so the slowest latch is written
xpw1 w1 fd vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=2
xnw1 w1 fd vss vss sg13_lv_nmos w=0.15u l=0.13u
xcw1 w1 vss cap_cmim w=2u l=2u
xpw2 w2 w1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=2
xnw2 w2 w1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xcw2 w2 vss cap_cmim w=2u l=2u
xpw3 fddb w2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=2
xnw3 fddb w2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpx1 x fd vddd vddd sg13_lv_pmos w=2.4u l=0.13u ng=4
xpx2 x fddb vddd vddd sg13_lv_pmos w=2.4u l=0.13u ng=4
xnx1 x fd nx vss sg13_lv_nmos w=2.4u l=0.13u ng=4
xnx2 nx fddb vss vss sg13_lv_nmos w=2.4u l=0.13u ng=4

* fref_d leaves with the closing edge of the pulse, so the retimer decides just after the bank has sampled
xpr1 r1 fddb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=2
xnr1 r1 fddb vss vss sg13_lv_nmos w=0.15u l=0.13u
xpr2 r2 r1 vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=4
xnr2 r2 r1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=2
xpr3 fref_d r2 vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=4
xnr3 fref_d r2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4

* p and pb drivers; the pass gate matches the inverter so both closing edges line up
xpa1 xa x vddd vddd sg13_lv_pmos w=3u l=0.13u ng=4
xna1 xa x vss vss sg13_lv_nmos w=1.5u l=0.13u ng=4
xpa2 xt vss x vddd sg13_lv_pmos w=3u l=0.13u ng=4
xna2 xt vddd x vss sg13_lv_nmos w=1.5u l=0.13u ng=4
xpb pb xa vddd vddd sg13_lv_pmos w=16u l=0.13u ng=16
xnb pb xa vss vss sg13_lv_nmos w=6u l=0.13u ng=16
xpp p xt vddd vddd sg13_lv_pmos w=8u l=0.13u ng=16
xnp p xt vss vss sg13_lv_nmos w=6u l=0.13u ng=16

* weak cross-coupled pair pulls the p and pb crossings together
xpk1 pb p vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=4
xnk1 pb p vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
xpk2 p pb vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=4
xnk2 p pb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4

* chain gate: opens with fref, closes a few gates after the sampling pulse
xpl1 l1 fddb vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=2
xnl1 l1 fddb vss vss sg13_lv_nmos w=0.15u l=0.13u
xcl1 l1 vss cap_cmim w=3u l=3u
xpl2 l2 l1 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=2
xnl2 l2 l1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xcl2 l2 vss cap_cmim w=3u l=3u
xpl3 late l2 vddd vddd sg13_lv_pmos w=0.3u l=0.13u ng=2
xnl3 late l2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xpe1 ne frefb vddd vddd sg13_lv_pmos w=0.6u l=0.13u ng=2
xpe2 en late ne vddd sg13_lv_pmos w=0.6u l=0.13u ng=2
xne1 en frefb vss vss sg13_lv_nmos w=0.15u l=0.13u
xne2 en late vss vss sg13_lv_nmos w=0.15u l=0.13u
xpg1 n0 en vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=4
xpg2 n0 ckv vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=4
xng2 n0 ckv ng vss sg13_lv_nmos w=1.2u l=0.13u ng=4
xng1 ng en vss vss sg13_lv_nmos w=1.2u l=0.13u ng=4

* wire load estimates: p and pb run along the bank, fref_d to the retimer
cwp p vss 40f
cwpb pb vss 40f
cwd fref_d vss 5f
.ends

.subckt tdc vddd vss ckv fref fref_d q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 sel short=0

xfront vddd vss ckv fref fref_d n0 p pb tdc_front

* chain, one inverter per stage; node n0 is ckv inverted, so odd nodes are true
xinv1 vddd vss n0 n1 tdc_inv
xinv2 vddd vss n1 n2 tdc_inv
xinv3 vddd vss n2 n3 tdc_inv
xinv4 vddd vss n3 n4 tdc_inv
xinv5 vddd vss n4 n5 tdc_inv
xinv6 vddd vss n5 n6 tdc_inv

* flop bank, inverting taps corrected; tap 4 also picks the retimer's edge kind
xbit0 vddd vss n0 p pb q0 tdc_latch_inv
xbit1 vddd vss n1 p pb q1 tdc_latch
xbit2 vddd vss n2 p pb q2 tdc_latch_inv
xbit3 vddd vss n3 p pb q3 tdc_latch
xbit4 vddd vss n4 p pb q4 sel tdc_latch_sel
xbit5 vddd vss n5 p pb q5 tdc_latch

.if (short == 0)
xinv7 vddd vss n6 n7 tdc_inv
xinv8 vddd vss n7 n8 tdc_inv
xinv9 vddd vss n8 n9 tdc_inv
xinv10 vddd vss n9 n10 tdc_inv
xinv11 vddd vss n10 n11 tdc_inv
xinv12 vddd vss n11 n12 tdc_inv
xinv13 vddd vss n12 n13 tdc_inv
xinv14 vddd vss n13 n14 tdc_inv
xinv15 vddd vss n14 n15 tdc_inv
xinv16 vddd vss n15 n16 tdc_inv
xinv17 vddd vss n16 n17 tdc_inv
xinv18 vddd vss n17 n18 tdc_inv
xinv19 vddd vss n18 n19 tdc_inv
xinv20 vddd vss n19 n20 tdc_inv
xinv21 vddd vss n20 n21 tdc_inv
xinv22 vddd vss n21 n22 tdc_inv
xinv23 vddd vss n22 n23 tdc_inv
xinv24 vddd vss n23 n24 tdc_inv
xinv25 vddd vss n24 n25 tdc_inv
xinv26 vddd vss n25 n26 tdc_inv
xinv27 vddd vss n26 n27 tdc_inv
xinv28 vddd vss n27 n28 tdc_inv
xinv29 vddd vss n28 n29 tdc_inv
xinv30 vddd vss n29 n30 tdc_inv
xinv31 vddd vss n30 n31 tdc_inv
xinv32 vddd vss n31 n32 tdc_inv
xinv33 vddd vss n32 n33 tdc_inv
xinv34 vddd vss n33 n34 tdc_inv
xinv35 vddd vss n34 n35 tdc_inv
xinv36 vddd vss n35 n36 tdc_inv
xinv37 vddd vss n36 n37 tdc_inv
xinv38 vddd vss n37 n38 tdc_inv
xinv39 vddd vss n38 n39 tdc_inv
xinv40 vddd vss n39 n40 tdc_inv
xinv41 vddd vss n40 n41 tdc_inv
xinv42 vddd vss n41 n42 tdc_inv
xinv43 vddd vss n42 n43 tdc_inv
xinv44 vddd vss n43 n44 tdc_inv
xinv45 vddd vss n44 n45 tdc_inv
xinv46 vddd vss n45 n46 tdc_inv
xinv47 vddd vss n46 n47 tdc_inv
xinv48 vddd vss n47 n48 tdc_inv
xinv49 vddd vss n48 n49 tdc_inv
xinv50 vddd vss n49 n50 tdc_inv
xinv51 vddd vss n50 n51 tdc_inv
xinv52 vddd vss n51 n52 tdc_inv
xinv53 vddd vss n52 n53 tdc_inv
xinv54 vddd vss n53 n54 tdc_inv
xinv55 vddd vss n54 n55 tdc_inv
xinv56 vddd vss n55 n56 tdc_inv
xinv57 vddd vss n56 n57 tdc_inv
xinv58 vddd vss n57 n58 tdc_inv
xinv59 vddd vss n58 n59 tdc_inv
xinv60 vddd vss n59 n60 tdc_inv
xinv61 vddd vss n60 n61 tdc_inv
xinv62 vddd vss n61 n62 tdc_inv
xinv63 vddd vss n62 n63 tdc_inv
xinv64 vddd vss n63 n64 tdc_inv
xinv65 vddd vss n64 n65 tdc_inv
xinv66 vddd vss n65 n66 tdc_inv
xinv67 vddd vss n66 n67 tdc_inv
xinv68 vddd vss n67 n68 tdc_inv
xinv69 vddd vss n68 n69 tdc_inv
xinv70 vddd vss n69 n70 tdc_inv
xinv71 vddd vss n70 n71 tdc_inv
xinv72 vddd vss n71 n72 tdc_inv
xinv73 vddd vss n72 n73 tdc_inv
xinv74 vddd vss n73 n74 tdc_inv
xinv75 vddd vss n74 n75 tdc_inv
xinv76 vddd vss n75 n76 tdc_inv
xinv77 vddd vss n76 n77 tdc_inv
xinv78 vddd vss n77 n78 tdc_inv
xinv79 vddd vss n78 n79 tdc_inv
xbit6 vddd vss n6 p pb q6 tdc_latch_inv
xbit7 vddd vss n7 p pb q7 tdc_latch
xbit8 vddd vss n8 p pb q8 tdc_latch_inv
xbit9 vddd vss n9 p pb q9 tdc_latch
xbit10 vddd vss n10 p pb q10 tdc_latch_inv
xbit11 vddd vss n11 p pb q11 tdc_latch
xbit12 vddd vss n12 p pb q12 tdc_latch_inv
xbit13 vddd vss n13 p pb q13 tdc_latch
xbit14 vddd vss n14 p pb q14 tdc_latch_inv
xbit15 vddd vss n15 p pb q15 tdc_latch
xbit16 vddd vss n16 p pb q16 tdc_latch_inv
xbit17 vddd vss n17 p pb q17 tdc_latch
xbit18 vddd vss n18 p pb q18 tdc_latch_inv
xbit19 vddd vss n19 p pb q19 tdc_latch
xbit20 vddd vss n20 p pb q20 tdc_latch_inv
xbit21 vddd vss n21 p pb q21 tdc_latch
xbit22 vddd vss n22 p pb q22 tdc_latch_inv
xbit23 vddd vss n23 p pb q23 tdc_latch
xbit24 vddd vss n24 p pb q24 tdc_latch_inv
xbit25 vddd vss n25 p pb q25 tdc_latch
xbit26 vddd vss n26 p pb q26 tdc_latch_inv
xbit27 vddd vss n27 p pb q27 tdc_latch
xbit28 vddd vss n28 p pb q28 tdc_latch_inv
xbit29 vddd vss n29 p pb q29 tdc_latch
xbit30 vddd vss n30 p pb q30 tdc_latch_inv
xbit31 vddd vss n31 p pb q31 tdc_latch
xbit32 vddd vss n32 p pb q32 tdc_latch_inv
xbit33 vddd vss n33 p pb q33 tdc_latch
xbit34 vddd vss n34 p pb q34 tdc_latch_inv
xbit35 vddd vss n35 p pb q35 tdc_latch
xbit36 vddd vss n36 p pb q36 tdc_latch_inv
xbit37 vddd vss n37 p pb q37 tdc_latch
xbit38 vddd vss n38 p pb q38 tdc_latch_inv
xbit39 vddd vss n39 p pb q39 tdc_latch
xbit40 vddd vss n40 p pb q40 tdc_latch_inv
xbit41 vddd vss n41 p pb q41 tdc_latch
xbit42 vddd vss n42 p pb q42 tdc_latch_inv
xbit43 vddd vss n43 p pb q43 tdc_latch
xbit44 vddd vss n44 p pb q44 tdc_latch_inv
xbit45 vddd vss n45 p pb q45 tdc_latch
xbit46 vddd vss n46 p pb q46 tdc_latch_inv
xbit47 vddd vss n47 p pb q47 tdc_latch
xbit48 vddd vss n48 p pb q48 tdc_latch_inv
xbit49 vddd vss n49 p pb q49 tdc_latch
xbit50 vddd vss n50 p pb q50 tdc_latch_inv
xbit51 vddd vss n51 p pb q51 tdc_latch
xbit52 vddd vss n52 p pb q52 tdc_latch_inv
xbit53 vddd vss n53 p pb q53 tdc_latch
xbit54 vddd vss n54 p pb q54 tdc_latch_inv
xbit55 vddd vss n55 p pb q55 tdc_latch
xbit56 vddd vss n56 p pb q56 tdc_latch_inv
xbit57 vddd vss n57 p pb q57 tdc_latch
xbit58 vddd vss n58 p pb q58 tdc_latch_inv
xbit59 vddd vss n59 p pb q59 tdc_latch
xbit60 vddd vss n60 p pb q60 tdc_latch_inv
xbit61 vddd vss n61 p pb q61 tdc_latch
xbit62 vddd vss n62 p pb q62 tdc_latch_inv
xbit63 vddd vss n63 p pb q63 tdc_latch
xbit64 vddd vss n64 p pb q64 tdc_latch_inv
xbit65 vddd vss n65 p pb q65 tdc_latch
xbit66 vddd vss n66 p pb q66 tdc_latch_inv
xbit67 vddd vss n67 p pb q67 tdc_latch
xbit68 vddd vss n68 p pb q68 tdc_latch_inv
xbit69 vddd vss n69 p pb q69 tdc_latch
xbit70 vddd vss n70 p pb q70 tdc_latch_inv
xbit71 vddd vss n71 p pb q71 tdc_latch
xbit72 vddd vss n72 p pb q72 tdc_latch_inv
xbit73 vddd vss n73 p pb q73 tdc_latch
xbit74 vddd vss n74 p pb q74 tdc_latch_inv
xbit75 vddd vss n75 p pb q75 tdc_latch
xbit76 vddd vss n76 p pb q76 tdc_latch_inv
xbit77 vddd vss n77 p pb q77 tdc_latch
xbit78 vddd vss n78 p pb q78 tdc_latch_inv
xbit79 vddd vss n79 p pb q79 tdc_latch
* last tap, next-stage load estimate
clast n79 vss 1.5f
.else
* first 6 taps only, for the phase testbench: the other flops' clock pins as their charge at tt
* (0.85 and 1.6 fF each), the next stage on n6, and the unused outputs held low
cpins p vss 63f
cpinsb pb vss 118f
cnext n6 vss 2f
rq6 q6 vss 1meg
rq7 q7 vss 1meg
rq8 q8 vss 1meg
rq9 q9 vss 1meg
rq10 q10 vss 1meg
rq11 q11 vss 1meg
rq12 q12 vss 1meg
rq13 q13 vss 1meg
rq14 q14 vss 1meg
rq15 q15 vss 1meg
rq16 q16 vss 1meg
rq17 q17 vss 1meg
rq18 q18 vss 1meg
rq19 q19 vss 1meg
rq20 q20 vss 1meg
rq21 q21 vss 1meg
rq22 q22 vss 1meg
rq23 q23 vss 1meg
rq24 q24 vss 1meg
rq25 q25 vss 1meg
rq26 q26 vss 1meg
rq27 q27 vss 1meg
rq28 q28 vss 1meg
rq29 q29 vss 1meg
rq30 q30 vss 1meg
rq31 q31 vss 1meg
rq32 q32 vss 1meg
rq33 q33 vss 1meg
rq34 q34 vss 1meg
rq35 q35 vss 1meg
rq36 q36 vss 1meg
rq37 q37 vss 1meg
rq38 q38 vss 1meg
rq39 q39 vss 1meg
rq40 q40 vss 1meg
rq41 q41 vss 1meg
rq42 q42 vss 1meg
rq43 q43 vss 1meg
rq44 q44 vss 1meg
rq45 q45 vss 1meg
rq46 q46 vss 1meg
rq47 q47 vss 1meg
rq48 q48 vss 1meg
rq49 q49 vss 1meg
rq50 q50 vss 1meg
rq51 q51 vss 1meg
rq52 q52 vss 1meg
rq53 q53 vss 1meg
rq54 q54 vss 1meg
rq55 q55 vss 1meg
rq56 q56 vss 1meg
rq57 q57 vss 1meg
rq58 q58 vss 1meg
rq59 q59 vss 1meg
rq60 q60 vss 1meg
rq61 q61 vss 1meg
rq62 q62 vss 1meg
rq63 q63 vss 1meg
rq64 q64 vss 1meg
rq65 q65 vss 1meg
rq66 q66 vss 1meg
rq67 q67 vss 1meg
rq68 q68 vss 1meg
rq69 q69 vss 1meg
rq70 q70 vss 1meg
rq71 q71 vss 1meg
rq72 q72 vss 1meg
rq73 q73 vss 1meg
rq74 q74 vss 1meg
rq75 q75 vss 1meg
rq76 q76 vss 1meg
rq77 q77 vss 1meg
rq78 q78 vss 1meg
rq79 q79 vss 1meg
.endif
.ends

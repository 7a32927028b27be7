tdc chain span, stage delay, sampled word and power over one reference period

* a tiny shunt on every node lets the operating point settle the latches and the dynamic nodes
.option rshunt=1e12

.param freq=900e6
.param tedge=60p

* vddd through the package, with on-die decoupling
vsup sup 0 {vdd}
rpkg sup pkg 0.5
lpkg pkg vddd 1n
xdec vddd dec cap_cmim w=180u l=180u
xdamp dec 0 0 rppd w=40u l=0.5u

* ckv and fref through kit inverters; fref rises between two ckv edges so no edge is cut at the gate
vdrv vdrv 0 {vdd}
vck cks 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/freq-tedge} {1/freq})
rck cks cki 100
xpck ckv cki vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=4
xnck ckv cki 0 0 sg13_lv_nmos w=1u l=0.13u ng=4
vfr frs 0 pulse({vdd} 0 0.3n {tedge} {tedge} 10n 20n)
rfr frs fri 100
xpfr fref fri vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=2
xnfr fref fri 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=2

xdut vddd 0 ckv fref fref_d q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 sel tdc

* next stages: logic inputs on the word, the retimer on fref_d and sel, the vpa and retimer on ckv
cq0 q0 0 3f
cq1 q1 0 3f
cq2 q2 0 3f
cq3 q3 0 3f
cq4 q4 0 3f
cq5 q5 0 3f
cq6 q6 0 3f
cq7 q7 0 3f
cq8 q8 0 3f
cq9 q9 0 3f
cq10 q10 0 3f
cq11 q11 0 3f
cq12 q12 0 3f
cq13 q13 0 3f
cq14 q14 0 3f
cq15 q15 0 3f
cq16 q16 0 3f
cq17 q17 0 3f
cq18 q18 0 3f
cq19 q19 0 3f
cq20 q20 0 3f
cq21 q21 0 3f
cq22 q22 0 3f
cq23 q23 0 3f
cq24 q24 0 3f
cq25 q25 0 3f
cq26 q26 0 3f
cq27 q27 0 3f
cq28 q28 0 3f
cq29 q29 0 3f
cq30 q30 0 3f
cq31 q31 0 3f
cq32 q32 0 3f
cq33 q33 0 3f
cq34 q34 0 3f
cq35 q35 0 3f
cq36 q36 0 3f
cq37 q37 0 3f
cq38 q38 0 3f
cq39 q39 0 3f
cq40 q40 0 3f
cq41 q41 0 3f
cq42 q42 0 3f
cq43 q43 0 3f
cq44 q44 0 3f
cq45 q45 0 3f
cq46 q46 0 3f
cq47 q47 0 3f
cq48 q48 0 3f
cq49 q49 0 3f
cq50 q50 0 3f
cq51 q51 0 3f
cq52 q52 0 3f
cq53 q53 0 3f
cq54 q54 0 3f
cq55 q55 0 3f
cq56 q56 0 3f
cq57 q57 0 3f
cq58 q58 0 3f
cq59 q59 0 3f
cq60 q60 0 3f
cq61 q61 0 3f
cq62 q62 0 3f
cq63 q63 0 3f
cq64 q64 0 3f
cq65 q65 0 3f
cq66 q66 0 3f
cq67 q67 0 3f
cq68 q68 0 3f
cq69 q69 0 3f
cq70 q70 0 3f
cq71 q71 0 3f
cq72 q72 0 3f
cq73 q73 0 3f
cq74 q74 0 3f
cq75 q75 0 3f
cq76 q76 0 3f
cq77 q77 0 3f
cq78 q78 0 3f
cq79 q79 0 3f
csel sel 0 4f
cfd fref_d 0 2f
cckv ckv 0 8f

.control
set num_threads=1
tran 20p 20.5n
let ok = 1
let half = 0.5*v(vdrv)[0]
let last = length(time) - 1

* span from the first two edges that cross the whole chain
let tfr = -1
let ta0 = -1
let tb0 = -1
let ta1 = -1
let tb1 = -1
meas tran tfr when v(fref)=$&half rise=1
meas tran ta0 when v(xdut.n0)=$&half cross=1 td=$&tfr
meas tran tb0 when v(xdut.n0)=$&half cross=2 td=$&tfr
meas tran ta1 when v(xdut.n79)=$&half cross=1 td=$&tfr
meas tran tb1 when v(xdut.n79)=$&half cross=2 td=$&tfr
if tfr < 0 | ta0 < 0 | tb0 < 0 | ta1 < 0 | tb1 < 0
  let ok = 0
end
let span = 0.5*((ta1 - ta0) + (tb1 - tb0))
if span <= 0
  let ok = 0
end

* ckv period at the chain
let tc1 = -1
let tc2 = -1
meas tran tc1 when v(ckv)=$&half rise=2
meas tran tc2 when v(ckv)=$&half rise=12
if tc1 < 0 | tc2 <= tc1
  let ok = 0
end

* supply power over one reference period
let tend = tfr + 20n
let iavg = 1
meas tran iavg avg i(vsup) from=$&tfr to=$&tend
if iavg > 0
  let ok = 0
end

* sampled word, judged for bubbles by model/tdc_bench.py
let level0 = v(q0)[$&last]
let level1 = v(q1)[$&last]
let level2 = v(q2)[$&last]
let level3 = v(q3)[$&last]
let level4 = v(q4)[$&last]
let level5 = v(q5)[$&last]
let level6 = v(q6)[$&last]
let level7 = v(q7)[$&last]
let level8 = v(q8)[$&last]
let level9 = v(q9)[$&last]
let level10 = v(q10)[$&last]
let level11 = v(q11)[$&last]
let level12 = v(q12)[$&last]
let level13 = v(q13)[$&last]
let level14 = v(q14)[$&last]
let level15 = v(q15)[$&last]
let level16 = v(q16)[$&last]
let level17 = v(q17)[$&last]
let level18 = v(q18)[$&last]
let level19 = v(q19)[$&last]
let level20 = v(q20)[$&last]
let level21 = v(q21)[$&last]
let level22 = v(q22)[$&last]
let level23 = v(q23)[$&last]
let level24 = v(q24)[$&last]
let level25 = v(q25)[$&last]
let level26 = v(q26)[$&last]
let level27 = v(q27)[$&last]
let level28 = v(q28)[$&last]
let level29 = v(q29)[$&last]
let level30 = v(q30)[$&last]
let level31 = v(q31)[$&last]
let level32 = v(q32)[$&last]
let level33 = v(q33)[$&last]
let level34 = v(q34)[$&last]
let level35 = v(q35)[$&last]
let level36 = v(q36)[$&last]
let level37 = v(q37)[$&last]
let level38 = v(q38)[$&last]
let level39 = v(q39)[$&last]
let level40 = v(q40)[$&last]
let level41 = v(q41)[$&last]
let level42 = v(q42)[$&last]
let level43 = v(q43)[$&last]
let level44 = v(q44)[$&last]
let level45 = v(q45)[$&last]
let level46 = v(q46)[$&last]
let level47 = v(q47)[$&last]
let level48 = v(q48)[$&last]
let level49 = v(q49)[$&last]
let level50 = v(q50)[$&last]
let level51 = v(q51)[$&last]
let level52 = v(q52)[$&last]
let level53 = v(q53)[$&last]
let level54 = v(q54)[$&last]
let level55 = v(q55)[$&last]
let level56 = v(q56)[$&last]
let level57 = v(q57)[$&last]
let level58 = v(q58)[$&last]
let level59 = v(q59)[$&last]
let level60 = v(q60)[$&last]
let level61 = v(q61)[$&last]
let level62 = v(q62)[$&last]
let level63 = v(q63)[$&last]
let level64 = v(q64)[$&last]
let level65 = v(q65)[$&last]
let level66 = v(q66)[$&last]
let level67 = v(q67)[$&last]
let level68 = v(q68)[$&last]
let level69 = v(q69)[$&last]
let level70 = v(q70)[$&last]
let level71 = v(q71)[$&last]
let level72 = v(q72)[$&last]
let level73 = v(q73)[$&last]
let level74 = v(q74)[$&last]
let level75 = v(q75)[$&last]
let level76 = v(q76)[$&last]
let level77 = v(q77)[$&last]
let level78 = v(q78)[$&last]
let level79 = v(q79)[$&last]

if ok = 1
  let span_ps = span*1e12
  let stage_ps = span_ps/79
  let power_uw = -iavg*v(vdrv)[0]*1e6
  let nt = 80
  let period_ps = (tc2 - tc1)*1e11
  print span_ps stage_ps power_uw nt
  print half period_ps span_ps stage_ps nt > tdc_word.txt
  print level0 level1 level2 level3 level4 level5 level6 level7 level8 level9 level10 level11 level12 level13 level14 level15 level16 level17 level18 level19 level20 level21 level22 level23 level24 level25 level26 level27 level28 level29 level30 level31 level32 level33 level34 level35 level36 level37 level38 level39 level40 level41 level42 level43 level44 level45 level46 level47 level48 level49 level50 level51 level52 level53 level54 level55 level56 level57 level58 level59 level60 level61 level62 level63 level64 level65 level66 level67 level68 level69 level70 level71 level72 level73 level74 level75 level76 level77 level78 level79 >> tdc_word.txt
else
  echo tdc bench: a measurement failed, no figures
end
.endc
.end

phase-domain sweep of the fref phase through the retimer, the vpa and the first tdc taps

* a tiny shunt on every node lets the operating point settle the latches and the dynamic nodes
.option rshunt=1e12
* both kinds of gmin stepping fail here before source stepping finds the point, so go to it at once
.option gminsteps=0

.param freq=900e6
.param tedge=60p
.param trel=2n
.param fhigh=3n
.param sb=8n sl=10n
.param dt1=0 dt2=0 dt3=0 dt4=0 dt5=0 dt6=0 dt7=0 dt8=0 dt9=0 dt10=0

* vddd through the package, with on-die decoupling
vsup sup 0 {vdd}
rpkg sup pkg 0.5
lpkg pkg vddd 1n
xdec vddd dec cap_cmim w=180u l=180u
xdamp dec 0 0 rppd w=40u l=0.5u

* ckv, fref and reset through kit inverters
vdrv vdrv 0 {vdd}
vck cks 0 pulse({vdd} 0 0 {tedge} {tedge} {0.5/freq-tedge} {1/freq})
rck cks cki 100
xpck ckv cki vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=4
xnck ckv cki 0 0 sg13_lv_nmos w=1u l=0.13u ng=4
vfr frs 0 pwl(0 {vdd}
+ {sb+0*sl+dt1} {vdd} {sb+0*sl+dt1+tedge} 0 {sb+0*sl+dt1+fhigh} 0 {sb+0*sl+dt1+fhigh+tedge} {vdd}
+ {sb+1*sl+dt2} {vdd} {sb+1*sl+dt2+tedge} 0 {sb+1*sl+dt2+fhigh} 0 {sb+1*sl+dt2+fhigh+tedge} {vdd}
+ {sb+2*sl+dt3} {vdd} {sb+2*sl+dt3+tedge} 0 {sb+2*sl+dt3+fhigh} 0 {sb+2*sl+dt3+fhigh+tedge} {vdd}
+ {sb+3*sl+dt4} {vdd} {sb+3*sl+dt4+tedge} 0 {sb+3*sl+dt4+fhigh} 0 {sb+3*sl+dt4+fhigh+tedge} {vdd}
+ {sb+4*sl+dt5} {vdd} {sb+4*sl+dt5+tedge} 0 {sb+4*sl+dt5+fhigh} 0 {sb+4*sl+dt5+fhigh+tedge} {vdd}
+ {sb+5*sl+dt6} {vdd} {sb+5*sl+dt6+tedge} 0 {sb+5*sl+dt6+fhigh} 0 {sb+5*sl+dt6+fhigh+tedge} {vdd}
+ {sb+6*sl+dt7} {vdd} {sb+6*sl+dt7+tedge} 0 {sb+6*sl+dt7+fhigh} 0 {sb+6*sl+dt7+fhigh+tedge} {vdd}
+ {sb+7*sl+dt8} {vdd} {sb+7*sl+dt8+tedge} 0 {sb+7*sl+dt8+fhigh} 0 {sb+7*sl+dt8+fhigh+tedge} {vdd}
+ {sb+8*sl+dt9} {vdd} {sb+8*sl+dt9+tedge} 0 {sb+8*sl+dt9+fhigh} 0 {sb+8*sl+dt9+fhigh+tedge} {vdd}
+ {sb+9*sl+dt10} {vdd} {sb+9*sl+dt10+tedge} 0 {sb+9*sl+dt10+fhigh} 0 {sb+9*sl+dt10+fhigh+tedge} {vdd})
rfr frs fri 100
xpfr fref fri vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=2
xnfr fref fri 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=2
vrs rss 0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
rrs rss rsi 100
xprs rst_n rsi vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u ng=2
xnrs rst_n rsi 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=2

* tdc with its first six taps, the rest of the bank as load
xtdc vddd 0 ckv fref fref_d q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 sel tdc short=1

* retimer and vpa
xret vddd 0 fref_d ckv sel ckr retimer
xvpa vddd 0 ckv ckr fref_d rst_n vq0 vq1 vq2 vq3 vq4 vq5 vq6 vq7 vpa

* logic inputs
cq0 q0 0 3f
cq1 q1 0 3f
cq2 q2 0 3f
cq3 q3 0 3f
cq4 q4 0 3f
cq5 q5 0 3f
csel sel 0 3f
cvq0 vq0 0 3f
cvq1 vq1 0 3f
cvq2 vq2 0 3f
cvq3 vq3 0 3f
cvq4 vq4 0 3f
cvq5 vq5 0 3f
cvq6 vq6 0 3f
cvq7 vq7 0 3f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let ok = 1

* calibration: one fref edge at 900 mhz gives the delays that place the sweep points
let tfc = 4.5e-9
let dtc = tfc - 8e-9
alterparam dt1 = $&dtc
reset
tran 10p 9.5n
let half = 0.5*v(vdrv)[0]
let tfr = -1
let tpc = -1
let tck = -1
let tckf = -1
let tn0 = -1
let tn0r = -1
let tn1 = -1
let tn4 = -1
let tn4r = -1
let tn5 = -1
meas tran tfr when v(fref)=$&half rise=1
let tfr1 = tfr + 0.3e-9
meas tran tpc when v(xtdc.p)=$&half fall=1 td=$&tfr1
let tg = tfr + 0.3e-9
meas tran tck when v(ckv)=$&half rise=1 td=$&tg
meas tran tckf when v(ckv)=$&half fall=1 td=$&tg
meas tran tn0 when v(xtdc.n0)=$&half fall=1 td=$&tck
meas tran tn1 when v(xtdc.n1)=$&half rise=1 td=$&tck
meas tran tn4 when v(xtdc.n4)=$&half fall=1 td=$&tck
meas tran tn5 when v(xtdc.n5)=$&half rise=1 td=$&tck
meas tran tn0r when v(xtdc.n0)=$&half rise=1 td=$&tckf
meas tran tn4r when v(xtdc.n4)=$&half rise=1 td=$&tckf
if tfr < 0 | tpc < 0 | tck < 0 | tckf < 0 | tn0 < 0 | tn1 < 0 | tn4 < 0 | tn5 < 0 | tn0r < 0 | tn4r < 0
  let ok = 0
end
let period = 1/900e6
let dfdrv = tfr - tfc - 30e-12
let dclose = tpc - tfr
let din = tn0 - tck
let dinf = tn0r - tckf
let tau = (tn5 - tn1)/4
let dck = tck - floor(tck/period)*period
let high900 = tckf - tck - floor((tckf - tck)/period)*period
if tau <= 0 | dclose <= 0 | din <= 0 | dinf <= 0 | tn4 <= tn0 | tn4r <= tn0r
  let ok = 0
end

* the chain slows while the sampling pulse switches, so the tap 0 to tap 4 delays are measured again
* on an edge that reaches tap 4 near the close, one run for each edge direction
let d04 = vector(2)
let d04[0] = tn4 - tn0
let d04[1] = tn4r - tn0r
let pass = 0
let fhighc = dclose + 0.7e-9
alterparam fhigh = $&fhighc
set calplot = $curplot
set halfv = $&half
foreach kind fall rise
  setplot $calplot
  let theta = d04[$&pass] + pass*(high900 + dinf - din)
  let rise = ceil((tfc + dclose - theta - din - 2*tau - dck)/period)*period + dck
  let pclose = rise + theta + din + 2*tau
  let dtc = pclose - dclose - dfdrv - 30e-12 - 8e-9
  alterparam dt1 = $&dtc
  let tend = pclose + 0.1e-9
  set tendv = $&tend
  let tedge0 = pclose - theta - 2*tau + pass*(high900 + dinf - din)
  set tedge0v = $&tedge0
  reset
  tran 10p $&tend
  let tlate0 = -1
  let tlate4 = -1
  meas tran tlate0 when v(xtdc.n0)=$halfv $kind=LAST
  meas tran tlate4 when v(xtdc.n4)=$halfv $kind=LAST
  let late = (tlate4 - tlate0)*(abs(tlate0 - $tedge0v) lt 20e-12)*(tlate4 lt $tendv)
  set latev = $&late
  setplot $calplot
  if $latev <= 0
    let ok = 0
  end
  let d04[$&pass] = $latev
  let pass = pass + 1
end

* tap 0's latch samples earlier than the close less two stage delays at ss 1.14 v -40 c and later at
* ff 1.14 v 125 c, by more than 12 ps, so the rising-edge points are centred on the delay at which q0
* changes in runs of one pulse, found by halving a 120 ps span five times
setplot $calplot
let lo0 = -60e-12
let hi0 = 60e-12
repeat 5
  setplot $calplot
  let theta = 0.5*(lo0 + hi0)
  let rise = ceil((tfc + dclose - theta - din - 2*tau - dck)/period)*period + dck
  let pclose = rise + theta + din + 2*tau
  let dtc = pclose - dclose - dfdrv - 30e-12 - 8e-9
  alterparam dt1 = $&dtc
  let tend = pclose + 0.35e-9
  let tread = pclose + 0.3e-9
  set treadv = $&tread
  reset
  tran 10p $&tend
  let q0v = -1
  meas tran q0v find v(q0) at=$treadv
  set q0s = $&q0v
  setplot $calplot
  if $q0s < -0.5
    let ok = 0
  end
  if $q0s > $halfv
    let hi0 = theta
  else
    let lo0 = theta
  end
end
let shift0 = 0.5*(lo0 + hi0)

* sweep points as delays from the ckv rise to the sampling instant, where ckv's edges cross tap 0 and
* tap 4: both sides of the rising edge, which wraps the count, of the falling edge, and of the two
* points where tap 4 changes the retimer's edge kind; in an ss run placed from the early-edge delays tap 4
* switched more than 10 ps after them, and at ff the falling edge reached tap 0 more than 8 ps early, so
* those points sit 20 ps out; the rising-edge points sit 4 and 16 ps either side of the delay found above
let slots = 10
let offs = 0*vector(10)
let edge = 0*vector(10)
let offs[0] = -16
let offs[1] = -4
let offs[2] = 4
let offs[3] = 16
let edge[4] = 1
let offs[4] = -20
let edge[5] = 1
let offs[5] = 20
let edge[6] = 2
let offs[6] = -20
let edge[7] = 2
let offs[7] = 20
let edge[8] = 3
let offs[8] = -20
let edge[9] = 3
let offs[9] = 20
* edge numbers the crossing: 0 and 1 are ckv's rising and falling edges at tap 0, 2 and 3 the same at tap 4
let edge0 = edge[0]
let edge1 = edge[1]
let edge2 = edge[2]
let edge3 = edge[3]
let edge4 = edge[4]
let edge5 = edge[5]
let edge6 = edge[6]
let edge7 = edge[7]
let edge8 = edge[8]
let edge9 = edge[9]
let taps = 6
let seltap = 4
let nt = 80

* pulses follow each other as closely as the circuit allows: fref stays high until the bank has
* sampled and ckr has come, since the gate also closes when fref falls, and low until the delay line
* has settled; each pulse then waits for the ckv rise that puts its sampling instant on its point
let slotbase = 4.5e-9
let lowest = dclose + 0.5e-9

if ok = 1
  foreach f 450e6 900e6
    setplot $calplot
    let period = 1/$f
    let highck = high900 + 0.5*period - 0.5/900e6
    let anchor = vector(4)
    let anchor[0] = shift0
    let anchor[1] = highck + dinf - din
    let anchor[2] = d04[0]
    let anchor[3] = highck + dinf + d04[1] - din
    let high = period + 0.5e-9
    if high < dclose + 0.7e-9
      let high = dclose + 0.7e-9
    end
    let slotlen = high + lowest + 0.5*period
    alterparam freq = $f
    alterparam fhigh = $&high
    alterparam sb = $&slotbase
    alterparam sl = $&slotlen
    let earliest = slotbase
    let pclose = 0
    let kk = 0
    foreach k 1 2 3 4 5 6 7 8 9 10
      let which = edge[$&kk]
      let theta = anchor[$&which] + offs[$&kk]*1e-12
      let rise = ceil((earliest + dclose - theta - din - 2*tau - dck)/period)*period + dck
      let pclose = rise + theta + din + 2*tau
      * fref edges go in as offsets from a nominal slot, because a substituted number keeps six digits
      let dtk = pclose - dclose - dfdrv - 30e-12 - slotbase - slotlen*kk
      alterparam dt$k = $&dtk
      let earliest = pclose - dclose + high + lowest
      let kk = kk + 1
    end
    let tstop = pclose + period + 2e-9
    let rel = (ceil(2e-9/period) + 0.75)*period
    alterparam trel = $&rel
    * between edges the step sits at this cap, so it scales with the period and keeps 55 steps a cycle
    let tstep = period/55
    reset
    tran $&tstep $&tstop
    set tranplot = $curplot
    setplot $calplot
    print tau din dclose slotbase slotlen slots taps seltap nt half > phase_params_{$f}.txt
    print edge0 edge1 edge2 edge3 edge4 edge5 edge6 edge7 edge8 edge9 >> phase_params_{$f}.txt
    print shift0 >> phase_params_{$f}.txt
    setplot $tranplot
    wrdata phase_{$f}.txt v(ckv) v(fref) v(fref_d) v(xtdc.n0) v(xtdc.n1) v(xtdc.n5) v(xtdc.p) v(sel) v(ckr) v(rst_n) v(xret.ckd) v(xret.ckb) v(xret.db) v(xvpa.p) v(xvpa.b0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(vq0) v(vq1) v(vq2) v(vq3) v(vq4) v(vq5) v(vq6) v(vq7)
  end
end
.endc
.end

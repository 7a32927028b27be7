phase-domain sweep of the fref phase through the retimer, the vpa and the first tdc taps

.param freq=900e6
.param tedge=60p
.param trel=2n
.param fhigh=3n
.param tf1=4n tf2=14n tf3=24n tf4=34n tf5=44n tf6=54n tf7=64n tf8=74n tf9=84n tf10=94n tf11=104n tf12=114n tf13=124n tf14=134n tf15=144n tf16=154n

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
+ {tf1} {vdd} {tf1+tedge} 0 {tf1+fhigh} 0 {tf1+fhigh+tedge} {vdd}
+ {tf2} {vdd} {tf2+tedge} 0 {tf2+fhigh} 0 {tf2+fhigh+tedge} {vdd}
+ {tf3} {vdd} {tf3+tedge} 0 {tf3+fhigh} 0 {tf3+fhigh+tedge} {vdd}
+ {tf4} {vdd} {tf4+tedge} 0 {tf4+fhigh} 0 {tf4+fhigh+tedge} {vdd}
+ {tf5} {vdd} {tf5+tedge} 0 {tf5+fhigh} 0 {tf5+fhigh+tedge} {vdd}
+ {tf6} {vdd} {tf6+tedge} 0 {tf6+fhigh} 0 {tf6+fhigh+tedge} {vdd}
+ {tf7} {vdd} {tf7+tedge} 0 {tf7+fhigh} 0 {tf7+fhigh+tedge} {vdd}
+ {tf8} {vdd} {tf8+tedge} 0 {tf8+fhigh} 0 {tf8+fhigh+tedge} {vdd}
+ {tf9} {vdd} {tf9+tedge} 0 {tf9+fhigh} 0 {tf9+fhigh+tedge} {vdd}
+ {tf10} {vdd} {tf10+tedge} 0 {tf10+fhigh} 0 {tf10+fhigh+tedge} {vdd}
+ {tf11} {vdd} {tf11+tedge} 0 {tf11+fhigh} 0 {tf11+fhigh+tedge} {vdd}
+ {tf12} {vdd} {tf12+tedge} 0 {tf12+fhigh} 0 {tf12+fhigh+tedge} {vdd}
+ {tf13} {vdd} {tf13+tedge} 0 {tf13+fhigh} 0 {tf13+fhigh+tedge} {vdd}
+ {tf14} {vdd} {tf14+tedge} 0 {tf14+fhigh} 0 {tf14+fhigh+tedge} {vdd}
+ {tf15} {vdd} {tf15+tedge} 0 {tf15+fhigh} 0 {tf15+fhigh+tedge} {vdd}
+ {tf16} {vdd} {tf16+tedge} 0 {tf16+fhigh} 0 {tf16+fhigh+tedge} {vdd})
rfr frs fri 100
xpfr fref fri vdrv vdrv sg13_lv_pmos w=1u l=0.13u ng=2
xnfr fref fri 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=2
vrs rss 0 pwl(0 {vdd} {trel} {vdd} {trel+tedge} 0)
rrs rss rsi 100
xprs rst_n rsi vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u ng=2
xnrs rst_n rsi 0 0 sg13_lv_nmos w=0.3u l=0.13u ng=2

* tdc front and first taps; tap 4 picks the retimer edge
xfront vddd 0 ckv fref fref_d n0 p pb tdc_front
xinv1 vddd 0 n0 n1 tdc_inv
xinv2 vddd 0 n1 n2 tdc_inv
xinv3 vddd 0 n2 n3 tdc_inv
xinv4 vddd 0 n3 n4 tdc_inv
xinv5 vddd 0 n4 n5 tdc_inv
xinv6 vddd 0 n5 n6 tdc_inv
xbit0 vddd 0 n0 p pb q0 tdc_latch_inv
xbit1 vddd 0 n1 p pb q1 tdc_latch
xbit2 vddd 0 n2 p pb q2 tdc_latch_inv
xbit3 vddd 0 n3 p pb q3 tdc_latch
xbit4 vddd 0 n4 p pb q4 sel tdc_latch_sel
xbit5 vddd 0 n5 p pb q5 tdc_latch
cn6 n6 0 2f

* clock pins of the 74 flops left out, 0.85 and 1.6 fF each from their charge at tt
cpins p 0 63f
cpinsb pb 0 118f

* retimer and vpa
xret vddd 0 fref_d ckv sel ckr retimer
xvpa vddd 0 ckv ckr rst_n vq0 vq1 vq2 vq3 vq4 vq5 vq6 vq7 vpa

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
let tfc = 6e-9
alterparam tf1 = $&tfc
reset
tran 10p 16n
let half = 0.5*v(vdrv)[0]
let tfr = -1
let tpc = -1
let tck = -1
let tn0 = -1
let tn1 = -1
let tn5 = -1
meas tran tfr when v(fref)=$&half rise=1
let tfr1 = tfr + 0.3e-9
meas tran tpc when v(p)=$&half fall=1 td=$&tfr1
let tg = tfr + 0.5e-9
meas tran tck when v(ckv)=$&half rise=1 td=$&tg
meas tran tn0 when v(n0)=$&half fall=1 td=$&tck
meas tran tn1 when v(n1)=$&half rise=1 td=$&tck
meas tran tn5 when v(n5)=$&half rise=1 td=$&tck
if tfr < 0 | tpc < 0 | tck < 0 | tn0 < 0 | tn1 < 0 | tn5 < 0
  let ok = 0
end
let period = 1/900e6
let dfdrv = tfr - tfc - 30e-12
let dclose = tpc - tfr
let din = tn0 - tck
let tau = (tn5 - tn1)/4
let dck = tck - floor(tck/period)*period - 30e-12
if tau <= 0 | dclose <= 0 | din <= 0
  let ok = 0
end

* a slot holds one fref pulse, high long enough for the retimer, low long enough for the delay line
let slotbase = 8e-9

* sweep points, ps from the rising edge; near both edges, at the retimer switch and two in between
let offs = vector(16)
let anchor = vector(16)
let useswitch = vector(16)
let offs[0] = -30
let offs[1] = -10
let offs[2] = -3
let offs[3] = 3
let offs[4] = 10
let offs[5] = 30
let offs[6] = -30
let offs[7] = -10
let offs[8] = 10
let offs[9] = 30
let offs[10] = -12
let offs[11] = 12
let offs[12] = -12
let offs[13] = 12
let offs[14] = 0
let offs[15] = 0
let anchor[6] = 0.5
let anchor[7] = 0.5
let anchor[8] = 0.5
let anchor[9] = 0.5
let anchor[12] = 0.5
let anchor[13] = 0.5
let anchor[14] = 0.3
let anchor[15] = 0.8
let useswitch[10] = 1
let useswitch[11] = 1
let useswitch[12] = 1
let useswitch[13] = 1
let slots = 16
let taps = 6
let seltap = 4
let nt = 80
set calplot = $curplot

if ok = 1
  foreach f 450e6 900e6
    setplot $calplot
    let period = 1/$f
    let slotlen = dclose + 2*period + 1e-9
    let high = period + 0.5e-9
    let tstop = slotbase + 16*slotlen + 1e-9
    alterparam freq = $f
    alterparam fhigh = $&high
    let kk = 0
    foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
      let base = slotbase + slotlen*kk
      let theta = anchor[$&kk]*period + offs[$&kk]*1e-12 + useswitch[$&kk]*4*tau
      if theta < 0
        let theta = theta + period
      end
      let rise = ceil((base - theta)/period)*period + dck
      let pclose = rise + theta + din + 2*tau
      let tfk = pclose - dclose - dfdrv - 30e-12
      alterparam tf$k = $&tfk
      let kk = kk + 1
    end
    let rel = (ceil(2e-9/period) + 0.75)*period
    alterparam trel = $&rel
    reset
    tran 20p $&tstop
    set tranplot = $curplot
    setplot $calplot
    print tau din dclose slotbase slotlen slots taps seltap nt half > phase_params_{$f}.txt
    setplot $tranplot
    wrdata phase_{$f}.txt v(ckv) v(fref) v(fref_d) v(n0) v(n1) v(n5) v(p) v(sel) v(ckr) v(rst_n) v(xret.ckd) v(xret.ckb) v(xret.db) v(xvpa.p) v(xvpa.b0) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(vq0) v(vq1) v(vq2) v(vq3) v(vq4) v(vq5) v(vq6) v(vq7)
  end
end
.endc
.end

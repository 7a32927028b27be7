dco bench: trim, tilt, coarse sweep and bank spans

.param coarse=0 trim=32 tilt=8 fast=0
.param tcs=1 tcs2=1.5 ts1=2 ts2=3 ts3=4 ts4=5
.param ma=32 mb=0 mc=63 fa=64 fd=0 fe=127
.func bit(code, k) {floor(code/pow(2, k)) - 2*floor(code/pow(2, k + 1))}

* supplies through the package, with on-die decoupling
vsup sup 0 {vdd}
lpk sup vpk 1n
rpk vpk vdda 0.5
xdec vdda 0 cap_cmim w=80u l=80u
vring supr 0 {vdd}
lpr supr vpr 1n
rpr vpr vddr 0.5
xdecr vddr 0 cap_cmim w=40u l=40u

* static codes through 1 kohm
ven ens 0 {vdd}
ren ens en 1k
vt0 t0s 0 {vdd*bit(trim, 0)}
rt0 t0s t0 1k
vt1 t1s 0 {vdd*bit(trim, 1)}
rt1 t1s t1 1k
vt2 t2s 0 {vdd*bit(trim, 2)}
rt2 t2s t2 1k
vt3 t3s 0 {vdd*bit(trim, 3)}
rt3 t3s t3 1k
vt4 t4s 0 {vdd*bit(trim, 4)}
rt4 t4s t4 1k
vt5 t5s 0 {vdd*bit(trim, 5)}
rt5 t5s t5 1k
vl0 l0s 0 {vdd*bit(tilt, 0)}
rl0 l0s l0 1k
vl1 l1s 0 {vdd*bit(tilt, 1)}
rl1 l1s l1 1k
vl2 l2s 0 {vdd*bit(tilt, 2)}
rl2 l2s l2 1k
vl3 l3s 0 {vdd*bit(tilt, 3)}
rl3 l3s l3 1k

* coarse code, one step up at tcs and another at tcs2, 80 ps edges
vc0 c0s 0 pwl(0 {vdd*(coarse > 0)} {tcs} {vdd*(coarse > 0)} {tcs + 80p} {vdd*(coarse + 1 > 0)} {tcs2} {vdd*(coarse + 1 > 0)} {tcs2 + 80p} {vdd*(coarse + 2 > 0)})
rc0 c0s c0 1k
vc1 c1s 0 pwl(0 {vdd*(coarse > 1)} {tcs} {vdd*(coarse > 1)} {tcs + 80p} {vdd*(coarse + 1 > 1)} {tcs2} {vdd*(coarse + 1 > 1)} {tcs2 + 80p} {vdd*(coarse + 2 > 1)})
rc1 c1s c1 1k
vc2 c2s 0 pwl(0 {vdd*(coarse > 2)} {tcs} {vdd*(coarse > 2)} {tcs + 80p} {vdd*(coarse + 1 > 2)} {tcs2} {vdd*(coarse + 1 > 2)} {tcs2 + 80p} {vdd*(coarse + 2 > 2)})
rc2 c2s c2 1k
vc3 c3s 0 pwl(0 {vdd*(coarse > 3)} {tcs} {vdd*(coarse > 3)} {tcs + 80p} {vdd*(coarse + 1 > 3)} {tcs2} {vdd*(coarse + 1 > 3)} {tcs2 + 80p} {vdd*(coarse + 2 > 3)})
rc3 c3s c3 1k
vc4 c4s 0 pwl(0 {vdd*(coarse > 4)} {tcs} {vdd*(coarse > 4)} {tcs + 80p} {vdd*(coarse + 1 > 4)} {tcs2} {vdd*(coarse + 1 > 4)} {tcs2 + 80p} {vdd*(coarse + 2 > 4)})
rc4 c4s c4 1k
vc5 c5s 0 pwl(0 {vdd*(coarse > 5)} {tcs} {vdd*(coarse > 5)} {tcs + 80p} {vdd*(coarse + 1 > 5)} {tcs2} {vdd*(coarse + 1 > 5)} {tcs2 + 80p} {vdd*(coarse + 2 > 5)})
rc5 c5s c5 1k
vc6 c6s 0 pwl(0 {vdd*(coarse > 6)} {tcs} {vdd*(coarse > 6)} {tcs + 80p} {vdd*(coarse + 1 > 6)} {tcs2} {vdd*(coarse + 1 > 6)} {tcs2 + 80p} {vdd*(coarse + 2 > 6)})
rc6 c6s c6 1k
vc7 c7s 0 pwl(0 {vdd*(coarse > 7)} {tcs} {vdd*(coarse > 7)} {tcs + 80p} {vdd*(coarse + 1 > 7)} {tcs2} {vdd*(coarse + 1 > 7)} {tcs2 + 80p} {vdd*(coarse + 2 > 7)})
rc7 c7s c7 1k
vc8 c8s 0 pwl(0 {vdd*(coarse > 8)} {tcs} {vdd*(coarse > 8)} {tcs + 80p} {vdd*(coarse + 1 > 8)} {tcs2} {vdd*(coarse + 1 > 8)} {tcs2 + 80p} {vdd*(coarse + 2 > 8)})
rc8 c8s c8 1k
vc9 c9s 0 pwl(0 {vdd*(coarse > 9)} {tcs} {vdd*(coarse > 9)} {tcs + 80p} {vdd*(coarse + 1 > 9)} {tcs2} {vdd*(coarse + 1 > 9)} {tcs2 + 80p} {vdd*(coarse + 2 > 9)})
rc9 c9s c9 1k
vc10 c10s 0 pwl(0 {vdd*(coarse > 10)} {tcs} {vdd*(coarse > 10)} {tcs + 80p} {vdd*(coarse + 1 > 10)} {tcs2} {vdd*(coarse + 1 > 10)} {tcs2 + 80p} {vdd*(coarse + 2 > 10)})
rc10 c10s c10 1k
vc11 c11s 0 pwl(0 {vdd*(coarse > 11)} {tcs} {vdd*(coarse > 11)} {tcs + 80p} {vdd*(coarse + 1 > 11)} {tcs2} {vdd*(coarse + 1 > 11)} {tcs2 + 80p} {vdd*(coarse + 2 > 11)})
rc11 c11s c11 1k
vc12 c12s 0 pwl(0 {vdd*(coarse > 12)} {tcs} {vdd*(coarse > 12)} {tcs + 80p} {vdd*(coarse + 1 > 12)} {tcs2} {vdd*(coarse + 1 > 12)} {tcs2 + 80p} {vdd*(coarse + 2 > 12)})
rc12 c12s c12 1k
vc13 c13s 0 pwl(0 {vdd*(coarse > 13)} {tcs} {vdd*(coarse > 13)} {tcs + 80p} {vdd*(coarse + 1 > 13)} {tcs2} {vdd*(coarse + 1 > 13)} {tcs2 + 80p} {vdd*(coarse + 2 > 13)})
rc13 c13s c13 1k
vc14 c14s 0 pwl(0 {vdd*(coarse > 14)} {tcs} {vdd*(coarse > 14)} {tcs + 80p} {vdd*(coarse + 1 > 14)} {tcs2} {vdd*(coarse + 1 > 14)} {tcs2 + 80p} {vdd*(coarse + 2 > 14)})
rc14 c14s c14 1k
vc15 c15s 0 pwl(0 {vdd*(coarse > 15)} {tcs} {vdd*(coarse > 15)} {tcs + 80p} {vdd*(coarse + 1 > 15)} {tcs2} {vdd*(coarse + 1 > 15)} {tcs2 + 80p} {vdd*(coarse + 2 > 15)})
rc15 c15s c15 1k

* medium and fine codes by segment: mid, medium 0, medium 63, fine 0, fine 127
vm0 m0s 0 pwl(0 {vdd*bit(ma, 0)} {ts1} {vdd*bit(ma, 0)} {ts1 + 80p} {vdd*bit(mb, 0)} {ts2} {vdd*bit(mb, 0)} {ts2 + 80p} {vdd*bit(mc, 0)} {ts3} {vdd*bit(mc, 0)} {ts3 + 80p} {vdd*bit(ma, 0)} {ts4} {vdd*bit(ma, 0)} {ts4 + 80p} {vdd*bit(ma, 0)})
rm0 m0s m0 1k
vm1 m1s 0 pwl(0 {vdd*bit(ma, 1)} {ts1} {vdd*bit(ma, 1)} {ts1 + 80p} {vdd*bit(mb, 1)} {ts2} {vdd*bit(mb, 1)} {ts2 + 80p} {vdd*bit(mc, 1)} {ts3} {vdd*bit(mc, 1)} {ts3 + 80p} {vdd*bit(ma, 1)} {ts4} {vdd*bit(ma, 1)} {ts4 + 80p} {vdd*bit(ma, 1)})
rm1 m1s m1 1k
vm2 m2s 0 pwl(0 {vdd*bit(ma, 2)} {ts1} {vdd*bit(ma, 2)} {ts1 + 80p} {vdd*bit(mb, 2)} {ts2} {vdd*bit(mb, 2)} {ts2 + 80p} {vdd*bit(mc, 2)} {ts3} {vdd*bit(mc, 2)} {ts3 + 80p} {vdd*bit(ma, 2)} {ts4} {vdd*bit(ma, 2)} {ts4 + 80p} {vdd*bit(ma, 2)})
rm2 m2s m2 1k
vm3 m3s 0 pwl(0 {vdd*bit(ma, 3)} {ts1} {vdd*bit(ma, 3)} {ts1 + 80p} {vdd*bit(mb, 3)} {ts2} {vdd*bit(mb, 3)} {ts2 + 80p} {vdd*bit(mc, 3)} {ts3} {vdd*bit(mc, 3)} {ts3 + 80p} {vdd*bit(ma, 3)} {ts4} {vdd*bit(ma, 3)} {ts4 + 80p} {vdd*bit(ma, 3)})
rm3 m3s m3 1k
vm4 m4s 0 pwl(0 {vdd*bit(ma, 4)} {ts1} {vdd*bit(ma, 4)} {ts1 + 80p} {vdd*bit(mb, 4)} {ts2} {vdd*bit(mb, 4)} {ts2 + 80p} {vdd*bit(mc, 4)} {ts3} {vdd*bit(mc, 4)} {ts3 + 80p} {vdd*bit(ma, 4)} {ts4} {vdd*bit(ma, 4)} {ts4 + 80p} {vdd*bit(ma, 4)})
rm4 m4s m4 1k
vm5 m5s 0 pwl(0 {vdd*bit(ma, 5)} {ts1} {vdd*bit(ma, 5)} {ts1 + 80p} {vdd*bit(mb, 5)} {ts2} {vdd*bit(mb, 5)} {ts2 + 80p} {vdd*bit(mc, 5)} {ts3} {vdd*bit(mc, 5)} {ts3 + 80p} {vdd*bit(ma, 5)} {ts4} {vdd*bit(ma, 5)} {ts4 + 80p} {vdd*bit(ma, 5)})
rm5 m5s m5 1k
vf0 f0s 0 pwl(0 {vdd*bit(fa, 0)} {ts1} {vdd*bit(fa, 0)} {ts1 + 80p} {vdd*bit(fa, 0)} {ts2} {vdd*bit(fa, 0)} {ts2 + 80p} {vdd*bit(fa, 0)} {ts3} {vdd*bit(fa, 0)} {ts3 + 80p} {vdd*bit(fd, 0)} {ts4} {vdd*bit(fd, 0)} {ts4 + 80p} {vdd*bit(fe, 0)})
rf0 f0s f0 1k
vf1 f1s 0 pwl(0 {vdd*bit(fa, 1)} {ts1} {vdd*bit(fa, 1)} {ts1 + 80p} {vdd*bit(fa, 1)} {ts2} {vdd*bit(fa, 1)} {ts2 + 80p} {vdd*bit(fa, 1)} {ts3} {vdd*bit(fa, 1)} {ts3 + 80p} {vdd*bit(fd, 1)} {ts4} {vdd*bit(fd, 1)} {ts4 + 80p} {vdd*bit(fe, 1)})
rf1 f1s f1 1k
vf2 f2s 0 pwl(0 {vdd*bit(fa, 2)} {ts1} {vdd*bit(fa, 2)} {ts1 + 80p} {vdd*bit(fa, 2)} {ts2} {vdd*bit(fa, 2)} {ts2 + 80p} {vdd*bit(fa, 2)} {ts3} {vdd*bit(fa, 2)} {ts3 + 80p} {vdd*bit(fd, 2)} {ts4} {vdd*bit(fd, 2)} {ts4 + 80p} {vdd*bit(fe, 2)})
rf2 f2s f2 1k
vf3 f3s 0 pwl(0 {vdd*bit(fa, 3)} {ts1} {vdd*bit(fa, 3)} {ts1 + 80p} {vdd*bit(fa, 3)} {ts2} {vdd*bit(fa, 3)} {ts2 + 80p} {vdd*bit(fa, 3)} {ts3} {vdd*bit(fa, 3)} {ts3 + 80p} {vdd*bit(fd, 3)} {ts4} {vdd*bit(fd, 3)} {ts4 + 80p} {vdd*bit(fe, 3)})
rf3 f3s f3 1k
vf4 f4s 0 pwl(0 {vdd*bit(fa, 4)} {ts1} {vdd*bit(fa, 4)} {ts1 + 80p} {vdd*bit(fa, 4)} {ts2} {vdd*bit(fa, 4)} {ts2 + 80p} {vdd*bit(fa, 4)} {ts3} {vdd*bit(fa, 4)} {ts3 + 80p} {vdd*bit(fd, 4)} {ts4} {vdd*bit(fd, 4)} {ts4 + 80p} {vdd*bit(fe, 4)})
rf4 f4s f4 1k
vf5 f5s 0 pwl(0 {vdd*bit(fa, 5)} {ts1} {vdd*bit(fa, 5)} {ts1 + 80p} {vdd*bit(fa, 5)} {ts2} {vdd*bit(fa, 5)} {ts2 + 80p} {vdd*bit(fa, 5)} {ts3} {vdd*bit(fa, 5)} {ts3 + 80p} {vdd*bit(fd, 5)} {ts4} {vdd*bit(fd, 5)} {ts4 + 80p} {vdd*bit(fe, 5)})
rf5 f5s f5 1k
vf6 f6s 0 pwl(0 {vdd*bit(fa, 6)} {ts1} {vdd*bit(fa, 6)} {ts1 + 80p} {vdd*bit(fa, 6)} {ts2} {vdd*bit(fa, 6)} {ts2 + 80p} {vdd*bit(fa, 6)} {ts3} {vdd*bit(fa, 6)} {ts3 + 80p} {vdd*bit(fd, 6)} {ts4} {vdd*bit(fd, 6)} {ts4 + 80p} {vdd*bit(fe, 6)})
rf6 f6s f6 1k

* dco
xbias vdda 0 en t0 t1 t2 t3 t4 t5 iref bias
xcoarse vdda 0 iref l0 l1 l2 l3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 ictl dco_coarse_dac
xmedium vdda 0 iref m0 m1 m2 m3 m4 m5 ictl dco_medium_dac
xfine vdda 0 iref f0 f1 f2 f3 f4 f5 f6 ictl dco_fine_dac
xring vddr 0 ictl ckv dco_ring
cckv ckv 0 40f $ retimer, vpa, tdc gate and output buffer inputs with their wires

* probe that pulls ictl to vdda for the unstarved run only
vprobe probes 0 {vdd*(1 - fast)}
rprobe probes probe 1k
xprobe ictl probe vdda vdda sg13_lv_pmos w=200u l=0.13u

.ic v(xring.a1)=0.5

.control
set num_threads=1
setplot const

* Results go into vectors of the const plot by index, and every run plot is destroyed after its measures.
* Frequencies are read on the ring node a3, because the ac-coupled ckv buffer needs about 30 ns to settle
* its duty. ckv is only checked to toggle.
let vdd_v = @vsup[dc]
let c_lo = 3
let c_mid = 6
let c_hi = 10
let target = 50e6
let bad = 0
let f_one = 0
let f_two = 0
let late = 0
let f_mid = vector(17)
let f_m0 = vector(17)
let f_m63 = vector(17)
let f_f0 = vector(17)
let f_f127 = vector(17)
let p_ring = vector(17)

* trim at c_lo, then tilt at c_hi, by successive approximation
* Each run starts one code below c and steps up twice, so c and c + 1 are both measured
* three periods after an equal step.
let trim_code = 0
let tilt_code = 0
let f_ref = 510e6
let trim_ref = 21
let pass = 0
while pass lt 10
  if pass lt 6
    let trial_trim = trim_code + 2^(5 - pass)
    let trial_tilt = 8
    let code = c_lo
    let f_low = 0.75*f_ref*((21 + trial_trim)/(21 + trim_ref))^0.7
  else
    let trial_trim = trim_code
    let trial_tilt = tilt_code + 2^(9 - pass)
    let code = c_hi
    let f_low = 0.8*(f_ref*((21 + trim_code)/(21 + trim_ref))^0.7 + 35e6*(c_hi - c_lo))
  end
  let t_up = 5/(0.85*f_low)
  let t_a = t_up + 1e-9 + 5/f_low
  let t_up2 = t_a + 4.2/f_low
  let t_b = t_up2 + 1e-9 + 5/f_low
  let t_end = t_b + 4.2/f_low
  let t_max = 1/(20*f_low)
  let start = code - 1
  alterparam coarse = $&start
  alterparam trim = $&trial_trim
  alterparam tilt = $&trial_tilt
  alterparam tcs = $&t_up
  alterparam tcs2 = $&t_up2
  reset
  tran 10p $&t_end 0 $&t_max
  meas tran swing_hi max v(xring.a3) from=$&t_a to=$&t_up2
  meas tran swing_lo min v(xring.a3) from=$&t_a to=$&t_up2
  let v_mid = (swing_hi + swing_lo)/2
  meas tran e1 when v(xring.a3)=$&v_mid rise=1 from=$&t_a
  meas tran e2 when v(xring.a3)=$&v_mid rise=4 from=$&t_a
  meas tran e3 when v(xring.a3)=$&v_mid rise=1 from=$&t_b
  meas tran e4 when v(xring.a3)=$&v_mid rise=4 from=$&t_b
  meas tran e5 when v(ckv)=$&vdd_v/2 rise=3 from=$&t_a
  let f_one[0] = 3/(e2 - e1)
  let f_two[0] = 3/(e4 - e3)
  let late[0] = (e2 gt t_up2) + (e4 gt t_end) + (e5 gt t_end)
  destroy all
  let step = f_two - f_one
  if late gt 0 or f_one lt f_low or step le 0
    let bad = bad + 1
    echo "check failed in search pass $&pass"
  end
  if pass lt 6
    let f_ref = f_one
    let trim_ref = trial_trim
    if step le target
      let trim_code = trial_trim
    end
  else
    if step le target
      let tilt_code = trial_tilt
    end
  end
  let pass = pass + 1
end
let f_ref = f_ref*((21 + trim_code)/(21 + trim_ref))^0.7

* sweep at mid-scale
* Each code from 1 up is measured after a step up from the code below, as in the search.
* At codes 0, c_lo, c_mid, c_hi and 16 the run goes on through medium 0, medium 63, fine 0 and fine 127.
alterparam trim = $&trim_code
alterparam tilt = $&tilt_code
alterparam tcs2 = 1.5
let span_code = vector(17)
let span_code[0] = 1
let span_code[c_lo] = 1
let span_code[c_mid] = 1
let span_code[c_hi] = 1
let span_code[16] = 1
let f_low = 0.8*(f_ref - 60e6*c_lo)
let code = 0
while code lt 17
  let f_b = f_low - 140e6
  if f_b lt 0.4*f_low
    let f_b = 0.4*f_low
  end
  let f_d = f_low - 15e6
  if code eq 0
    let t_up = 1
    let t_a = 8/f_low
  else
    let t_up = 5/(0.85*f_low)
    let t_a = t_up + 1e-9 + 5/f_low
  end
  let t_s1 = t_a + 4.2/f_low
  let t_m1 = t_s1 + 1e-9 + 5/f_b
  let t_s2 = t_m1 + 4.2/f_b
  let t_m2 = t_s2 + 1e-9 + 5/f_low
  let t_s3 = t_m2 + 4.2/f_low
  let t_m3 = t_s3 + 1e-9 + 5/f_d
  let t_s4 = t_m3 + 4.2/f_d
  let t_m4 = t_s4 + 1e-9 + 5/f_low
  let t_end = t_m4 + 4.2/f_low
  let t_max = 1/(20*f_low)
  let start = code - (code gt 0)
  alterparam coarse = $&start
  alterparam tcs = $&t_up
  if span_code[code] eq 1
    alterparam ts1 = $&t_s1
    alterparam ts2 = $&t_s2
    alterparam ts3 = $&t_s3
    alterparam ts4 = $&t_s4
  else
    let t_end = t_s1
    alterparam ts1 = 2
    alterparam ts2 = 3
    alterparam ts3 = 4
    alterparam ts4 = 5
  end
  reset
  tran 10p $&t_end 0 $&t_max
  meas tran swing_hi max v(xring.a3) from=$&t_a to=$&t_s1
  meas tran swing_lo min v(xring.a3) from=$&t_a to=$&t_s1
  let v_mid = (swing_hi + swing_lo)/2
  meas tran e1 when v(xring.a3)=$&v_mid rise=1 from=$&t_a
  meas tran e2 when v(xring.a3)=$&v_mid rise=4 from=$&t_a
  meas tran e11 when v(ckv)=$&vdd_v/2 rise=3 from=$&t_a
  meas tran i_ring avg i(vring) from=$&e1 to=$&e2
  let f_mid[code] = 3/(e2 - e1)
  let p_ring[code] = -i_ring*vdd_v
  let late[0] = (e2 gt t_s1) + (e11 gt t_s1)
  if span_code[code] eq 1
    meas tran e3 when v(xring.a3)=$&v_mid rise=1 from=$&t_m1
    meas tran e4 when v(xring.a3)=$&v_mid rise=4 from=$&t_m1
    meas tran e5 when v(xring.a3)=$&v_mid rise=1 from=$&t_m2
    meas tran e6 when v(xring.a3)=$&v_mid rise=4 from=$&t_m2
    meas tran e7 when v(xring.a3)=$&v_mid rise=1 from=$&t_m3
    meas tran e8 when v(xring.a3)=$&v_mid rise=4 from=$&t_m3
    meas tran e9 when v(xring.a3)=$&v_mid rise=1 from=$&t_m4
    meas tran e10 when v(xring.a3)=$&v_mid rise=4 from=$&t_m4
    let f_m0[code] = 3/(e4 - e3)
    let f_m63[code] = 3/(e6 - e5)
    let f_f0[code] = 3/(e8 - e7)
    let f_f127[code] = 3/(e10 - e9)
    let late[0] = late + (e4 gt t_s2) + (e6 gt t_s3) + (e8 gt t_s4) + (e10 gt t_end)
  end
  destroy all
  if late gt 0 or f_mid[code] lt f_low
    let bad = bad + 1
    echo "check failed at code $&code"
  end
  if span_code[code] eq 1
    if f_m0[code] ge f_mid[code] or f_m63[code] le f_mid[code] or f_f0[code] ge f_mid[code] or f_f127[code] le f_mid[code]
      let bad = bad + 1
      echo "bank order check failed at code $&code"
    end
  end
  let f_low = f_mid[code]
  let code = code + 1
end

* unstarved ring
alterparam coarse = 0
alterparam tcs = 1
alterparam fast = 1
reset
tran 1p 4n 0 5p
meas tran swing_hi max v(xring.a3) from=2n to=4n
meas tran swing_lo min v(xring.a3) from=2n to=4n
let v_mid = (swing_hi + swing_lo)/2
meas tran e1 when v(xring.a3)=$&v_mid rise=1 from=2n
meas tran e2 when v(xring.a3)=$&v_mid rise=4 from=2n
meas tran v_probe avg v(ictl) from=2n to=4n
let f_one[0] = 3/(e2 - e1)
let f_two[0] = v_probe
destroy all
let f_unstarved = f_one
let v_unstarved = f_two

* figures
let steps = vector(16)
let step_min = 1e12
let step_max = 0
let n = 1
while n lt 17
  let steps[n - 1] = f_mid[n] - f_mid[n - 1]
  if f_mid[n] gt 450e6 and f_mid[n - 1] lt 900e6
    if steps[n - 1] lt step_min
      let step_min = steps[n - 1]
    end
    if steps[n - 1] gt step_max
      let step_max = steps[n - 1]
    end
  end
  let n = n + 1
end
let medium_span = 1e12
let fine_span = 1e12
let code = 0
while code lt 17
  if code eq 0
    let coarse_step = steps[0]
  else
    if code eq 16
      let coarse_step = steps[15]
    else
      let coarse_step = (steps[code - 1] + steps[code])/2
    end
  end
  if span_code[code] eq 1
    let span_m = (f_m63[code] - f_m0[code])/coarse_step
    let span_f = (f_f127[code] - f_f0[code])/((f_m63[code] - f_m0[code])/63)
    if span_m lt medium_span
      let medium_span = span_m
    end
    if span_f lt fine_span
      let fine_span = span_f
    end
  end
  let code = code + 1
end
let p_900 = 0
let n = 1
while n lt 17
  if f_mid[n - 1] le 900e6 and f_mid[n] gt 900e6
    let p_900 = p_ring[n - 1] + (p_ring[n] - p_ring[n - 1])*(900e6 - f_mid[n - 1])/(f_mid[n] - f_mid[n - 1])
  end
  let n = n + 1
end
if p_900 eq 0
  let bad = bad + 1
  echo "no code pair brackets 900 MHz"
end
if f_unstarved lt 1e9 or step_max eq 0
  let bad = bad + 1
end

if bad gt 0
  echo "Error: dco bench checks failed: $&bad"
else
  let f_min_mhz = f_mid[0]/1e6
  let f_max_mhz = f_mid[16]/1e6
  let step_min_mhz = step_min/1e6
  let step_max_mhz = step_max/1e6
  let step_lo_mhz = steps[c_lo]/1e6
  let step_hi_mhz = steps[c_hi]/1e6
  let medium_step_mhz = (f_m63[c_mid] - f_m0[c_mid])/63e6
  let fine_step_mhz = (f_f127[c_mid] - f_f0[c_mid])/127e6
  let ring_power_mw = p_900*1e3
  let f_unstarved_ghz = f_unstarved/1e9
  echo "trim = $&trim_code"
  echo "tilt = $&tilt_code"
  echo "c_lo = $&c_lo"
  echo "c_mid = $&c_mid"
  echo "c_hi = $&c_hi"
  let code = 0
  while code lt 17
    let f_code = f_mid[code]/1e6
    echo "f_code$&code = $&f_code"
    let code = code + 1
  end
  echo "f_min_mhz = $&f_min_mhz"
  echo "f_max_mhz = $&f_max_mhz"
  echo "step_min_mhz = $&step_min_mhz"
  echo "step_max_mhz = $&step_max_mhz"
  echo "step_lo_mhz = $&step_lo_mhz"
  echo "step_hi_mhz = $&step_hi_mhz"
  echo "medium_span_steps = $&medium_span"
  echo "fine_span_steps = $&fine_span"
  echo "medium_step_mhz = $&medium_step_mhz"
  echo "fine_step_mhz = $&fine_step_mhz"
  echo "ring_power_mw = $&ring_power_mw"
  echo "f_unstarved_ghz = $&f_unstarved_ghz"
  echo "ictl_unstarved_v = $&v_unstarved"
end
.endc

.end

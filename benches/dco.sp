dco bench: trim, tilt, coarse sweep, bank spans and carry kicks

* supply through the package, with the IP's damped decoupling of vdda as in catch_step_analog
* The ring draws about 1 mA in pulses at three times its frequency, and an undamped decoupling capacitor
* against the package lead rang near 3 GHz and pulled the codes near 1 GHz by up to 5 %.
vsup sup 0 {vdd}
lpk sup vpk 1n
rpk vpk vdda 0.5
xdeca vdda 0 cap_cmim w=50u l=50u m=2
xdampa vdda dampa 0 rppd w=20u l=0.5u
xdeca_damped dampa 0 cap_cmim w=50u l=50u m=4
vring vdda vddr 0

* static codes through 1 kohm
* The control block sets every code source with alter, before a run or while a run is stopped.
* Medium and fine start at mid-scale, so a reset leaves them there.
ven ens 0 {vdd}
ren ens en 1k
vbypass bypasss 0 0
rbypass bypasss bypass 1k
vt0 t0s 0 0
rt0 t0s t0 1k
vt1 t1s 0 0
rt1 t1s t1 1k
vt2 t2s 0 0
rt2 t2s t2 1k
vt3 t3s 0 0
rt3 t3s t3 1k
vt4 t4s 0 0
rt4 t4s t4 1k
vt5 t5s 0 0
rt5 t5s t5 1k
vl0 l0s 0 0
rl0 l0s l0 1k
vl1 l1s 0 0
rl1 l1s l1 1k
vl2 l2s 0 0
rl2 l2s l2 1k
vl3 l3s 0 0
rl3 l3s l3 1k

* switched codes through 1 kohm and 40 fF of wire, about 40 ps edges
vc0 c0s 0 0
rc0 c0s c0 1k
cc0 c0 0 40f
vc1 c1s 0 0
rc1 c1s c1 1k
cc1 c1 0 40f
vc2 c2s 0 0
rc2 c2s c2 1k
cc2 c2 0 40f
vc3 c3s 0 0
rc3 c3s c3 1k
cc3 c3 0 40f
vc4 c4s 0 0
rc4 c4s c4 1k
cc4 c4 0 40f
vc5 c5s 0 0
rc5 c5s c5 1k
cc5 c5 0 40f
vc6 c6s 0 0
rc6 c6s c6 1k
cc6 c6 0 40f
vc7 c7s 0 0
rc7 c7s c7 1k
cc7 c7 0 40f
vc8 c8s 0 0
rc8 c8s c8 1k
cc8 c8 0 40f
vc9 c9s 0 0
rc9 c9s c9 1k
cc9 c9 0 40f
vc10 c10s 0 0
rc10 c10s c10 1k
cc10 c10 0 40f
vc11 c11s 0 0
rc11 c11s c11 1k
cc11 c11 0 40f
vc12 c12s 0 0
rc12 c12s c12 1k
cc12 c12 0 40f
vc13 c13s 0 0
rc13 c13s c13 1k
cc13 c13 0 40f
vc14 c14s 0 0
rc14 c14s c14 1k
cc14 c14 0 40f
vc15 c15s 0 0
rc15 c15s c15 1k
cc15 c15 0 40f
vm0 m0s 0 0
rm0 m0s m0 1k
cm0 m0 0 40f
vm1 m1s 0 0
rm1 m1s m1 1k
cm1 m1 0 40f
vm2 m2s 0 0
rm2 m2s m2 1k
cm2 m2 0 40f
vm3 m3s 0 0
rm3 m3s m3 1k
cm3 m3 0 40f
vm4 m4s 0 0
rm4 m4s m4 1k
cm4 m4 0 40f
vm5 m5s 0 {vdd}
rm5 m5s m5 1k
cm5 m5 0 40f
vf0 f0s 0 0
rf0 f0s f0 1k
cf0 f0 0 40f
vf1 f1s 0 0
rf1 f1s f1 1k
cf1 f1 0 40f
vf2 f2s 0 0
rf2 f2s f2 1k
cf2 f2 0 40f
vf3 f3s 0 0
rf3 f3s f3 1k
cf3 f3 0 40f
vf4 f4s 0 0
rf4 f4s f4 1k
cf4 f4 0 40f
vf5 f5s 0 0
rf5 f5s f5 1k
cf5 f5 0 40f
vf6 f6s 0 {vdd}
rf6 f6s f6 1k
cf6 f6 0 40f

* dco
xbias vdda 0 en bypass t0 t1 t2 t3 t4 t5 iref bias
xcoarse vdda 0 iref l0 l1 l2 l3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 ictl dco_coarse_dac
xmedium vdda 0 iref m0 m1 m2 m3 m4 m5 ictl dump dco_medium_dac
xfine vdda 0 iref f0 f1 f2 f3 f4 f5 f6 ictl dump dco_fine_dac
xring vddr 0 ictl ckv dco_ring
cckv ckv 0 40f $ retimer, vpa, tdc gate and output buffer inputs with their wires

.param ring_ic=0.8 buffer_ic=0.55
.ic v(xring.a1)=0.5 v(xring.a3)={ring_ic} v(xring.bin)={buffer_ic}
.options klu

.control
set num_threads=1
setplot const

* Results go into vectors of the const plot by index, and every run plot is destroyed after its measures.
* A run saves only the nodes it measures. delete all also drops the save list, so each run sets it again.
* Frequencies are read on the ring node a3, because the ac-coupled ckv buffer needs about 30 ns to settle
* its duty. ckv is only checked to toggle.
* A run is stopped at each code change, the code sources are altered and the run resumes, so codes change
* without a new operating point. Trim and tilt change only between runs, because their gate lines hold
* 2 to 4 pF and would take far longer than a code step to settle.
let vdd_v = @vsup[dc]
let c_lo = 3
let c_mid = 6
let c_hi = 10
let target = 50e6
* The unit line holds about 23 pF of cell gates behind 1/gm of its diode, near 200 ohm, so a bank's whole
* span is read five of its time constants later. A coarse cell moves the line by about 10 uV, and a
* coarse step is read two time constants later.
let settle_lines = 25e-9
let settle_codes = 10e-9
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
let ring_level = 0
let buffer_level = 0

* trim at c_lo, then tilt at c_hi
* Successive approximation, as in the product, keeps the largest code whose step is at most the target.
* The bench finds the same code with fewer runs: it starts near the codes that the corners need, predicts
* the code from each step it measures, and tries codes until one passes and the code above it fails.
* Each run starts one code below c, runs 20 ns to settle from its start, and steps up twice, so c and c + 1
* are both measured over three periods, four periods after an equal step. After a step the ring reads about
* 1.5 MHz fast for some 5 ns at 1.1 GHz while the gate lines recover from the switching kick.
* The ckv buffer's input is ac coupled with a time constant near 30 ns. From an operating point its
* bias starts about 0.3 V off and pulls the ring by about 1 % while it settles, which would bias every
* step read early in a run. So each run starts the ring node a3 and the buffer input at the mean levels
* that the run before measured in its last window.
let trim_code = 0
let tilt_code = 0
let f_ref = 510e6
let trim_ref = 21
let f_hi_ref = 0
let tilt_ref = 8
let ok_code = -1
let bad_code = 64
let trial = 18
let stage = 0
let pass = 0
while stage lt 2
  * the lowest frequency expected at c, for the windows and the check
  if stage eq 0
    let trial_trim = trial
    let trial_tilt = 8
    let code = c_lo
    let f_low = 0.9*f_ref*((21 + trial_trim)/(21 + trim_ref))^0.7
    * The first pass allows a ring at half the start's guess. At ss, 1.14 V and -40 C the ring ran at
    * 267 MHz at trim 18 against the 510 MHz assumed here, and a floor of three quarters stopped the search.
    if pass eq 0
      let f_low = 0.45*f_ref*((21 + trial_trim)/(21 + trim_ref))^0.7
    end
  else
    let trial_trim = trim_code
    let trial_tilt = trial
    let code = c_hi
    let f_low = 0.9*f_hi_ref*(1 - 0.006*abs(trial - tilt_ref))
    if f_hi_ref eq 0
      let f_low = 0.8*(f_ref*((21 + trim_code)/(21 + trim_ref))^0.7 + 35e6*(c_hi - c_lo))
    end
  end
  let t_settle = settle_codes + 4/f_low
  let t_up = 20e-9 + 4/f_low
  let t_a = t_up + t_settle
  let t_up2 = t_a + 4.2/f_low
  let t_b = t_up2 + t_settle
  let t_end = t_b + 4.2/f_low
  * The search keeps the sweep's step limit. At a twentieth of the period it read code c_lo 0.4 % slow
  * and the step 2 MHz above the sweep's at tt, so a model fitted to the sweep trimmed a code higher.
  let t_max = 40e-12

  if pass gt 0
    alterparam ring_ic = $&ring_level
    alterparam buffer_ic = $&buffer_level
    reset
  end
  let k = 0
  while k lt 6
    let v = vdd_v*(floor(trial_trim/2^k) - 2*floor(trial_trim/2^(k + 1)))
    alter vt$&k dc = $&v
    let k = k + 1
  end
  let k = 0
  while k lt 4
    let v = vdd_v*(floor(trial_tilt/2^k) - 2*floor(trial_tilt/2^(k + 1)))
    alter vl$&k dc = $&v
    let k = k + 1
  end
  let k = 0
  while k lt 16
    let v = vdd_v*(code - 1 gt k)
    alter vc$&k dc = $&v
    let k = k + 1
  end

  delete all
  save v(xring.a3) v(xring.bin) v(ckv)
  stop when time > $&t_up
  tran 10p $&t_end 0 $&t_max
  let k = code - 1
  alter vc$&k dc = $&vdd_v
  delete all
  stop when time > $&t_up2
  resume
  alter vc$&code dc = $&vdd_v
  delete all
  resume

  meas tran swing_hi max v(xring.a3) from=$&t_a to=$&t_up2
  meas tran swing_lo min v(xring.a3) from=$&t_a to=$&t_up2
  let v_mid = (swing_hi + swing_lo)/2
  meas tran e1 when v(xring.a3)=$&v_mid rise=1 from=$&t_a
  meas tran e2 when v(xring.a3)=$&v_mid rise=4 from=$&t_a
  meas tran e3 when v(xring.a3)=$&v_mid rise=1 from=$&t_b
  meas tran e4 when v(xring.a3)=$&v_mid rise=4 from=$&t_b
  meas tran e5 when v(ckv)=$&vdd_v/2 rise=3 from=$&t_a
  meas tran ring_mean avg v(xring.a3) from=$&e3 to=$&e4
  meas tran buffer_mean avg v(xring.bin) from=$&e3 to=$&e4
  let f_one[0] = 3/(e2 - e1)
  let f_two[0] = 3/(e4 - e3)
  let late[0] = (e2 gt t_up2) + (e4 gt t_end) + (e5 gt t_end)
  let ring_level[0] = ring_mean
  let buffer_level[0] = buffer_mean
  destroy all
  let step = f_two - f_one
  echo "search pass $&pass stage $&stage trim $&trial_trim tilt $&trial_tilt step $&step"
  if late gt 0 or f_one lt f_low or step le 0
    let bad = bad + 1
    echo "check failed in search pass $&pass"
    let stage = 2
  end

  * bracket, then the next trial from the measured step
  * The step grows about in proportion to the unit current, 21 + trim, and to 85 + 2 tilt.
  if step le target
    let ok_code = trial
  else
    let bad_code = trial
  end
  if stage eq 0
    let f_ref = f_one
    let trim_ref = trial_trim
    let guess = floor((21 + trial)*target/step - 21)
  else
    let f_hi_ref = f_one
    let tilt_ref = trial
    let guess = floor(((85 + 2*trial)*target/step - 85)/2)
  end
  if guess le ok_code
    let guess = ok_code + 1
  end
  if guess ge bad_code
    let guess = bad_code - 1
  end
  let trial = guess
  let last = 63 - 48*stage
  if bad_code - ok_code eq 1 or ok_code eq last or bad_code eq 0
    let found = ok_code*(ok_code gt 0)
    if stage eq 0
      let trim_code = found
      let ok_code = -1
      let bad_code = 16
      let trial = 6
    else
      let tilt_code = found
    end
    let stage = stage + 1
  end
  let pass = pass + 1
  if pass ge 14
    let bad = bad + 1
    echo "search did not settle in $&pass runs"
    let stage = 2
  end
end
let f_ref = f_ref*((21 + trim_code)/(21 + trim_ref))^0.7
alterparam ring_ic = $&ring_level
alterparam buffer_ic = $&buffer_level
reset

* sweep at mid-scale, in one run
* Each code from 1 up is measured after a step up from the code below, as in the search.
* At codes 0, c_lo, c_mid, c_hi and 16 the run goes on through medium 0, medium 63, fine 0 and fine 127,
* and returns to mid-scale with the next coarse step. Each bank setting waits four periods, because the
* ring takes about 3 ns to settle after the banks switch, and is read over six periods at the middle of
* its own swing, since the ring's levels move with its current.
* A bank reading is only checked to lie on the right side of mid-scale, or of fine 0.
let k = 0
while k lt 6
  let v = vdd_v*(floor(trim_code/2^k) - 2*floor(trim_code/2^(k + 1)))
  alter vt$&k dc = $&v
  let k = k + 1
end
let k = 0
while k lt 4
  let v = vdd_v*(floor(tilt_code/2^k) - 2*floor(tilt_code/2^(k + 1)))
  alter vl$&k dc = $&v
  let k = k + 1
end
let k = 0
while k lt 16
  alter vc$&k dc = 0
  let k = k + 1
end
let span_code = 0*vector(17)
let span_code[0] = 1
let span_code[c_lo] = 1
let span_code[c_mid] = 1
let span_code[c_hi] = 1
let span_code[16] = 1

* carry records for model/bank_kick.py
* At the lowest code at or above 450 MHz and at the code nearest 900 MHz the run sets medium 31 and fine 63,
* then crosses fine 63 to 64 and back and medium 31 to 32 and back, reading about 20 periods after each.
* The code nearest 900 MHz is picked from the last step, because the code above is not read yet.
let carry_next = 0
let carry_done = 0*vector(17)
let kick_code = vector(2)
let kick_at = vector(8)
let carry_medium = 31 + 0*vector(5)
let carry_medium[3] = 32
let carry_fine = 63 + 0*vector(5)
let carry_fine[1] = 64

* The run's length is bounded from the lowest frequency expected at each code, and it stops
* at the end of the last window. The step limit is a twentieth of the top code's period.
let f_low = 0.8*(f_ref - 60e6*c_lo)
let t_max = 40e-12
let t_bound = 20e-9 + 8/f_low + 17*(settle_codes + 8.2/f_low) + 20*(settle_lines + 11.2/(0.4*f_low))
* two carry records of five windows, and their returns to mid-scale
let t_bound = t_bound + 2*(6*settle_lines + 5*20.2/f_low)
let t_now = 0
let code = 0
delete all
save v(xring.a3) v(ckv) i(vring) v(xbias.pf) v(vdda)
while code lt 17
  let f_b = f_low - 140e6
  if f_b lt 0.4*f_low
    let f_b = 0.4*f_low
  end
  let f_d = f_low - 15e6
  let t_settle = settle_codes + 4/f_low
  if code eq 0
    let t_a = 20e-9 + 8/f_low
    stop when time > $&t_a
    tran 10p $&t_bound 0 $&t_max
  else
    let k = code - 1
    alter vc$&k dc = $&vdd_v
    if span_code[code - 1] eq 1 or carry_done[code - 1] eq 1
      alter vm5 dc = $&vdd_v
      alter vf6 dc = $&vdd_v
      let k = 0
      while k lt 6
        alter vf$&k dc = 0
        let k = k + 1
      end
    end
    if carry_done[code - 1] eq 1
      let k = 0
      while k lt 5
        alter vm$&k dc = 0
        let k = k + 1
      end
    end
    * the banks' return to mid-scale moves the unit line as much as their span did
    if span_code[code - 1] eq 1 or carry_done[code - 1] eq 1
      let t_settle = settle_lines + 4/f_low
    end
    let t_a = t_now + t_settle
    delete all
    stop when time > $&t_a
    resume
  end
  let t_s1 = t_a + 4.2/f_low
  delete all
  stop when time > $&t_s1
  resume
  let t_now = t_s1
  meas tran swing_hi max v(xring.a3) from=$&t_a to=$&t_s1
  meas tran swing_lo min v(xring.a3) from=$&t_a to=$&t_s1
  let v_mid = (swing_hi + swing_lo)/2
  meas tran e1 when v(xring.a3)=$&v_mid rise=1 from=$&t_a
  meas tran e2 when v(xring.a3)=$&v_mid rise=4 from=$&t_a
  meas tran e11 when v(ckv)=$&vdd_v/2 rise=3 from=$&t_a
  meas tran i_ring avg i(vring) from=$&e1 to=$&e2
  let f_mid[code] = 3/(e2 - e1)
  let p_ring[code] = i_ring*vdd_v
  let late[0] = (e2 gt t_s1) + (e11 gt t_s1)

  if span_code[code] eq 1
    * medium 0
    let k = 0
    while k lt 6
      alter vm$&k dc = 0
      let k = k + 1
    end
    let t_m1 = t_now + settle_lines + 4/f_b
    let t_s2 = t_m1 + 7.2/f_b
    delete all
    stop when time > $&t_s2
    resume
    meas tran bank_hi max v(xring.a3) from=$&t_m1 to=$&t_s2
    meas tran bank_lo min v(xring.a3) from=$&t_m1 to=$&t_s2
    let v_bank = (bank_hi + bank_lo)/2
    meas tran e3 when v(xring.a3)=$&v_bank rise=1 from=$&t_m1
    meas tran e4 when v(xring.a3)=$&v_bank rise=7 from=$&t_m1

    * medium 63
    let k = 0
    while k lt 6
      alter vm$&k dc = $&vdd_v
      let k = k + 1
    end
    let t_m2 = t_s2 + settle_lines + 4/f_low
    let t_s3 = t_m2 + 7.2/f_low
    delete all
    stop when time > $&t_s3
    resume
    meas tran bank_hi max v(xring.a3) from=$&t_m2 to=$&t_s3
    meas tran bank_lo min v(xring.a3) from=$&t_m2 to=$&t_s3
    let v_bank = (bank_hi + bank_lo)/2
    meas tran e5 when v(xring.a3)=$&v_bank rise=1 from=$&t_m2
    meas tran e6 when v(xring.a3)=$&v_bank rise=7 from=$&t_m2

    * medium 32, fine 0
    let k = 0
    while k lt 5
      alter vm$&k dc = 0
      let k = k + 1
    end
    alter vf6 dc = 0
    let t_m3 = t_s3 + settle_lines + 4/f_d
    let t_s4 = t_m3 + 7.2/f_d
    delete all
    stop when time > $&t_s4
    resume
    meas tran bank_hi max v(xring.a3) from=$&t_m3 to=$&t_s4
    meas tran bank_lo min v(xring.a3) from=$&t_m3 to=$&t_s4
    let v_bank = (bank_hi + bank_lo)/2
    meas tran e7 when v(xring.a3)=$&v_bank rise=1 from=$&t_m3
    meas tran e8 when v(xring.a3)=$&v_bank rise=7 from=$&t_m3

    * fine 127
    let k = 0
    while k lt 7
      alter vf$&k dc = $&vdd_v
      let k = k + 1
    end
    let t_m4 = t_s4 + settle_lines + 4/f_low
    let t_s5 = t_m4 + 7.2/f_low
    delete all
    stop when time > $&t_s5
    resume
    meas tran bank_hi max v(xring.a3) from=$&t_m4 to=$&t_s5
    meas tran bank_lo min v(xring.a3) from=$&t_m4 to=$&t_s5
    let v_bank = (bank_hi + bank_lo)/2
    meas tran e9 when v(xring.a3)=$&v_bank rise=1 from=$&t_m4
    meas tran e10 when v(xring.a3)=$&v_bank rise=7 from=$&t_m4
    let t_now = t_s5

    let f_m0[code] = 6/(e4 - e3)
    let f_m63[code] = 6/(e6 - e5)
    let f_f0[code] = 6/(e8 - e7)
    let f_f127[code] = 6/(e10 - e9)
    let late[0] = late + (e4 gt t_s2) + (e6 gt t_s3) + (e8 gt t_s4) + (e10 gt t_s5)
  end

  * carry record
  let carry_here = 0
  if carry_next eq 0
    if f_mid[code] ge 450e6
      let carry_here = 1
    end
  else
    if carry_next eq 1
      if code eq 16
        let carry_here = 1
      else
        let f_above = 2*f_mid[code] - f_mid[code - 1]
        if 900e6 - f_mid[code] le f_above - 900e6
          let carry_here = 1
        end
      end
    end
  end
  if carry_here eq 1
    let record = carry_next
    let kick_code[record] = code
    let carry_done[code] = 1
    let t_window = 20/f_mid[code]

    * medium 31 and fine 63, then fine 64, fine 63, medium 32 and medium 31, each read after settle_lines
    let step = 0
    while step lt 5
      if step gt 0
        let n_last = length(time) - 1
        let kick_at[4*record + step - 1] = time[n_last]
      end
      let k = 0
      while k lt 7
        let v = vdd_v*(floor(carry_fine[step]/2^k) - 2*floor(carry_fine[step]/2^(k + 1)))
        alter vf$&k dc = $&v
        if k lt 6
          let v = vdd_v*(floor(carry_medium[step]/2^k) - 2*floor(carry_medium[step]/2^(k + 1)))
          alter vm$&k dc = $&v
        end
        let k = k + 1
      end
      if step eq 0
        let n_first = length(time) - 1
        let t_c = time[n_first] + settle_lines + t_window
      else
        let t_c = time[n_last] + settle_lines + t_window
      end
      delete all
      stop when time > $&t_c
      resume
      let step = step + 1
    end

    * the record from the first setting on, with its own time scale
    * setscale lets wrdata write the slice against its own times, and the run's scale is put back at once.
    let n_last = length(time) - 1
    let t_now = time[n_last]
    let kick_time = time[n_first, n_last]
    let ring_a3 = v(xring.a3)[n_first, n_last]
    let bias_pf = v(xbias.pf)[n_first, n_last]
    let supply = v(vdda)[n_first, n_last]
    setscale kick_time
    set wr_vecnames
    set wr_singlescale
    set kick_file = "kick_code{$&code}.txt"
    wrdata $kick_file ring_a3 bias_pf supply
    unset wr_singlescale
    unset wr_vecnames
    setscale time
    unlet kick_time ring_a3 bias_pf supply
    let carry_next = carry_next + 1
  end
  if late gt 0 or f_mid[code] lt f_low
    let bad = bad + 1
    echo "check failed at code $&code"
  end
  if span_code[code] eq 1
    if f_m0[code] ge f_mid[code] or f_m63[code] le f_mid[code] or f_f127[code] le f_f0[code]
      let bad = bad + 1
      echo "bank order check failed at code $&code"
    end
  end
  let f_low = f_mid[code]
  let code = code + 1
end
if t_now gt t_bound
  let bad = bad + 1
  echo "sweep ran past its bound"
end
if carry_next lt 2
  let bad = bad + 1
  echo "carry records at $&carry_next codes, not 2"
end
delete all
destroy all

* update instants of the carry records, in their order
let carry_codes = carry_next
print settle_lines carry_codes > kick_updates.txt
let record = 0
while record lt carry_next
  let code = kick_code[record]
  let carry_code$&record = code
  let fine_up_code$&code = kick_at[4*record]
  let fine_down_code$&code = kick_at[4*record + 1]
  let medium_up_code$&code = kick_at[4*record + 2]
  let medium_down_code$&code = kick_at[4*record + 3]
  print carry_code$&record fine_up_code$&code fine_down_code$&code medium_up_code$&code medium_down_code$&code >> kick_updates.txt
  let record = record + 1
end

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
if step_max eq 0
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
  echo "ring_mean_v = $&ring_level"
  echo "buffer_mean_v = $&buffer_level"

  * bank steps at each coarse code with bank readings
  * The ring's frequency per unit of current falls as its current rises, so the medium and fine steps
  * in MHz shrink towards the top codes. The behavioural oscillator takes them at its own coarse word.
  let code = 0
  while code lt 17
    if span_code[code] eq 1
      let medium_here = (f_m63[code] - f_m0[code])/63e6
      let fine_here = (f_f127[code] - f_f0[code])/127e6
      echo "medium_step_mhz_code$&code = $&medium_here"
      echo "fine_step_mhz_code$&code = $&fine_here"
    end
    let code = code + 1
  end
end
.endc

.end

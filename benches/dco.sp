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

* mismatch probe
* Two equal devices on their own supply, so that the control block can tell a mismatch sample from the
* nominal run by what it simulates. signoff gives both the same deck and differs only in the model sections.
vtwin twind 0 {vdd}
vtwin_gate twing 0 0.6
vtwin_a twind twin_da 0
vtwin_b twind twin_db 0
xtwin_a twin_da twing 0 0 sg13_lv_nmos w=1u l=0.13u
xtwin_b twin_db twing 0 0 sg13_lv_nmos w=1u l=0.13u

.param ring_ic=0.8 buffer_ic=0.55 ictl_ic=0.55
.ic v(xring.a1)=0.5 v(xring.a3)={ring_ic} v(xring.bin)={buffer_ic} v(ictl)={ictl_ic}
.options klu

.control
set num_threads=1
setplot const

* Results go into vectors of the const plot by index, and every run plot is destroyed after its measures.
* A name that a loop sets while a run's plot is current is made in the const plot first, so that
* destroying the plot keeps it.
* Frequencies are read on the ring node a3, because the ac-coupled ckv buffer needs about 30 ns to settle
* its duty. ckv is only checked to toggle.
let vdd_v = @vsup[dc]
let c_lo = 3
let c_mid = 6
let c_hi = 10
let target = 50e6
let carry_records = 1
let span_records = 1
let pass_records = 1

* single readings
* Every frequency is read in a run of its own, from an operating point at its codes, over two periods
* after settle_start, with a step limit of a fiftieth of its period. A switch inside a run kicks the unit
* line and ictl, which then recover with a time constant near 6 ns: 10 ns after a coarse step the ring
* still read 0.2 MHz slow at code 16, and 10 ns after fine 0 to 127 its fine span still read 1 % small.
* From an operating point the ring reads its settled frequency within 0.01 MHz 4 ns on, and holds it over
* 100 ns, when ictl is held 3 mV (ictl_lift) above its running mean. Held at the mean it reads 0.02 to
* 0.04 MHz fast. The running mean follows the frequency alone (0.15 mV a MHz at tt, whichever bank sets
* the current), so each run takes it from the readings nearest in frequency, and runs again from its own
* level when that was more than level_tolerance off. The buffer input starts at its level too, although
* 20 mV on it moved the ring by less than 0.003 MHz.
* With trap, 40 ps steps read code 16 2.8 MHz (0.25 %) slow against 5 ps steps, and in tt sample 7 they
* read the step at c_hi 2 MHz large. A fiftieth of the period reads 0.05 % slow at every code.
let settle_start = 4e-9
let settle_lines = 5e-9
let least_steps = 50
let t_max_top = 40e-12
let level_tolerance = 3e-3
let ictl_lift = 3e-3

let bad = 0
let late = 0
let f_mid = vector(17)
let p_ring = vector(17)
let read_done = 0*vector(17)
let f_m0 = vector(17)
let f_m63 = vector(17)
let f_f0 = vector(17)
let f_f127 = vector(17)
let lo_f = vector(64)
let lo_f_up = vector(64)
let lo_p = vector(64)
let lo_p_up = vector(64)
let lo_seen = 0*vector(64)
let hi_f = vector(16)
let hi_f_up = vector(16)
let hi_p = vector(16)
let hi_p_up = vector(16)
let hi_seen = 0*vector(16)
let tab_size = 96
let tab_f = vector(96)
let tab_ictl = vector(96)
let tab_ring = vector(96)
let tab_buffer = vector(96)
let n_tab = 0
let fewest_steps = 1e6

* mismatch sample or nominal run
* The twin devices are equal in the nominal run. A mismatch sample reads only the coarse steps, which its
* rows judge, and leaves out the bank spans, the carry records and the trim and tilt passes across their spans.
let mismatch = 0
op
let mismatch[0] = abs(i(vtwin_a) - i(vtwin_b)) gt 1e-6*abs(i(vtwin_a) + i(vtwin_b))
destroy all
if mismatch eq 1
  let carry_records = 0
  let span_records = 0
  let pass_records = 0
  echo "mismatch sample: bank spans, carry records and span passes left out"
else
  if carry_records eq 0
    echo "nominal run: carry records left out on request"
  end
end

* trim at c_lo, then tilt at c_hi
* Successive approximation, as in the product, keeps the largest code whose step is at most the target.
* The bench finds the same code with fewer runs: each stage starts at the code that the corners need, and
* each next trial comes from the slope between the last two trials (a secant), or from the slope that the
* corners show after the first. Codes are tried until one passes and the code above it fails. A trial
* reads c and c + 1 at the trial code.
let trim_code = 0
let tilt_code = 0
let trim_first = 21
let tilt_first = 12
let trim_slope = 1.1e6
let tilt_slope = 0.8e6
let f_ref = 510e6
let trim_ref = trim_first
let f_hi_ref = 0
let tilt_ref = tilt_first
let trial = trim_first
let slope = trim_slope
let last_code = -1
let last_step = 0
let ok_code = -1
let bad_code = 64
let pass = 0
let half = 0
let f_one = 0
let p_one = 0
let step = 0
let guess = 0
let secant = 0
let found = 0
let last = 0

* the coarse sweep at mid-scale, then medium 0 and 63 at fine mid-scale and fine 127 and 0 at medium 32
* at each bank code
let sweep_code = 0
let span_list = vector(5)
let span_list[0] = 0
let span_list[1] = c_lo
let span_list[2] = c_mid
let span_list[3] = c_hi
let span_list[4] = 16
let span_index = 0
let bank_index = 0
let bank_medium = vector(4)
let bank_fine = vector(4)
let bank_medium[0] = 0
let bank_fine[0] = 64
let bank_medium[1] = 63
let bank_fine[1] = 64
let bank_medium[2] = 32
let bank_fine[2] = 127
let bank_medium[3] = 32
let bank_fine[3] = 0
let half_span = 0
let spread = 0
let step_est = target
let step_here = target
let span_code = 0

* trim passes at c_lo and tilt passes at c_hi across their spans, for the model's fit, at the codes that the
* search left out
let trim_span = vector(5)
let trim_span[0] = 0
let trim_span[1] = 16
let trim_span[2] = 32
let trim_span[3] = 48
let trim_span[4] = 63
let tilt_span = vector(3)
let tilt_span[0] = 0
let tilt_span[1] = 8
let tilt_span[2] = 15
let pass_index = 0
let pass_code = 0
let near = 0
let step_pred = 0
let f_a = 0
let f_b = 0

* the reading's codes, its expected frequency with the bounds for its window and step limit, its result
let r_trim = 0
let r_tilt = 8
let r_code = 0
let r_medium = 32
let r_fine = 64
let f_pred = 0
let f_lo = 0
let f_hi = 0
let f_read = 0
let p_read = 0
let ictl_read = 0
let ring_read = 0
let buffer_read = 0
let ic_ictl = 0
let ic_held = 0
let ic_ring = 0
let ic_buffer = 0
let t_max = 0
let t_a = 0
let t_end = 0
let tries = 0
let accepted = 0
let from_table = 1
let j = 0
let j1 = 0
let j2 = 0
let d1 = 0
let d2 = 0
let d = 0
let w = 0
let k = 0
let v = 0
let steps_here = 0

let phase = 0
let read_phase = 0
while phase lt 6
  let read_phase = phase
  * the next reading
  if phase lt 2
    if phase eq 0
      let r_trim = trial
      let r_tilt = 8
      let r_code = c_lo + half
    else
      let r_trim = trim_code
      let r_tilt = trial
      let r_code = c_hi + half
    end
    let r_medium = 32
    let r_fine = 64
    if half eq 1
      let f_pred = f_one + target
      let f_lo = f_one
      let f_hi = f_one + 1.3*target
    else
      if phase eq 0
        * c_lo's frequency went as the unit current (15 + trim) to the power 0.73 to 0.78 at the crossings
        let f_pred = f_ref*((15 + trial)/(15 + trim_ref))^0.75
        let f_lo = 0.9*f_pred
        let f_hi = 1.05*f_pred
        * The first trial allows a ring at half the start's guess. At ss, 1.14 V and -40 C the ring ran
        * at 267 MHz at trim 18 (of a trim then fixed at 21 units) against the 510 MHz assumed here.
        if pass eq 0
          let f_lo = 0.45*f_pred
        end
      else
        if f_hi_ref eq 0
          let f_pred = f_ref + target*(c_hi - c_lo)
          let f_lo = 0.8*f_pred
          let f_hi = 1.1*f_pred
        else
          let f_pred = f_hi_ref*(1 + 0.004*(trial - tilt_ref))
          let f_lo = 0.95*f_pred
          let f_hi = 1.03*f_pred
        end
      end
    end
  end
  if phase eq 2
    let r_trim = trim_code
    let r_tilt = tilt_code
    let r_code = sweep_code
    let r_medium = 32
    let r_fine = 64
    if sweep_code eq 0
      let f_pred = f_ref - c_lo*step_est
      let f_lo = 0.8*f_pred
      let f_hi = 1.1*f_pred
    else
      if sweep_code eq 1
        let f_pred = f_mid[0] + step_est
        let f_lo = f_mid[0]
      else
        let f_pred = 2*f_mid[sweep_code - 1] - f_mid[sweep_code - 2]
        let f_lo = 0.97*f_pred
      end
      let f_hi = 1.03*f_pred
    end
  end
  if phase eq 3
    let span_code = span_list[span_index]
    let r_code = span_code
    let r_medium = bank_medium[bank_index]
    let r_fine = bank_fine[bank_index]
    if span_code eq 0
      let step_here = f_mid[1] - f_mid[0]
    else
      if span_code eq 16
        let step_here = f_mid[16] - f_mid[15]
      else
        let step_here = (f_mid[span_code + 1] - f_mid[span_code - 1])/2
      end
    end
    * half the medium span, guessed at the first bank code and measured at the others
    let spread = 1.1
    if half_span eq 0
      let half_span = 2*step_here
      let spread = 1.3
    end
    if bank_index eq 0
      let f_pred = f_mid[span_code] - half_span
      let f_lo = f_mid[span_code] - spread*half_span
      let f_hi = f_mid[span_code]
    end
    if bank_index eq 1
      let f_pred = f_mid[span_code] + half_span
      let f_lo = f_mid[span_code]
      let f_hi = 1.01*(f_mid[span_code] + spread*half_span)
    end
    if bank_index eq 2
      let f_pred = f_mid[span_code] + 0.07*half_span
      let f_lo = f_mid[span_code]
      let f_hi = f_mid[span_code] + 0.3*half_span
    end
    if bank_index eq 3
      let f_pred = f_mid[span_code] - 0.07*half_span
      let f_lo = f_mid[span_code] - 0.3*half_span
      let f_hi = f_mid[span_code]
    end
  end
  if phase eq 4
    let pass_code = trim_span[pass_index]
    let r_trim = pass_code
    let r_tilt = 8
    let r_code = c_lo + half
    let r_medium = 32
    let r_fine = 64
    if half eq 0
      let near = -1
      let j = 0
      while j lt 64
        if lo_seen[j] eq 1
          if near lt 0 or abs(j - pass_code) lt abs(near - pass_code)
            let near = j
          end
        end
        let j = j + 1
      end
      let f_pred = lo_f[near]*((15 + pass_code)/(15 + near))^0.75
      let step_pred = (lo_f_up[near] - lo_f[near])*(15 + pass_code)/(15 + near)
      let f_lo = 0.6*f_pred
      let f_hi = 1.2*f_pred
    else
      let f_pred = f_one + step_pred
      let f_lo = f_one
      let f_hi = f_one + 1.5*step_pred
    end
  end
  if phase eq 5
    let pass_code = tilt_span[pass_index]
    let r_trim = trim_code
    let r_tilt = pass_code
    let r_code = c_hi + half
    let r_medium = 32
    let r_fine = 64
    if half eq 0
      let near = -1
      let j = 0
      while j lt 16
        if hi_seen[j] eq 1
          if near lt 0 or abs(j - pass_code) lt abs(near - pass_code)
            let near = j
          end
        end
        let j = j + 1
      end
      let f_pred = hi_f[near]*(1 + 0.004*(pass_code - near))
      let step_pred = (hi_f_up[near] - hi_f[near])*(0.85 + 0.02*pass_code)/(0.85 + 0.02*near)
      let f_lo = 0.95*f_pred
      let f_hi = 1.05*f_pred
    else
      let f_pred = f_one + step_pred
      let f_lo = f_one
      let f_hi = f_one + 1.3*step_pred
    end
  end

  * one reading, run again from its own levels or at a finer step limit when needed
  let tries = 0
  let accepted = 0
  let from_table = 1
  while accepted eq 0
    * start levels at f_pred, between the two readings nearest in frequency
    if from_table eq 1
      let ic_ictl = 0.49*vdd_v
      let ic_ring = 0.74*vdd_v
      let ic_buffer = 0.48*vdd_v
      if n_tab gt 0
        let j1 = 0
        let d1 = 1e12
        let j = 0
        while j lt n_tab
          let d = abs(tab_f[j] - f_pred)
          if d lt d1
            let j1 = j
            let d1 = d
          end
          let j = j + 1
        end
        let j2 = -1
        let d2 = 1e12
        let j = 0
        while j lt n_tab
          let d = abs(tab_f[j] - f_pred)
          if d lt d2 and abs(tab_f[j] - tab_f[j1]) gt 1e6
            let j2 = j
            let d2 = d
          end
          let j = j + 1
        end
        * a single reading gives the level, and the slope that the corners show
        let ic_ictl = tab_ictl[j1] - 0.15e-9*vdd_v/1.2*(f_pred - tab_f[j1])
        let ic_ring = tab_ring[j1]
        let ic_buffer = tab_buffer[j1]
        if j2 ge 0
          let ic_ictl = tab_ictl[j1]
          let w = (f_pred - tab_f[j1])/(tab_f[j2] - tab_f[j1])
          let ic_ictl = ic_ictl + w*(tab_ictl[j2] - tab_ictl[j1])
          let ic_ring = ic_ring + w*(tab_ring[j2] - tab_ring[j1])
          let ic_buffer = ic_buffer + w*(tab_buffer[j2] - tab_buffer[j1])
        end
      end
    end
    let t_max = 1/(least_steps*f_hi)
    if t_max gt t_max_top
      let t_max = t_max_top
    end
    let t_a = settle_start
    let t_end = t_a + 3.2/f_lo

    * A failed measure keeps its old value, so a reading that fails leaves a frequency of 0 and fails its checks.
    let f_read[0] = 0
    let late[0] = 1
    let ictl_read[0] = ic_ictl

    let ic_held = ic_ictl + ictl_lift
    alterparam ring_ic = $&ic_ring
    alterparam buffer_ic = $&ic_buffer
    alterparam ictl_ic = $&ic_held
    reset
    let k = 0
    while k lt 6
      let v = vdd_v*(floor(r_trim/2^k) - 2*floor(r_trim/2^(k + 1)))
      alter vt$&k dc = $&v
      let k = k + 1
    end
    let k = 0
    while k lt 4
      let v = vdd_v*(floor(r_tilt/2^k) - 2*floor(r_tilt/2^(k + 1)))
      alter vl$&k dc = $&v
      let k = k + 1
    end
    let k = 0
    while k lt 16
      let v = vdd_v*(r_code gt k)
      alter vc$&k dc = $&v
      let k = k + 1
    end
    let k = 0
    while k lt 7
      let v = vdd_v*(floor(r_fine/2^k) - 2*floor(r_fine/2^(k + 1)))
      alter vf$&k dc = $&v
      if k lt 6
        let v = vdd_v*(floor(r_medium/2^k) - 2*floor(r_medium/2^(k + 1)))
        alter vm$&k dc = $&v
      end
      let k = k + 1
    end
    delete all
    save v(xring.a3) v(xring.bin) v(ckv) v(ictl) i(vring)
    tran 10p $&t_end 0 $&t_max
    meas tran swing_hi max v(xring.a3) from=$&t_a to=$&t_end
    meas tran swing_lo min v(xring.a3) from=$&t_a to=$&t_end
    let v_mid = (swing_hi + swing_lo)/2
    meas tran e1 when v(xring.a3)=$&v_mid rise=1 from=$&t_a
    meas tran e2 when v(xring.a3)=$&v_mid rise=3 from=$&t_a
    meas tran e_ckv when v(ckv)=$&vdd_v/2 rise=1 from=$&t_a
    meas tran i_ring avg i(vring) from=$&e1 to=$&e2
    meas tran ring_mean avg v(xring.a3) from=$&e1 to=$&e2
    meas tran buffer_mean avg v(xring.bin) from=$&e1 to=$&e2
    meas tran ictl_mean avg v(ictl) from=$&e1 to=$&e2
    let f_read[0] = 2/(e2 - e1)
    let p_read[0] = i_ring*vdd_v
    let ictl_read[0] = ictl_mean
    let ring_read[0] = ring_mean
    let buffer_read[0] = buffer_mean
    let late[0] = (e2 gt t_end) + (e_ckv gt t_end)
    destroy all

    let tries = tries + 1
    let accepted = 1
    if f_read*t_max*least_steps gt 1
      let accepted = 0
      let f_hi = 1.03*f_read
    end
    if abs(ictl_read - ic_ictl) gt level_tolerance
      let accepted = 0
      let from_table = 0
      let ic_ictl = ictl_read
      let ic_ring = ring_read
      let ic_buffer = buffer_read
    end
    if accepted eq 0 and tries ge 4
      let bad = bad + 1
      echo "check failed: code $&r_code medium $&r_medium fine $&r_fine read in $&tries runs"
      let accepted = 1
    end
  end
  if late gt 0 or f_read lt f_lo
    let bad = bad + 1
    echo "check failed at trim $&r_trim tilt $&r_tilt code $&r_code medium $&r_medium fine $&r_fine"
  end
  let steps_here = 1/(f_read*t_max)
  if steps_here lt fewest_steps
    let fewest_steps = steps_here
  end
  if n_tab lt tab_size and read_phase lt 4
    let tab_f[n_tab] = f_read
    let tab_ictl[n_tab] = ictl_read
    let tab_ring[n_tab] = ring_read
    let tab_buffer[n_tab] = buffer_read
    let n_tab = n_tab + 1
  end

  * the search's bracket and next trial
  if phase lt 2
    if half eq 0
      let f_one = f_read
      let p_one = p_read
      let half = 1
    else
      let half = 0
      let step = f_read - f_one
      echo "search pass $&pass stage $&phase trim $&r_trim tilt $&r_tilt step $&step"
      if phase eq 0
        let lo_f[trial] = f_one
        let lo_f_up[trial] = f_read
        let lo_p[trial] = p_one
        let lo_p_up[trial] = p_read
        let lo_seen[trial] = 1
        let f_ref = f_one
        let trim_ref = trial
      else
        let hi_f[trial] = f_one
        let hi_f_up[trial] = f_read
        let hi_p[trial] = p_one
        let hi_p_up[trial] = p_read
        let hi_seen[trial] = 1
        let f_hi_ref = f_one
        let tilt_ref = trial
      end
      if step le 0
        let bad = bad + 1
        echo "check failed in search pass $&pass"
        let phase = 6
      end
      if step le target
        let ok_code = trial
      else
        let bad_code = trial
      end
      if last_code ge 0 and trial ne last_code
        let secant = (step - last_step)/(trial - last_code)
        if secant gt 0
          let slope = secant
        end
      end
      let last_code = trial
      let last_step = step
      let guess = floor(trial + (target - step)/slope)
      if guess le ok_code
        let guess = ok_code + 1
      end
      if guess ge bad_code
        let guess = bad_code - 1
      end
      let trial = guess
      let last = 63 - 48*phase
      if bad_code - ok_code eq 1 or ok_code eq last or bad_code eq 0
        let found = ok_code*(ok_code gt 0)
        if phase eq 0
          let trim_code = found
          let ok_code = -1
          let bad_code = 16
          let trial = tilt_first
          let slope = tilt_slope
          let last_code = -1
          let phase = 1
          if lo_f[trim_code] gt 0
            let f_ref = lo_f[trim_code]
          else
            let f_ref = f_ref*((15 + trim_code)/(15 + trim_ref))^0.75
          end
        else
          let tilt_code = found
          let phase = 2
          * The trials at the final codes have read c_lo, c_lo + 1, c_hi and c_hi + 1 as the sweep would.
          * The trim trials ran at tilt 8, which no cell below c_mid sees.
          if lo_seen[trim_code] eq 1
            let f_mid[c_lo] = lo_f[trim_code]
            let f_mid[c_lo + 1] = lo_f_up[trim_code]
            let p_ring[c_lo] = lo_p[trim_code]
            let p_ring[c_lo + 1] = lo_p_up[trim_code]
            let read_done[c_lo] = 1
            let read_done[c_lo + 1] = 1
          end
          if hi_seen[tilt_code] eq 1
            let f_mid[c_hi] = hi_f[tilt_code]
            let f_mid[c_hi + 1] = hi_f_up[tilt_code]
            let p_ring[c_hi] = hi_p[tilt_code]
            let p_ring[c_hi + 1] = hi_p_up[tilt_code]
            let read_done[c_hi] = 1
            let read_done[c_hi + 1] = 1
            let step_est = (hi_f[tilt_code] - f_ref)/(c_hi - c_lo)
          else
            if f_hi_ref gt f_ref
              let step_est = (f_hi_ref - f_ref)/(c_hi - c_lo)
            end
          end
          let sweep_code = 0
        end
      end
      let pass = pass + 1
      if pass ge 10
        let bad = bad + 1
        echo "search did not settle in $&pass trials"
        let phase = 6
      end
    end
  else
    if phase eq 2
      let f_mid[sweep_code] = f_read
      let p_ring[sweep_code] = p_read
      let read_done[sweep_code] = 1
    end
    if phase eq 3
      if bank_index eq 0
        let f_m0[span_code] = f_read
      end
      if bank_index eq 1
        let f_m63[span_code] = f_read
        let half_span = (f_m63[span_code] - f_m0[span_code])/2
      end
      if bank_index eq 2
        let f_f127[span_code] = f_read
      end
      if bank_index eq 3
        let f_f0[span_code] = f_read
      end
      let bank_index = bank_index + 1
      if bank_index eq 4
        let bank_index = 0
        let span_index = span_index + 1
        if span_index eq 5
          let phase = 4
          if pass_records eq 0
            let phase = 6
          end
        end
      end
    end
    if read_phase ge 4
      if half eq 0
        let f_one = f_read
        let half = 1
      else
        let half = 0
        if read_phase eq 4
          let lo_f[pass_code] = f_one
          let lo_f_up[pass_code] = f_read
          let lo_seen[pass_code] = 1
        else
          let hi_f[pass_code] = f_one
          let hi_f_up[pass_code] = f_read
          let hi_seen[pass_code] = 1
        end
        let pass_index = pass_index + 1
      end
    end
  end

  * the next code of the sweep, then the banks
  if phase eq 2
    let k = 1
    while k eq 1
      if read_done[sweep_code] eq 1
        let sweep_code = sweep_code + 1
      else
        let k = 0
      end
      if sweep_code eq 17
        let k = 0
      end
    end
    if sweep_code eq 17
      let phase = 3
      if span_records eq 0
        let phase = 4
        if pass_records eq 0
          let phase = 6
        end
      end
    end
  end

  * the next code of the span passes that the search left out
  if phase eq 4 or phase eq 5
    let k = 1
    while k eq 1
      let k = 0
      if phase eq 4
        if pass_index eq 5
          let phase = 5
          let pass_index = 0
          let k = 1
        else
          let pass_code = trim_span[pass_index]
          if lo_seen[pass_code] eq 1
            let pass_index = pass_index + 1
            let k = 1
          end
        end
      else
        if pass_index eq 3
          let phase = 6
        else
          let pass_code = tilt_span[pass_index]
          if hi_seen[pass_code] eq 1
            let pass_index = pass_index + 1
            let k = 1
          end
        end
      end
    end
  end
end
* carry records for model/bank_kick.py
* At the lowest code at or above 450 MHz and at the code nearest 900 MHz a run starts at medium 31 and
* fine 63, then crosses fine 63 to 64 and back and medium 31 to 32 and back, reading 11 periods after
* each. The kicks read the same with waits from 5 to 25 ns and windows of 10 to 20 periods.
let kick_code = vector(2)
let kick_at = vector(8)
let carry_next = 0
let code = 0
while code lt 17
  if carry_next eq 0 and f_mid[code] ge 450e6
    let kick_code[0] = code
    let carry_next = 1
  end
  let code = code + 1
end
if carry_next eq 1
  let code = kick_code[0] + 1
  let d1 = 1e12
  while code lt 17
    if abs(f_mid[code] - 900e6) lt d1
      let d1 = abs(f_mid[code] - 900e6)
      let kick_code[1] = code
      let carry_next = 2
    end
    let code = code + 1
  end
end
if carry_next lt 2
  let bad = bad + 1
  echo "carry codes found: $&carry_next, not 2"
end
let carry_count = 0
let carry_medium = 31 + 0*vector(5)
let carry_medium[3] = 32
let carry_fine = 63 + 0*vector(5)
let carry_fine[1] = 64
let record = 0
let t_window = 0
let t_c = 0
let n_last = 0
let carry_step = 0
if carry_records eq 1 and bad eq 0
  while record lt 2
    let code = kick_code[record]
    let f_pred = f_mid[code]
    let j1 = 0
    let d1 = 1e12
    let j = 0
    while j lt n_tab
      if abs(tab_f[j] - f_pred) lt d1
        let j1 = j
        let d1 = abs(tab_f[j] - f_pred)
      end
      let j = j + 1
    end
    let t_max = 1/(least_steps*1.02*f_pred)
    if t_max gt t_max_top
      let t_max = t_max_top
    end
    let t_window = 11/f_pred
    let t_end = 5*(settle_lines + t_window) + 5e-9
    let ic_held = tab_ictl[j1] + ictl_lift
    let ic_ring = tab_ring[j1]
    let ic_buffer = tab_buffer[j1]
    alterparam ring_ic = $&ic_ring
    alterparam buffer_ic = $&ic_buffer
    alterparam ictl_ic = $&ic_held
    reset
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
      let v = vdd_v*(code gt k)
      alter vc$&k dc = $&v
      let k = k + 1
    end

    * medium 31 and fine 63 from the start, then fine 64, fine 63, medium 32 and medium 31
    let carry_step = 0
    while carry_step lt 5
      if carry_step gt 0
        let n_last = length(time) - 1
        let kick_at[4*record + carry_step - 1] = time[n_last]
        let t_c = time[n_last] + settle_lines + t_window
      else
        let t_c = settle_lines + t_window
      end
      let k = 0
      while k lt 7
        let v = vdd_v*(floor(carry_fine[carry_step]/2^k) - 2*floor(carry_fine[carry_step]/2^(k + 1)))
        alter vf$&k dc = $&v
        if k lt 6
          let v = vdd_v*(floor(carry_medium[carry_step]/2^k) - 2*floor(carry_medium[carry_step]/2^(k + 1)))
          alter vm$&k dc = $&v
        end
        let k = k + 1
      end
      delete all
      stop when time > $&t_c
      if carry_step eq 0
        save v(xring.a3) v(xbias.pf) v(vdda)
        tran 10p $&t_end 0 $&t_max
      else
        resume
      end
      let carry_step = carry_step + 1
    end

    * the record, from the operating point on
    set wr_vecnames
    set wr_singlescale
    set kick_file = "kick_code{$&code}.txt"
    let ring_a3 = v(xring.a3)
    let bias_pf = v(xbias.pf)
    let supply = v(vdda)
    wrdata $kick_file ring_a3 bias_pf supply
    unset wr_singlescale
    unset wr_vecnames
    let steps_here = 1/(f_pred*t_max)
    if steps_here lt fewest_steps
      let fewest_steps = steps_here
    end
    destroy all
    let carry_count = carry_count + 1
    let record = record + 1
  end
end

echo "fewest steps a cycle where frequency was read: $&fewest_steps"
if fewest_steps lt least_steps
  let bad = bad + 1
end

* update instants of the carry records, in their order
let carry_codes = carry_count
print settle_lines carry_codes > kick_updates.txt
let record = 0
while record lt carry_count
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
let coarse_step = 0
let span_m = 0
let span_f = 0
if span_records eq 1
  let span_index = 0
  while span_index lt 5
    let code = span_list[span_index]
    if code eq 0
      let coarse_step = steps[0]
    else
      if code eq 16
        let coarse_step = steps[15]
      else
        let coarse_step = (steps[code - 1] + steps[code])/2
      end
    end
    let span_m = (f_m63[code] - f_m0[code])/coarse_step
    let span_f = (f_f127[code] - f_f0[code])/((f_m63[code] - f_m0[code])/63)
    if span_m lt medium_span
      let medium_span = span_m
    end
    if span_f lt fine_span
      let fine_span = span_f
    end
    * A bank reading is only checked to lie on the right side of mid-scale, or of fine 0.
    if f_m0[code] ge f_mid[code] or f_m63[code] le f_mid[code] or f_f127[code] le f_f0[code]
      let bad = bad + 1
      echo "bank order check failed at code $&code"
    end
    let span_index = span_index + 1
  end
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
  echo "ring_power_mw = $&ring_power_mw"

  * every trim code read at c_lo (tilt 8) and every tilt code read at c_hi (final trim), for the model's fit
  let j = 0
  while j lt 64
    if lo_seen[j] eq 1
      let f_a = lo_f[j]
      let f_b = lo_f_up[j]
      let step = f_b - f_a
      echo "trim pass trim $&j f $&f_a f_up $&f_b step $&step"
    end
    let j = j + 1
  end
  let j = 0
  while j lt 16
    if hi_seen[j] eq 1
      let f_a = hi_f[j]
      let f_b = hi_f_up[j]
      let step = f_b - f_a
      echo "tilt pass tilt $&j trim $&trim_code f $&f_a f_up $&f_b step $&step"
    end
    let j = j + 1
  end

  * ring node a3's and the ckv buffer input's running levels at the reading nearest 900 MHz, where the loop
  * bench starts its transistor runs
  let near = 0
  let n = 1
  while n lt n_tab
    if abs(tab_f[n] - 900e6) lt abs(tab_f[near] - 900e6)
      let near = n
    end
    let n = n + 1
  end
  let ring_mean_v = tab_ring[near]
  let buffer_mean_v = tab_buffer[near]
  echo "ring_mean_v = $&ring_mean_v"
  echo "buffer_mean_v = $&buffer_mean_v"
  if span_records eq 1
    let medium_step_mhz = (f_m63[c_mid] - f_m0[c_mid])/63e6
    let fine_step_mhz = (f_f127[c_mid] - f_f0[c_mid])/127e6
    echo "medium_span_steps = $&medium_span"
    echo "fine_span_steps = $&fine_span"
    echo "medium_step_mhz = $&medium_step_mhz"
    echo "fine_step_mhz = $&fine_step_mhz"

    * bank steps at each coarse code with bank readings
    * The ring's frequency per unit of current falls as its current rises, so the medium and fine steps
    * in MHz shrink towards the top codes. The behavioural oscillator takes them at its own coarse word.
    let span_index = 0
    while span_index lt 5
      let code = span_list[span_index]
      let medium_here = (f_m63[code] - f_m0[code])/63e6
      let fine_here = (f_f127[code] - f_f0[code])/127e6
      echo "medium_step_mhz_code$&code = $&medium_here"
      echo "fine_step_mhz_code$&code = $&fine_here"
      let span_index = span_index + 1
    end
  end
end
.endc

.end

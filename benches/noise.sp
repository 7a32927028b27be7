catch-step oscillator device noise at bias points of the cycle
* noise_inputs.sp, written by model/noise.py, holds the code levels, the ring node levels read from the
* kick run at each bias point, and one probe source into each net of the ring cell
.include noise_inputs.sp

* KLU breaks .noise, so the noise runs use the sparse solver
.options sparse

* supply through the package, with the IP's damped decoupling of vdda as in catch_step_analog
vsup sup 0 {vdd}
lpk sup vpk 1n
rpk vpk vdda 0.5
xdeca vdda 0 cap_cmim w=50u l=50u m=2
xdampa vdda dampa 0 rppd w=20u l=0.5u
xdeca_damped dampa 0 cap_cmim w=50u l=50u m=4

* oscillator at the codes under test
xbias vdda 0 bias_en bypass t0 t1 t2 t3 t4 t5 iref bias
xcoarse vdda 0 iref tilt0 tilt1 tilt2 tilt3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 ictl dco_coarse_dac
xmedium vdda 0 iref m0 m1 m2 m3 m4 m5 ictl dump dco_medium_dac
xfine vdda 0 iref f0 f1 f2 f3 f4 f5 f6 ictl dump dco_fine_dac
xring vdda 0 ictl ckv dco_ring
cckv ckv 0 40f $ retimer, vpa, tdc gate and output buffer inputs with their wires

* ring nodes held at one bias point of the cycle; the current noise into a1 is read as a voltage
* (vh2 is the nominal input that .noise asks for, its input-referred figures are not used)
.param hold_a1=0.6 hold_a2=0.6 hold_a3=0.6
vh1 xring.a1 0 {hold_a1}
vh2 xring.a2 0 dc {hold_a2} ac 1
vh3 xring.a3 0 {hold_a3}
hsense sense 0 vh1 1

* small extra control current, for the sign and size of a slow control change at a1
.param tune_current=0
itune 0 ictl {tune_current}

.control
set num_threads=1
set filetype=binary
setplot const
let point = 0
while point lt bias_points
  let level1 = a1_$&point
  let level2 = a2_$&point
  let level3 = a3_$&point
  alterparam hold_a1 = $&level1
  alterparam hold_a2 = $&level2
  alterparam hold_a3 = $&level3
  reset
  * one point per summary makes .noise keep each instance's contribution in the plot
  noise v(sense) vh2 dec 10 1e3 2e9 1
  setplot noise1
  wrdata noise_$&point onoise_spectrum
  write noise_devices_$&point
  destroy all

  * current into a1, then again with the control current raised by one step
  op
  let held = i(vh1)
  echo "noise_held_$&point = $&held"
  destroy all

  * signed transfer to a1 from a unit current into each net of the ring cell, at the probe frequency
  alter @vh2[acmag] = 0
  let probe = 0
  while probe lt probes
    alter iprobe$&probe acmag = 1
    ac lin 1 $&probe_hz $&probe_hz
    let into = real(i(vh1))
    let slot = point * probes + probe
    echo "noise_probe_$&slot = $&into"
    alter iprobe$&probe acmag = 0
    destroy all
    let probe = probe + 1
  end
  alterparam tune_current = $&tune_step_noise
  reset
  op
  let held = i(vh1)
  echo "noise_raised_$&point = $&held"
  destroy all
  alterparam tune_current = 0
  let point = point + 1
end
echo "noise_points = $&point"
.endc

.end

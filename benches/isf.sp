catch-step ring impulse sensitivity from small charge kicks
* isf_inputs.sp, written by model/noise.py, holds the code levels, the kick charge and spacing and the run length
.include isf_inputs.sp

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

* charge kicks into ring node a1, 20 ps triangles
* The spacing is not a whole number of periods, so successive kicks land at phases spread over the cycle.
ikick 0 xring.a1 pulse(0 {kick_charge/10p} {kick_first} 10p 10p 1f {kick_spacing})

* small extra control current for the tuning check, off during the kicks
.param tune_current=0
itune 0 ictl {tune_current}

.ic v(xring.a1)=0

.control
set num_threads=1
tran 1p $&t_stop_isf 0 $&t_max_isf
wrdata isf_wave.txt v(xring.a1) v(xring.a2) v(xring.a3)
let kicks_run = floor((t_stop_isf - kick_first_isf)/kick_spacing_isf) + 1
echo "isf_kicks = $&kicks_run"
destroy all

* the ring's frequency with the control current raised and lowered, without kicks
alterparam kick_charge = 0
alterparam tune_current = $&tune_step_isf
reset
tran 1p $&t_stop_tune 0 $&t_max_isf
wrdata tune_up.txt v(xring.a1)
destroy all
alterparam tune_current = -$&tune_step_isf
reset
tran 1p $&t_stop_tune 0 $&t_max_isf
wrdata tune_down.txt v(xring.a1)
echo "isf_tune_runs = 2"
.endc

.end

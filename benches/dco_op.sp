catch-step oscillator operating point at the preset codes
* the node voltages that the closed-loop run starts from; dco_op_inputs.sp, written by model/corner.py,
* holds the code levels, and the instance names follow catch_step_analog so that the nodes map one to one
.include dco_op_inputs.sp

vsup vdda 0 {vdd}
xbias vdda 0 bias_en t0 t1 t2 t3 t4 t5 iref bias
xcoarse vdda 0 iref tilt0 tilt1 tilt2 tilt3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 ictl dco_coarse_dac
xmedium vdda 0 iref m0 m1 m2 m3 m4 m5 ictl dco_medium_dac
xfine vdda 0 iref f0 f1 f2 f3 f4 f5 f6 ictl dco_fine_dac
xring vdda 0 ictl ckv dco_ring
cload ckv 0 40f

.control
op
print all
.endc
.end

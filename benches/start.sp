dco frequency at the closed loop's start words, at the loop deck's time step
* start_params.sp comes from model/corner.py: one 0/1 parameter a code bit, the ring's start levels and t_max
.include start_params.sp

* supply through the package, with the IP's damped decoupling of vdda as in catch_step_analog
vsup sup 0 {vdd}
lpk sup vpk 1n
rpk vpk vdda 0.5
xdeca vdda 0 cap_cmim w=50u l=50u m=2
xdampa vdda dampa 0 rppd w=20u l=0.5u
xdeca_damped dampa 0 cap_cmim w=50u l=50u m=4

* static codes through 1 kohm
ven ens 0 {vdd}
ren ens en 1k
vbypass bypasss 0 0
rbypass bypasss bypass 1k
vt0 t0s 0 {b_t0*vdd}
rt0 t0s t0 1k
vt1 t1s 0 {b_t1*vdd}
rt1 t1s t1 1k
vt2 t2s 0 {b_t2*vdd}
rt2 t2s t2 1k
vt3 t3s 0 {b_t3*vdd}
rt3 t3s t3 1k
vt4 t4s 0 {b_t4*vdd}
rt4 t4s t4 1k
vt5 t5s 0 {b_t5*vdd}
rt5 t5s t5 1k
vl0 l0s 0 {b_l0*vdd}
rl0 l0s l0 1k
vl1 l1s 0 {b_l1*vdd}
rl1 l1s l1 1k
vl2 l2s 0 {b_l2*vdd}
rl2 l2s l2 1k
vl3 l3s 0 {b_l3*vdd}
rl3 l3s l3 1k
vc0 c0s 0 {b_c0*vdd}
rc0 c0s c0 1k
vc1 c1s 0 {b_c1*vdd}
rc1 c1s c1 1k
vc2 c2s 0 {b_c2*vdd}
rc2 c2s c2 1k
vc3 c3s 0 {b_c3*vdd}
rc3 c3s c3 1k
vc4 c4s 0 {b_c4*vdd}
rc4 c4s c4 1k
vc5 c5s 0 {b_c5*vdd}
rc5 c5s c5 1k
vc6 c6s 0 {b_c6*vdd}
rc6 c6s c6 1k
vc7 c7s 0 {b_c7*vdd}
rc7 c7s c7 1k
vc8 c8s 0 {b_c8*vdd}
rc8 c8s c8 1k
vc9 c9s 0 {b_c9*vdd}
rc9 c9s c9 1k
vc10 c10s 0 {b_c10*vdd}
rc10 c10s c10 1k
vc11 c11s 0 {b_c11*vdd}
rc11 c11s c11 1k
vc12 c12s 0 {b_c12*vdd}
rc12 c12s c12 1k
vc13 c13s 0 {b_c13*vdd}
rc13 c13s c13 1k
vc14 c14s 0 {b_c14*vdd}
rc14 c14s c14 1k
vc15 c15s 0 {b_c15*vdd}
rc15 c15s c15 1k
vm0 m0s 0 {b_m0*vdd}
rm0 m0s m0 1k
vm1 m1s 0 {b_m1*vdd}
rm1 m1s m1 1k
vm2 m2s 0 {b_m2*vdd}
rm2 m2s m2 1k
vm3 m3s 0 {b_m3*vdd}
rm3 m3s m3 1k
vm4 m4s 0 {b_m4*vdd}
rm4 m4s m4 1k
vm5 m5s 0 {b_m5*vdd}
rm5 m5s m5 1k
vf0 f0s 0 {b_f0*vdd}
rf0 f0s f0 1k
vf1 f1s 0 {b_f1*vdd}
rf1 f1s f1 1k
vf2 f2s 0 {b_f2*vdd}
rf2 f2s f2 1k
vf3 f3s 0 {b_f3*vdd}
rf3 f3s f3 1k
vf4 f4s 0 {b_f4*vdd}
rf4 f4s f4 1k
vf5 f5s 0 {b_f5*vdd}
rf5 f5s f5 1k
vf6 f6s 0 {b_f6*vdd}
rf6 f6s f6 1k

* dco
xbias vdda 0 en bypass t0 t1 t2 t3 t4 t5 iref bias
xcoarse vdda 0 iref l0 l1 l2 l3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 ictl dco_coarse_dac
xmedium vdda 0 iref m0 m1 m2 m3 m4 m5 ictl dump dco_medium_dac
xfine vdda 0 iref f0 f1 f2 f3 f4 f5 f6 ictl dump dco_fine_dac
xring vdda 0 ictl ckv dco_ring
cckv ckv 0 40f $ retimer, vpa, tdc gate and output buffer inputs with their wires

* the ring node a3 and the ac-coupled buffer input start at their running means, so the ring starts
* within a few periods at its own frequency
.ic v(xring.a1)=0 v(xring.a3)={ring_ic} v(xring.bin)={buffer_ic}
.options klu

* The ring's period shortens by about 0.2 % as the time step falls from 40 ps to 20 ps, so the words are
* read at the loop deck's own step. CKV is read over 30 periods from 100 ns on: at ss the ring still
* slowed by 0.03 % from 20 to 80 ns, in this deck and in the loop's.
.csparam half = {vdd/2}
.tran 5p 140n 0 {t_max}
.control
set num_threads=1
run
meas tran e1 when v(ckv)=$&half rise=1 from=100n
meas tran e2 when v(ckv)=$&half rise=31 from=100n
let f_start_mhz = 30/(e2 - e1)/1e6
echo "f_start_mhz = $&f_start_mhz"
.endc
.end

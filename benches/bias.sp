bias testbench: trim steps through the closed bypass, and the bypass opening

* vdda through the package, with the IP's damped decoupling as in catch_step_analog
vsup sup 0 {vdd}
lpk sup vpk 1n
rpk vpk vdda 0.5
xdeca vdda 0 cap_cmim w=50u l=50u m=2
xdampa vdda dampa 0 rppd w=20u l=0.5u
xdeca_damped dampa 0 cap_cmim w=50u l=50u m=4
vdig vdig 0 {vdd}

* the logic's wait after a trim step, in reference cycles, which CAL_SETTLE in rtl/cs_pkg.sv must equal
* 320 cycles (6.4 us) hold the residue under half a count at every corner run, where the slow and cold die
* needs 298 and the ss corner 221 (doc/bias_settling.rst).
.param cal_settle = 320
.csparam wait_cycles = {cal_settle}

* words before and after the edge at tedge_at
.param trim_from = 32
.param trim_to = 32
.param bypass_from = 1
.param bypass_to = 1
.param tedge_at = 200n
.param tedge = 100p
.func bit(word, k) {floor(word/pow(2, k)) - 2*floor(word/pow(2, k + 1))}
.func level(word, k) {vdd*(1 - bit(word, k))}

* trim, bypass and enable from the logic's drivers: a source with real edges through 100 ohm into a kit
* inverter, whose output drives the bias cell's own input inverter and 10 fF of wire
vdt0 dt0 0 pwl(0 {level(trim_from, 0)} {tedge_at} {level(trim_from, 0)} {tedge_at + tedge} {level(trim_to, 0)})
vdt1 dt1 0 pwl(0 {level(trim_from, 1)} {tedge_at} {level(trim_from, 1)} {tedge_at + tedge} {level(trim_to, 1)})
vdt2 dt2 0 pwl(0 {level(trim_from, 2)} {tedge_at} {level(trim_from, 2)} {tedge_at + tedge} {level(trim_to, 2)})
vdt3 dt3 0 pwl(0 {level(trim_from, 3)} {tedge_at} {level(trim_from, 3)} {tedge_at + tedge} {level(trim_to, 3)})
vdt4 dt4 0 pwl(0 {level(trim_from, 4)} {tedge_at} {level(trim_from, 4)} {tedge_at + tedge} {level(trim_to, 4)})
vdt5 dt5 0 pwl(0 {level(trim_from, 5)} {tedge_at} {level(trim_from, 5)} {tedge_at + tedge} {level(trim_to, 5)})
vdby dby 0 pwl(0 {level(bypass_from, 0)} {tedge_at} {level(bypass_from, 0)} {tedge_at + tedge} {level(bypass_to, 0)})
vden den 0 0
.subckt driver in out vdig vss
rsrc in g 100
xn out g vss vss sg13_lv_nmos w=0.5u l=0.13u
xp out g vdig vdig sg13_lv_pmos w=1u l=0.13u
cw out vss 10f
.ends
xdt0 dt0 t0 vdig 0 driver
xdt1 dt1 t1 vdig 0 driver
xdt2 dt2 t2 vdig 0 driver
xdt3 dt3 t3 vdig 0 driver
xdt4 dt4 t4 vdig 0 driver
xdt5 dt5 t5 vdig 0 driver
xdby dby bypass vdig 0 driver
xden den en vdig 0 driver

* bank words of the trim search at c_lo (code 3, tilt 8, medium 32, fine 64), static through 1 kohm
vhigh high 0 {vdd}
vlow low 0 0
rc0 high c0 1k
rc1 high c1 1k
rc2 high c2 1k
rc3 low c3 1k
rc4 low c4 1k
rc5 low c5 1k
rc6 low c6 1k
rc7 low c7 1k
rc8 low c8 1k
rc9 low c9 1k
rc10 low c10 1k
rc11 low c11 1k
rc12 low c12 1k
rc13 low c13 1k
rc14 low c14 1k
rc15 low c15 1k
rl0 low l0 1k
rl1 low l1 1k
rl2 low l2 1k
rl3 high l3 1k
rm0 low m0 1k
rm1 low m1 1k
rm2 low m2 1k
rm3 low m3 1k
rm4 low m4 1k
rm5 high m5 1k
rf0 low f0 1k
rf1 low f1 1k
rf2 low f2 1k
rf3 low f3 1k
rf4 low f4 1k
rf5 low f5 1k
rf6 high f6 1k

* the bias with every gate on its unit line: the three banks
xbias vdda 0 en bypass t0 t1 t2 t3 t4 t5 iref bias
xcoarse vdda 0 iref l0 l1 l2 l3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 ictl dco_coarse_dac
xmedium vdda 0 iref m0 m1 m2 m3 m4 m5 ictl dump dco_medium_dac
xfine vdda 0 iref f0 f1 f2 f3 f4 f5 f6 ictl dump dco_fine_dac

* the ring's place on ictl
* The banks' current is read in vunit. A ring stage's nmos with gate and drain at vdda stands in for the ring,
* which conducts through one such stage at a time and holds ictl near the same level. The ring itself would
* need some 10^5 of its periods here, and its level only sets the cells' drains.
vunit ictl ictl_load 0
xload ictl_load vdda vdda 0 sg13_lv_nmos w=8u l=0.13u m=5
cwi ictl 0 20f

* gear, because trap rang by 1e-4 of the current from step to step, and tolerances that resolve 1e-6 of it
.options reltol=1e-5 vntol=1e-8 abstol=1e-14 method=gear maxord=2
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot const
let t_edge = 200e-9
let reference_period = 20e-9
let final = 0
let code = 0
let from_code = 0
let to_code = 0
echo "reference_period = $&reference_period" > bias_runs.txt
echo "edge_time = $&t_edge" >> bias_runs.txt

* trim steps with the bypass closed
* The search's first steps (32 to 16 and 48), the largest drop (32 to 0), the carry both ways and one LSB.
* Each step runs from the operating point at its first word, and an operating point at its second word gives
* the final current. The time step is bounded to a 3000th of the run.
let from_codes = vector(6)
let to_codes = vector(6)
compose from_codes values 32 32 32 31 32 20
compose to_codes values 16 48 0 32 31 21
let run_after = 30e-6
let step_count = 3000
let t_stop = t_edge + run_after
let t_max = run_after/step_count
echo "wait_cycles = $&wait_cycles" >> bias_runs.txt
let k = 0
while k lt 6
  let from_code = from_codes[k]
  let to_code = to_codes[k]
  alterparam trim_from = $&to_code
  alterparam trim_to = $&to_code
  reset
  op
  let final = i(vunit)
  destroy all
  alterparam trim_from = $&from_code
  reset
  save i(vunit) v(xbias.pf) v(iref)
  tran $&t_max $&t_stop 0 $&t_max
  let unit = i(vunit)
  let pf = v(xbias.pf)
  let line = v(iref)
  wrdata step_{$&k}.txt unit pf line
  destroy all
  echo "step_from_$&k = $&from_code" >> bias_runs.txt
  echo "step_to_$&k = $&to_code" >> bias_runs.txt
  echo "step_final_$&k = $&final" >> bias_runs.txt
  let k = k + 1
end
echo "steps = $&k" >> bias_runs.txt

* the opening, at the top trim and near the trims that the dco bench finds: about 53 slow and cold, 17 to 21 at
* the sign-off corners and about 3 fast and hot
let open_codes = vector(4)
compose open_codes values 63 53 21 3
let run_after = 300e-6
let step_count = 3000
let t_stop = t_edge + run_after
let t_max = run_after/step_count
alterparam bypass_to = 0
let k = 0
while k lt 4
  let code = open_codes[k]
  alterparam trim_from = $&code
  alterparam trim_to = $&code
  alterparam bypass_from = 0
  reset
  op
  let final = i(vunit)
  destroy all
  alterparam bypass_from = 1
  reset
  save i(vunit) v(xbias.pf) v(xbias.pd)
  tran $&t_max $&t_stop 0 $&t_max
  let unit = i(vunit)
  let pf = v(xbias.pf)
  let pd = v(xbias.pd)
  wrdata opening_{$&k}.txt unit pf pd
  destroy all
  echo "opening_trim_$&k = $&code" >> bias_runs.txt
  echo "opening_final_$&k = $&final" >> bias_runs.txt
  let k = k + 1
end
echo "openings = $&k" >> bias_runs.txt
.endc
.end

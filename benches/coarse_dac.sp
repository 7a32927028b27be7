coarse dac bench: nine codes up and down from c_mid, sinking from the ring's starving node

.include ../spice/bias.sp
.param t_up=15n t_down=105n

* supply through the package, with the IP's damped decoupling of vdda as in catch_step_analog
vsup sup 0 {vdd}
lpk sup vpk 1n
rpk vpk vdda 0.5
xdeca vdda 0 cap_cmim w=50u l=50u m=2
xdampa vdda dampa 0 rppd w=20u l=0.5u
xdeca_damped dampa 0 cap_cmim w=50u l=50u m=4

* bias at mid trim and tilt code 8, static through 1 kohm
ven ens 0 {vdd}
ren ens en 1k
vbypass bypasss 0 0
rbypass bypasss bypass 1k
vt5 t5s 0 {vdd}
rt5 t5s t5 1k
rt0 t0 0 1k
rt1 t1 0 1k
rt2 t2 0 1k
rt3 t3 0 1k
rt4 t4 0 1k
vl3 l3s 0 {vdd}
rl3 l3s l3 1k
rl0 l0 0 1k
rl1 l1 0 1k
rl2 l2 0 1k

* codes: c0 to c5 always on, c6 to c14 on from t_up to t_down, c15 off; 80 ps edges through 1 kohm
vlo los 0 {vdd}
rc0 los c0 1k
rc1 los c1 1k
rc2 los c2 1k
rc3 los c3 1k
rc4 los c4 1k
rc5 los c5 1k
vstep steps 0 pwl(0 0 {t_up} 0 {t_up + 80p} {vdd} {t_down} {vdd} {t_down + 80p} 0)
rc6 steps c6 1k
rc7 steps c7 1k
rc8 steps c8 1k
rc9 steps c9 1k
rc10 steps c10 1k
rc11 steps c11 1k
rc12 steps c12 1k
rc13 steps c13 1k
rc14 steps c14 1k
rc15 c15 0 1k

* dac sinking from the ring's starving node, its load; vmeas only reads iout
xbias vdda 0 en bypass t0 t1 t2 t3 t4 t5 iref bias
xdut vdda 0 iref l0 l1 l2 l3 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 iout dco_coarse_dac
vmeas ictl iout 0
xring vdda 0 ictl ckv dco_ring
cckv ckv 0 40f $ retimer, vpa, tdc gate and output buffer inputs with their wires, as in dco.sp

.ic v(xring.a1)=0.5

.control
set num_threads=1
tran 20p 215n 0 20p
let q = integ(i(vmeas))

* The ring's falling edges kick its starving node each cycle, and the cells' output conductance carries
* that ripple into iout, so every average runs over whole ring periods from the first rising edge of a3
* after its window starts. Each average is the running integral q of iout read at its two edges:
* meas avg snaps its ends to time points, and one 20 ps step of the 0.3 mA ripple at an end moved a
* two-period average by up to 2.6 uA, the whole 4 % band at ss_125C_1v14_bcs.
meas tran ring_hi max v(xring.a3) from=99n to=105n
meas tran ring_lo min v(xring.a3) from=99n to=105n
let ring_mid = (ring_hi + ring_lo)/2
* t_up and t_down as in .param
let t_up = 15e-9
let t_down = 105e-9
let window = 2e-9
let count = 42
let up = vector(42)
let down = vector(42)
* a failed meas keeps its previous value, so each edge is cleared first and a window without its
* edges leaves the bench without figures
let missing = 0
let k = 0
while k lt count
  let up_a = 0
  let up_b = 0
  let down_a = 0
  let down_b = 0
  let from_up = t_up + k*window
  let from_down = t_down + k*window
  meas tran up_a when v(xring.a3)=$&ring_mid rise=1 from=$&from_up
  meas tran up_b when v(xring.a3)=$&ring_mid rise=3 from=$&from_up
  meas tran down_a when v(xring.a3)=$&ring_mid rise=1 from=$&from_down
  meas tran down_b when v(xring.a3)=$&ring_mid rise=3 from=$&from_down
  meas tran q_up_a find q at=$&up_a
  meas tran q_up_b find q at=$&up_b
  meas tran q_down_a find q at=$&down_a
  meas tran q_down_b find q at=$&down_b
  if up_a lt from_up or up_b le up_a or down_a lt from_down or down_b le down_a
    let missing = missing + 1
  end
  let up[k] = (q_up_b - q_up_a)/(up_b - up_a)
  let down[k] = (q_down_b - q_down_a)/(down_b - down_a)
  let k = k + 1
end
meas tran high_a when v(xring.a3)=$&ring_mid rise=1 from=97n
meas tran high_b when v(xring.a3)=$&ring_mid rise=5 from=97n
meas tran low_a when v(xring.a3)=$&ring_mid rise=1 from=195n
meas tran low_b when v(xring.a3)=$&ring_mid rise=5 from=195n
meas tran start_a when v(xring.a3)=$&ring_mid rise=1 from=6n
meas tran start_b when v(xring.a3)=$&ring_mid rise=3 from=6n
meas tran q_high_a find q at=$&high_a
meas tran q_high_b find q at=$&high_b
meas tran q_low_a find q at=$&low_a
meas tran q_low_b find q at=$&low_b
meas tran q_start_a find q at=$&start_a
meas tran q_start_b find q at=$&start_b
* the start and high windows must end before the codes move (at ss_m40C_1v14 two periods from 9 ns
* ran past t_up and read 0.45 of a unit step high), and the ring has settled from the supply by 5 ns
if start_b gt t_up or high_b gt t_down
  let missing = missing + 1
end
let i_high = (q_high_b - q_high_a)/(high_b - high_a)
let i_low = (q_low_b - q_low_a)/(low_b - low_a)
let i_start = (q_start_b - q_start_a)/(start_b - start_a)
let unit = (i_high - i_low)/9
let band = 0.04*unit
let settle_up = 0
let settle_down = 0
let k = 0
while k lt count
  if abs(up[k] - i_high) gt band
    let settle_up = (k + 1)*window
  end
  if abs(down[k] - i_low) gt band
    let settle_down = (k + 1)*window
  end
  let k = k + 1
end
let settle_ns = settle_up*1e9
if settle_down gt settle_up
  let settle_ns = settle_down*1e9
end
let unit_step_ua = unit*1e6
let return_error_pct = 100*(i_low - i_start)/unit
if missing gt 0
  echo "Error: $&missing windows lack their ring edges"
end
if missing eq 0 and unit le 0
  echo "Error: the code step moves iout the wrong way"
end
if missing eq 0 and unit gt 0
  let settle_up_ns = settle_up*1e9
  let settle_down_ns = settle_down*1e9
  echo "unit_step_ua = $&unit_step_ua"
  echo "settle_up_ns = $&settle_up_ns"
  echo "settle_down_ns = $&settle_down_ns"
  echo "return_error_pct = $&return_error_pct"
  echo "settle_ns = $&settle_ns"
end
.endc

.end

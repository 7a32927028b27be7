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
tran 20p 195n 0 20p

* The ring's falling edges kick its starving node each cycle, and the cells' output conductance carries
* that ripple into iout, so every average runs over two whole ring periods from the first rising edge
* of a3 after its window starts.
meas tran ring_hi max v(xring.a3) from=99n to=105n
meas tran ring_lo min v(xring.a3) from=99n to=105n
let ring_mid = (ring_hi + ring_lo)/2
let window = 2e-9
let count = 42
let up = vector(42)
let down = vector(42)
let k = 0
while k lt count
  let from_up = 15e-9 + k*window
  let from_down = 105e-9 + k*window
  meas tran up_a when v(xring.a3)=$&ring_mid rise=1 from=$&from_up
  meas tran up_b when v(xring.a3)=$&ring_mid rise=3 from=$&from_up
  meas tran down_a when v(xring.a3)=$&ring_mid rise=1 from=$&from_down
  meas tran down_b when v(xring.a3)=$&ring_mid rise=3 from=$&from_down
  meas tran i_up avg i(vmeas) from=$&up_a to=$&up_b
  meas tran i_down avg i(vmeas) from=$&down_a to=$&down_b
  let up[k] = i_up
  let down[k] = i_down
  let k = k + 1
end
meas tran high_a when v(xring.a3)=$&ring_mid rise=1 from=97n
meas tran high_b when v(xring.a3)=$&ring_mid rise=5 from=97n
meas tran low_a when v(xring.a3)=$&ring_mid rise=1 from=187n
meas tran low_b when v(xring.a3)=$&ring_mid rise=5 from=187n
meas tran start_a when v(xring.a3)=$&ring_mid rise=1 from=9n
meas tran start_b when v(xring.a3)=$&ring_mid rise=3 from=9n
meas tran i_high avg i(vmeas) from=high_a to=high_b
meas tran i_low avg i(vmeas) from=low_a to=low_b
meas tran i_start avg i(vmeas) from=start_a to=start_b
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
if unit le 0
  echo "Error: the code step moves iout the wrong way"
else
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

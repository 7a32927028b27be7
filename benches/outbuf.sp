outbuf testbench

.include stub.sp
.param freq=900e6
.param tedge=60p

* vddd through the package
vsup sup 0 {vdd}
rpkg sup pkg 0.5
lpkg pkg vddd 1n
vss vss 0 0

* clock through a kit inverter, as from the ring's own buffer
* (the driver has its own supply so that power_mw holds buffer and stub alone)
vdrv vdrv 0 {vdd}
vclk src 0 pulse(0 {vdd} 0 {tedge} {tedge} {0.5/freq-tedge} {1/freq})
rclk src clkin 100
xndrv ckv clkin vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpdrv ckv clkin vdrv vdrv sg13_lv_pmos w=2u l=0.13u ng=1

* device and load
xdut vddd vss ckv ckout outbuf
xstub ckout vddd vss tile_stub

.control
set num_threads=1
let ok = 1

* duty at ckv and at the stub end over four cycles, after the supply lead has settled
foreach f 450e6 900e6
  alterparam freq=$f
  reset
  let period = 1/$f
  let tstop = 30*period
  let tstart = 22*period
  tran 2p $&tstop
  let half = 0.5*v(sup)[0]
  let duty = vector(2) - 1
  let k = 0

  foreach node ckv xstub.end
    let r0 = -1
    meas tran r0 when v($node)=$&half rise=1 td=$&tstart
    if r0 < 0
      let ok = 0
    end
    let tnext = r0
    let high = 0
    repeat 4
      let tf = -1
      meas tran tf when v($node)=$&half fall=1 td=$&tnext
      let tr = -1
      meas tran tr when v($node)=$&half rise=1 td=$&tf
      if tf <= tnext
        let ok = 0
      end
      if tr <= tf
        let ok = 0
      end
      let high = high + tf - tnext
      let tnext = tr
    end
    let span = tnext - r0
    if abs(span - 4*period) > 0.01*period
      let ok = 0
    end
    let duty[k] = 100*high/span
    let k = k + 1
  end

  * buffer and stub power over the same four cycles
  let iavg = 1
  meas tran iavg avg i(vsup) from=$&r0 to=$&tnext
  if iavg >= 0
    let ok = 0
  end
  let power = -1e3*iavg*v(sup)[0]

  * a failed measure leaves its figures unprinted
  let mhz = $f/1e6
  if ok > 0
    let duty_in = duty[0]
    let duty_end = duty[1]
    echo "duty_in_{$&mhz}_pct = $&duty_in"
    echo "duty_{$&mhz}_pct = $&duty_end"
    if mhz > 500
      echo "power_mw = $&power"
    end
  else
    echo "outbuf: a measure at $&mhz MHz failed"
  end
end
.endc
.end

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

  * 20 % to 80 % edges at the stub end over the same four cycles, the slowest of each kind
  let level_low = 0.2*v(sup)[0]
  let level_high = 0.8*v(sup)[0]
  let rise = 0
  let fall = 0
  let tcycle = r0
  repeat 4
    let fall_start = -1
    meas tran fall_start when v(xstub.end)=$&level_high fall=1 td=$&tcycle
    let fall_end = -1
    meas tran fall_end when v(xstub.end)=$&level_low fall=1 td=$&fall_start
    let rise_start = -1
    meas tran rise_start when v(xstub.end)=$&level_low rise=1 td=$&fall_end
    let rise_end = -1
    meas tran rise_end when v(xstub.end)=$&level_high rise=1 td=$&rise_start
    if fall_start <= tcycle
      let ok = 0
    end
    if fall_end <= fall_start
      let ok = 0
    end
    if rise_start <= fall_end
      let ok = 0
    end
    if rise_end <= rise_start
      let ok = 0
    end
    if fall_end - fall_start > fall
      let fall = fall_end - fall_start
    end
    if rise_end - rise_start > rise
      let rise = rise_end - rise_start
    end
    let tcycle = rise_end
  end
  let edge = rise
  if fall > rise
    let edge = fall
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
    let rise_ps = 1e12*rise
    let fall_ps = 1e12*fall
    let edge_ps = 1e12*edge
    echo "edge_rise_{$&mhz}_ps = $&rise_ps"
    echo "edge_fall_{$&mhz}_ps = $&fall_ps"
    echo "edge_{$&mhz}_ps = $&edge_ps"
    if mhz > 500
      echo "power_mw = $&power"
    end
  else
    echo "outbuf: a measure at $&mhz MHz failed"
  end
end
.endc
.end

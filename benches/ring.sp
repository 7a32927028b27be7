ring bench: unstarved frequency with ckv loaded by its next stages

* supply through the package, with the IP's damped decoupling of vdda as in catch_step_analog
vring supr 0 {vdd}
lpr supr vpr 1n
rpr vpr vddr 0.5
xdecr vddr 0 cap_cmim w=50u l=50u m=2
xdampr vddr dampr 0 rppd w=20u l=0.5u
xdecr_damped dampr 0 cap_cmim w=50u l=50u m=4
vlogic supd 0 {vdd}
rpd supd vddd 0.5

* starving node pulled to vss by a wide nmos, as if every bank cell were fully on
vprobe probes 0 {vdd}
rprobe probes probe 1k
xprobe ictl probe 0 0 sg13_lv_nmos w=400u l=0.13u

* ring
xring vddr 0 ictl ckv dco_ring

* next stages on ckv: the ckv inverters of retimer and vpa, the tdc's ckv gate and the output buffer's input
xrp rb ckv vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=4
xrn rb ckv 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=4
xvp vb ckv vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=4
xvn vb ckv 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=4
xtp tb ckv vddd vddd sg13_lv_pmos w=1.2u l=0.13u ng=4
xtn tb ckv 0 0 sg13_lv_nmos w=1.2u l=0.13u ng=4
xop ob ckv vddd vddd sg13_lv_pmos w=1.0u l=0.13u ng=1
xon ob ckv 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
cwire ckv 0 15f $ wire-load estimate between the blocks, as in catch_step_analog
crb rb 0 10f $ fan-out of each first inverter, estimated
cvb vb 0 10f
ctb tb 0 10f
cob ob 0 5f

.ic v(xring.a1)=0.5

.control
set num_threads=1
tran 1p 4n 0 4p
meas tran swing_hi max v(xring.a3) from=2n to=4n
meas tran swing_lo min v(xring.a3) from=2n to=4n
let v_mid = (swing_hi + swing_lo)/2
meas tran e1 when v(xring.a3)=$&v_mid rise=1 from=2n
meas tran e2 when v(xring.a3)=$&v_mid rise=4 from=2n
meas tran ckv_hi max v(ckv) from=2n to=4n
meas tran ckv_lo min v(ckv) from=2n to=4n
meas tran v_ctl avg v(ictl) from=2n to=4n
let unstarved_mhz = 3/(e2 - e1)/1e6
let ckv_swing_v = ckv_hi - ckv_lo
let ictl_v = v_ctl

* The ring runs far above the band here, where the ac-coupled ckv buffer is not meant to follow in full,
* so the figure is read on the ring node and ckv's swing is only printed.
echo "unstarved_mhz = $&unstarved_mhz"
echo "ckv_swing_v = $&ckv_swing_v"
echo "ictl_v = $&ictl_v"
.endc

.end

beh_dco carry kicks: the fine and medium major carries crossed up and down at 900 MHz

* bits through 1 kohm and 40 fF, as in the dco bench
* fine 63 to 64 at 20 ns and back at 60 ns, medium 31 to 32 at 100 ns and back at 140 ns
vsup vdda 0 1.2
vlow low 0 0
vf6 f6s 0 pulse(0 1.2 20n 40p 40p 40n 400n)
rf6 f6s f6 1k
cf6 f6 0 40f
vfl fls 0 pulse(1.2 0 20n 40p 40p 40n 400n)
rfl fls fl 1k
cfl fl 0 40f
vm5 m5s 0 pulse(0 1.2 100n 40p 40p 40n 400n)
rm5 m5s m5 1k
cm5 m5 0 40f
vml mls 0 pulse(1.2 0 100n 40p 40p 40n 400n)
rml mls ml 1k
cml ml 0 40f

* one oscillator with the kicks and its twin without them, on the same bits
xkicked vdda 0 low low low low low low low low low low low low low low low low ml ml ml ml ml m5 fl fl fl fl fl fl f6 ckv beh_dco
+ fc00=900e6 km=3e6 kf=0.1e6 vbit=1.2
+ kick_fine_up=-0.008 kick_fine_down=-0.012 kick_medium_up=-0.021 kick_medium_down=0.015
xplain vdda 0 low low low low low low low low low low low low low low low low ml ml ml ml ml m5 fl fl fl fl fl fl f6 ckv_plain beh_dco
+ fc00=900e6 km=3e6 kf=0.1e6 vbit=1.2
cckv ckv 0 10f
cckv_plain ckv_plain 0 10f

.options method=trap
.control
set num_threads=1
tran 5p 180n 0 5p
wrdata beh_dco_kick.txt v(ckv) v(ckv_plain)
.endc
.end

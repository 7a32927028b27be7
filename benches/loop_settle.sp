catch-step settling run with the behavioural dco and phase domain
* the fallback form of the closed-loop run: the real logic, a behavioural oscillator fitted to dco.sp at this
* corner, and the behavioural retimer, vpa and tdc inside the cosimulation; loop_params.sp comes from model/corner.py
.include loop_params.sp
.include loop_logic.sp
.include beh_dco.sp

* supplies through the package
vsup sup 0 {vdd}
rpkga sup pkga 0.5
lpkga pkga vdda 1n
rpkgd sup pkgd 0.5
lpkgd pkgd vddd 1n
cdeca vdda 0 100p
cdecd vddd 0 100p

* reference through a kit inverter pair
vref refsrc 0 pulse(0 {vdd} {fref_first} 60p 60p {10n-60p} 20n)
rref refsrc refin 100
xref1 refin refmid vddd 0 beh_inv wn=1u wp=2u
xref2 refmid fref vddd 0 beh_inv wn=2u wp=4u

* oscillator and its load
xdco vdda 0 c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 m0 m1 m2 m3 m4 m5 f0 f1 f2 f3 f4 f5 f6 ckv beh_dco fc00={beh_fc00} fc01={beh_fc01} fc02={beh_fc02} fc03={beh_fc03} fc04={beh_fc04} fc05={beh_fc05} fc06={beh_fc06} fc07={beh_fc07} fc08={beh_fc08} fc09={beh_fc09} fc10={beh_fc10} fc11={beh_fc11} fc12={beh_fc12} fc13={beh_fc13} fc14={beh_fc14} fc15={beh_fc15} fc16={beh_fc16} km={beh_km} kf={beh_kf} vbit={vdd}
+ kick_fine_up={beh_kick_fine_up} kick_fine_down={beh_kick_fine_down} kick_medium_up={beh_kick_medium_up} kick_medium_down={beh_kick_medium_down}
xload ckv ckv_load vddd 0 beh_inv wn=2u wp=4u

* register set-up clock for the logic, before the first reference edge
* the set-up clock starts high, so the logic sees an event at the operating point and drives its start
* words one output delay after the first time point instead of after the first set-up edge
vsetup setup_clk 0 pulse({vdd} 0 10p 5p 5p 25p 40p 80)

* phase-domain pins of the logic are unused here
rtq tqbus 0 1k
xlogic vddd vdda 0 fref ckv tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus tqbus
+ setup_clk c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 m0 m1 m2 m3 m4 m5 f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 t4 t5 tilt0 tilt1 tilt2 tilt3 bias_en bias_bypass vpa_rst_n loop_logic vlogic={vdd}

.options method=trap
.tran 5p {t_stop} 0 {t_max}
.control
run
wrdata ckv.txt v(ckv) v(fref)
.endc
.end

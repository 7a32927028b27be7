catch-step closed loop on transistors
* every analog block as transistors, the real logic in the cosimulation; loop_params.sp comes from
* model/corner.py, which also compiles ctl.vvp and writes regs.txt into the run folder
.include loop_params.sp
.include loop_logic.sp
.include catch_step_analog.sp
.include stub.sp

* supplies through the package, measured separately
vsupa supa 0 {vdd}
rpkga supa pkga 0.5
lpkga pkga vdda 1n
vsupd supd 0 {vdd}
rpkgd supd pkgd 0.5
lpkgd pkgd vddd 1n

* reference from a board buffer through its trace, into a kit inverter pair
vref refsrc 0 pulse(0 {vdd} {fref_first} 60p 60p {10n-60p} 20n)
rref refsrc refin 100
vrefbuf refbuf 0 {vdd}
xref1 refin refmid refbuf 0 beh_inv wn=1u wp=2u
xref2 refmid fref refbuf 0 beh_inv wn=2u wp=4u

* the IP, its output into the tile clock-tree stub
xana vdda vddd 0 fref ckv ckout
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 m0 m1 m2 m3 m4 m5 f0 f1 f2 f3 f4 f5 f6
+ t0 t1 t2 t3 t4 t5 tilt0 tilt1 tilt2 tilt3 bias_en bias_bypass vpa_rst_n
+ tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 tq16 tq17 tq18 tq19 tq20 tq21 tq22 tq23 tq24 tq25 tq26 tq27 tq28 tq29 tq30 tq31 tq32 tq33 tq34 tq35 tq36 tq37 tq38 tq39 tq40 tq41 tq42 tq43 tq44 tq45 tq46 tq47 tq48 tq49 tq50 tq51 tq52 tq53 tq54 tq55 tq56 tq57 tq58 tq59 tq60 tq61 tq62 tq63 tq64 tq65 tq66 tq67 tq68 tq69 tq70 tq71 tq72 tq73 tq74 tq75 tq76 tq77 tq78 tq79
+ vq0 vq1 vq2 vq3 vq4 vq5 vq6 vq7 sel catch_step_analog
xstub ckout vddd 0 tile_stub

* register set-up clock for the logic, before the first reference edge
* the set-up clock starts high, so the logic sees an event at the operating point and drives its start
* words one output delay after the first time point instead of after the first set-up edge
vsetup setup_clk 0 pulse({vdd} 0 10p 5p 5p 25p 40p 80)

xlogic vddd vdda 0 fref ckv tq0 tq1 tq2 tq3 tq4 tq5 tq6 tq7 tq8 tq9 tq10 tq11 tq12 tq13 tq14 tq15 tq16 tq17 tq18 tq19 tq20 tq21 tq22 tq23 tq24 tq25 tq26 tq27 tq28 tq29 tq30 tq31 tq32 tq33 tq34 tq35 tq36 tq37 tq38 tq39 tq40 tq41 tq42 tq43 tq44 tq45 tq46 tq47 tq48 tq49 tq50 tq51 tq52 tq53 tq54 tq55 tq56 tq57 tq58 tq59 tq60 tq61 tq62 tq63 tq64 tq65 tq66 tq67 tq68 tq69 tq70 tq71 tq72 tq73 tq74 tq75 tq76 tq77 tq78 tq79 vq0 vq1 vq2 vq3 vq4 vq5 vq6 vq7 sel setup_clk
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 c13 c14 c15 m0 m1 m2 m3 m4 m5 f0 f1 f2 f3 f4 f5 f6 t0 t1 t2 t3 t4 t5 tilt0 tilt1 tilt2 tilt3 bias_en bias_bypass vpa_rst_n loop_logic vlogic={vdd}

* bench driver cell
.subckt beh_inv in out vdd vss wn=1u wp=2u
xmp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmn out in vss vss sg13_lv_nmos w={wn} l=0.13u
.ends beh_inv

* start from the operating point at the preset codes, with no uic: the code nodes and one ring node
* (loop_ic.sp) are held only while ngspice finds it, so every decoupling capacitor and device starts settled
.include loop_ic.sp

* at ss the operating point failed, and so did source stepping alone; a tiny shunt on every node lets it
* converge at once, as in phase.sp
.option rshunt=1e12
.option gminsteps=0

* ngspice cuts trtol from 7 to 1 for a deck with XSPICE devices. Back at 7, the first 45 ns of this deck took
* 21 to 25 % less CPU at tt and ff, with CKV within 0.03 % and supply power within 0.4 % of the run at 1.
.option xtrtol=7
.options method=trap
.tran 5p {t_stop} 0 {t_max}
.control
run
wrdata ckv.txt v(ckv) v(fref)
wrdata supply.txt i(vsupa) i(vsupd)
rusage all
.endc
.end

* tile clock-tree stub, a bench load for outbuf

.subckt tile_stub in vdd vss

* stub's wire model: 1 mm of Metal3, 0.4 um wide, as three pi sections of 73.3 ohm and 47.6 fF
* r at 0.088 ohm/sq from the CONDUCTOR Metal3 line (RPSQ) of libs.tech/parasitics/itf/sg13g2_typ.itf
* c per um from the metal3 lines of libs.tech/magic/ihp-sg13g2-extract.tech: 11.994 aF/um2 of area and
* 31.352 aF/um of fringe per edge to substrate, plus 37.679 aF/um of sidewall to a quiet neighbour at
* minimum space on each side, 143 fF in all
cw0 in vss 23.8f
rw1 in w1 73.3
cw1 w1 vss 47.6f
rw2 w1 w2 73.3
cw2 w2 vss 47.6f
rw3 w2 end 73.3
cw3 end vss 23.8f

* clock-buffer inputs, 16 of the input inverter of sg13g2_buf_4
xnload load end vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 m=16
xpload load end vdd vdd sg13_lv_pmos w=1.68u l=0.13u ng=2 m=16

.ends tile_stub

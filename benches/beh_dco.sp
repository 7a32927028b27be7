* behavioural dco for the fallback settling run and for closing the loop before the transistor swap
* frequency from the per-code table measured by dco.sp at the corner, medium and fine from their steps at its coarse word
.subckt beh_dco vdda vss cb00 cb01 cb02 cb03 cb04 cb05 cb06 cb07 cb08 cb09 cb10 cb11 cb12 cb13 cb14 cb15 mb0 mb1 mb2 mb3 mb4 mb5 fb0 fb1 fb2 fb3 fb4 fb5 fb6 ckv
+ fc00=300000000 fc01=350000000 fc02=400000000 fc03=450000000 fc04=500000000 fc05=550000000 fc06=600000000 fc07=650000000 fc08=700000000 fc09=750000000 fc10=800000000 fc11=850000000 fc12=900000000 fc13=950000000 fc14=1000000000 fc15=1050000000 fc16=1100000000 km=3.125e6 kf=97.66e3 vbit=1.2
+ kick_fine_up=0 kick_fine_down=0 kick_medium_up=0 kick_medium_down=0

* tuning word to frequency in GHz, bits read as fractions of the bit level
bcoarse ncoarse 0 v = 1e-9*((fc00) + ((fc01-fc00)*v(cb00) + (fc02-fc01)*v(cb01) + (fc03-fc02)*v(cb02) + (fc04-fc03)*v(cb03) + (fc05-fc04)*v(cb04) + (fc06-fc05)*v(cb05) + (fc07-fc06)*v(cb06) + (fc08-fc07)*v(cb07) + (fc09-fc08)*v(cb08) + (fc10-fc09)*v(cb09) + (fc11-fc10)*v(cb10) + (fc12-fc11)*v(cb11) + (fc13-fc12)*v(cb12) + (fc14-fc13)*v(cb13) + (fc15-fc14)*v(cb14) + (fc16-fc15)*v(cb15))/(vbit))
bmedium nmedium 0 v = 1e-9*(km)*((1*v(mb0) + 2*v(mb1) + 4*v(mb2) + 8*v(mb3) + 16*v(mb4) + 32*v(mb5))/(vbit) - 32)
bfine nfine 0 v = 1e-9*(kf)*((1*v(fb0) + 2*v(fb1) + 4*v(fb2) + 8*v(fb3) + 16*v(fb4) + 32*v(fb5) + 64*v(fb6))/(vbit) - 64)

* phase steps at the banks' major carries, in cycles for each rise and fall of fb6 and mb5
* Each edge adds a frequency impulse whose integral is the step, as dco.sp measures it across the carry.
bkick nkick 0 v = 1e-9*((kick_fine_up)*max(ddt(v(fb6)), 0) - (kick_fine_down)*min(ddt(v(fb6)), 0) + (kick_medium_up)*max(ddt(v(mb5)), 0) - (kick_medium_down)*min(ddt(v(mb5)), 0))/(vbit)
bsum fghz 0 v = v(ncoarse) + v(nmedium) + v(nfine) + v(nkick)

* quadrature integrators with amplitude control, 1 nF each
cx x 0 1n
cy y 0 1n
bx 0 x i = 1n*(-6.283185307e9*v(fghz)*v(y) + 2e8*v(x)*(1 - v(x)*v(x) - v(y)*v(y)))
by 0 y i = 1n*( 6.283185307e9*v(fghz)*v(x) + 2e8*v(y)*(1 - v(x)*v(x) - v(y)*v(y)))

* limiter and a kit inverter pair for real edges
blim lim 0 v = v(vdda)*0.5*(1 + tanh(12*v(x)))
rlim lim lim_r 200
xbuf1 lim_r mid vdda vss beh_inv wn=1u wp=2u
xbuf2 mid ckv vdda vss beh_inv wn=2u wp=4u
.ic v(x)=1 v(y)=0
.ends beh_dco

.subckt beh_inv in out vdd vss wn=1u wp=2u
xmp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
xmn out in vss vss sg13_lv_nmos w={wn} l=0.13u
.ends beh_inv

outbuf bench measurements on synthetic clocks
.param freq=900e6

vsup sup 0 1.2
rload sup 0 1k
vckv ckv 0 pulse(0 1.2 0 50p 50p {0.5/freq-50p} {1/freq})
xstub tile_stub

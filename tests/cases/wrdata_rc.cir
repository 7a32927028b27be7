rc low-pass driven by a 100 MHz clock, source of the wrdata samples

vin in 0 pulse(0 1.2 1n 100p 100p 4.9n 10n)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
tran 0.5n 32n
wrdata wrdata_pairs.txt v(in) v(out)
set wr_vecnames
wrdata wrdata_pairs_names.txt v(in) v(out)
unset wr_vecnames
set wr_singlescale
wrdata wrdata_single.txt v(in) v(out)
set wr_vecnames
wrdata wrdata_single_names.txt v(in) v(out)
.endc
.end

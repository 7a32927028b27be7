.subckt plate vdd vss a
* one 50 um plate, well under the largest that one MIM device may be
xc a vss cap_cmim w=50u l=50u
.ends

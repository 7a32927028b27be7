.subckt catch_step_analog vdd vss a y
xplate vdd vss a plate
xcells vdd vss a y cells
xdec vdd vss cap_cmim w=100u l=100u
cw_a a vss 10f
.ends catch_step_analog

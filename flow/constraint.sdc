current_design catch_step_ctrl

# FREF, 50 MHz
create_clock -name fref -period 20.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks fref]
set_clock_transition 0.15 [get_clocks fref]

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# TDC word and the retimer's select
# The flop bank samples at FREF_D, about 2 ns after the rising FREF edge at tt (1.5 ns at ff, 2.8 ns at ss,
# scaled from the chain's stage delay), and its word moves 0.1 ns later. The logic captures it on the
# falling edge, so each path is checked from the rising FREF edge to the falling one.
set tdc_inputs [get_ports {tdc_q[*] vpa_sel}]
set_input_delay -clock fref -max 3.0 $tdc_inputs
set_input_delay -clock fref -min 1.5 $tdc_inputs

# VPA count
# The count latch opens at FREF_D and closes a few gates after CKR, which comes at most 6 ns after FREF at
# 450 MHz, and the count settles up to 2 ns after it.
set vpa_inputs [get_ports {vpa_q[*]}]
set_input_delay -clock fref -max 8.0 $vpa_inputs
set_input_delay -clock fref -min 1.5 $vpa_inputs

# register bus and reset, launched by the host on the rising FREF edge
set host_inputs [get_ports {reg_we reg_addr[*] reg_wdata[*] rst_n}]
set_input_delay -clock fref -max 4.0 $host_inputs
set_input_delay -clock fref -min 0.0 $host_inputs

# bank words
# The words leave on the falling edge and must settle at the banks 2 ns later, so the DCO runs on them for
# nearly all of the half period plus FREF_D that the loop delay counts. Each bit carries the largest binary
# cell's switches (64 of 0.3/0.13 um and the steering inverter, about 25 fF) and about 25 fF of wire.
set bank_outputs [get_ports {coarse[*] medium_code[*] fine[*] trim[*] tilt[*] bias_en bias_bypass vpa_rst_n}]
set_output_delay -clock fref -max 8.0 $bank_outputs
set_output_delay -clock fref -min 0.0 $bank_outputs
set_load 0.05 $bank_outputs

# read data and status to the host, due 6 ns after the falling edge
set host_outputs [get_ports {reg_rdata[*] status[*]}]
set_output_delay -clock fref -max 4.0 $host_outputs
set_output_delay -clock fref -min 0.0 $host_outputs

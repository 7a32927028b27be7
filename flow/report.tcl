# timing, power and area of the routed design, one section each, read by model/flow_report.py
set results $::env(RESULTS_DIR)
set platform $::env(PLATFORM_DIR)

# slow and fast are the flow's own corners; typical is added for power
define_corners slow fast typ
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  puts "== setup $corner"
  report_checks -path_delay max -corner $corner -group_path_count 1 -digits 4 -format full_clock_expanded
  puts "== hold $corner"
  report_checks -path_delay min -corner $corner -group_path_count 1 -digits 4 -format full_clock_expanded
}

# every cell pin's activity from the simulation of this netlist over a lock and two hops
read_vcd -scope tb_activity/dut $::env(ACTIVITY_VCD)
puts "== activity"
report_activity_annotation
puts "== power typ"
report_power -corner typ -digits 6

puts "== area"
report_design_area
puts "== end"

# The bank words must settle at the banks within 2 ns of the falling FREF edge at the pin. The balanced tree
# takes most of that at the slow corner, so the word registers are fed from buffers on the root inverter's own
# net instead, and hold repair pads what those registers launch into the tree.
set word_ports [get_ports {coarse[*] medium_code[*] fine[*] trim[*] tilt[*] bias_en bias_bypass vpa_rst_n}]
set block [ord::get_db_block]

# the inverter at the root of the logic's clock (cs_clock_root), which the tree hangs from
set root [$block findInst root.root]
if { $root == "NULL" } {
  error "word_clock: no root inverter root.root in the design"
}
if { ![string match sg13g2_inv_* [[$root getMaster] getName]] } {
  error "word_clock: root.root is a [[$root getMaster] getName], not an inverter"
}
set root_net [[[$root findITerm Y] getNet] getName]

# the register behind each word output
set registers {}
set names {}
foreach port $word_ports {
  set drivers [get_fanin -to $port -startpoints_only -only_cells -flat]
  if { [llength $drivers] != 1 } {
    error "word_clock: [get_full_name $port] is not driven by exactly one register"
  }
  set register [lindex $drivers 0]
  if { [get_full_name $register] ni $names } {
    lappend names [get_full_name $register]
    lappend registers $register
  }
}

# nearest-neighbour order, so each buffer serves registers that lie together
proc location { register } {
  set box [[sta::sta_to_db_inst $register] getBBox]
  return [list [expr { ([$box xMin] + [$box xMax]) / 2 }] [expr { ([$box yMin] + [$box yMax]) / 2 }]]
}

set remaining [lsort -command { apply { { a b } {
  expr { [lindex [location $a] 0] - [lindex [location $b] 0] }
} } } $registers]
set ordered [list [lindex $remaining 0]]
set remaining [lrange $remaining 1 end]
while { [llength $remaining] > 0 } {
  lassign [location [lindex $ordered end]] x0 y0
  set best 0
  set best_distance inf
  for { set i 0 } { $i < [llength $remaining] } { incr i } {
    lassign [location [lindex $remaining $i]] x y
    set distance [expr { abs($x - $x0) + abs($y - $y0) }]
    if { $distance < $best_distance } {
      set best $i
      set best_distance $distance
    }
  }
  lappend ordered [lindex $remaining $best]
  set remaining [lreplace $remaining $best $best]
}

# one buffer on the root net for every seven registers, at their centre
set units [expr { [$block getDbUnitsPerMicron] }]
set group 0
for { set first 0 } { $first < [llength $ordered] } { incr first 7 } {
  set members [lrange $ordered $first [expr { $first + 6 }]]
  set x 0
  set y 0
  set pins {}
  foreach register $members {
    lassign [location $register] mx my
    set x [expr { $x + $mx }]
    set y [expr { $y + $my }]
    set clock_pin [get_pins -of_objects $register -filter "lib_pin_name == CLK"]
    if { [llength $clock_pin] != 1 } {
      error "word_clock: [get_full_name $register] has no CLK pin"
    }
    lappend pins $clock_pin
  }
  set x [expr { $x / double([llength $members]) / $units }]
  set y [expr { $y / double([llength $members]) / $units }]
  insert_buffer -buffer_cell sg13g2_buf_8 -net $root_net -load_pins $pins -load_pins_on_diff_nets \
    -location [list $x $y] -buffer_name word_clock_$group -net_name word_clock_$group
  incr group
}
$root setDoNotTouch 0
puts "word_clock: $group buffers for [llength $registers] word registers"

# legalise, then repair setup and hold with the new latencies
detailed_placement
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose

# set by the caller: liberty_file, netlist_file, top, instance, input_slew, output_loads (port and load in
# pairs) and arcs (input and output pin in pairs)

read_liberty $liberty_file
read_verilog $netlist_file
link_design $top

set_input_transition $input_slew [all_inputs]
foreach {port load} $output_loads {
  set_load $load [get_ports $port]
}

report_check_types -max_slew -max_capacitance -verbose -max_count 1000 -digits 9

# the graph takes no slew from a latch's D to Q arc, so each arc is looked up on its own as well
foreach {from to} $arcs {
  puts "arc $from $to"
  report_dcalc -from $instance/$from -to $instance/$to -digits 9
}

puts "max_limits done"

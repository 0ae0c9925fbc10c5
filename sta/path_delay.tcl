# ------------------------------------------------------------------
# path_delay.tcl  Path delay of one port-to-port path
# ------------------------------------------------------------------
foreach name {liberty_file netlist_file top_module input_port output_port input_slew output_load net_loads} {
  if {![info exists $name]} {
    puts "operandarcs_path_error $name is not set"
    exit 1
  }
}

read_liberty $liberty_file
read_verilog $netlist_file
link_design  $top_module

# ------------------------------------------------------------------
# Constraints
# ------------------------------------------------------------------
# The clock only anchors the arrival times; the input edge sits at time 0.
create_clock -name reference -period 1000
set_input_delay       0 -clock reference [get_ports $input_port]
set_output_delay      0 -clock reference [get_ports $output_port]
set_input_transition  $input_slew        [get_ports $input_port]
set_load              $output_load       [get_ports $output_port]

# net_loads holds pairs of a capacitance and its nets, such as wire. A net
# that is not in the design stops the script, so a renamed net cannot drop
# its load without notice.
foreach {capacitance nets} $net_loads {
  if {[llength $nets] == 0} {
    puts "operandarcs_path_error net load $capacitance names no net"
    exit 1
  }
  foreach net $nets {
    set found [get_nets -quiet $net]
    if {[llength $found] != 1} {
      puts "operandarcs_path_error net $net not found"
      exit 1
    }
    set_load $capacitance $found
  }
}

# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------
# Arrival times are printed in seconds with full precision, one line per
# output edge, and a closing line marks a script that ran to its end.
foreach edge {rise fall} {
  set path_ends [find_timing_paths -${edge}_to [get_ports $output_port] -path_delay max]
  if {[llength $path_ends] != 1} {
    puts "operandarcs_path_error $edge [llength $path_ends] paths"
    continue
  }
  set path_end [lindex $path_ends 0]
  set startpoint [get_full_name [get_property $path_end startpoint]]
  puts [format "operandarcs_path %s %s %.9e" $edge $startpoint [$path_end data_arrival_time]]
}
puts "operandarcs_path_done"

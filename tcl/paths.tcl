read_liberty $liberty
read_verilog $netlist
link_design $top
set_cmd_units -time ns -capacitance pF

set_input_transition $input_slew_ns [all_inputs]
puts "settings input_slew_ns $input_slew_ns"
foreach {port load} $loads {
  set_load $load [get_ports $port]
  puts "load $port $load"
}

# Each path is timed under case analysis of its side inputs, so its delay comes from the arc whose
# `when` holds. OpenSTA 3.1.0 still merges into a stage output the slews of every arc into it. Arcs
# from the held inputs carry no edge in the simulated path and are disabled. The arcs of the path's
# own input whose `when` is false are left enabled, and their slews stay merged.
foreach path $paths {
  lassign $path name edge from to side held
  foreach {pin value} $side {
    set_case_analysis $value [get_ports $pin]
  }
  foreach {instance pin output} $held {
    set_disable_timing -from $pin -to $output [get_cells $instance]
  }
  set ends [find_timing_paths -unconstrained -from [get_ports $from] -${edge}_to [get_ports $to]]
  if {[llength $ends] != 1} {
    puts "missing $name $edge"
  } else {
    puts "path $name $edge"
    set points [get_property [lindex $ends 0] points]
    foreach point $points {
      puts "point [get_full_name [get_property $point pin]] [$point edge] [get_property $point arrival]"
    }
    puts "arrival $name $edge [get_property [lindex $points end] arrival]"
  }
  foreach {pin value} $side {
    unset_case_analysis [get_ports $pin]
  }
  foreach {instance pin output} $held {
    unset_disable_timing -from $pin -to $output [get_cells $instance]
  }
}
puts "done"

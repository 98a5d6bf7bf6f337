# Time the chains and the adder of one point
#
# Run as: sta -no_init -no_splash -exit tcl/time_paths.tcl
# with the environment variables below set. Ebcor reads the paths from
# standard output between the "ebcor report" lines.

foreach name {EBCOR_LIBERTY EBCOR_NETLIST EBCOR_TOP EBCOR_SLEW EBCOR_LOAD EBCOR_MODE} {
  if {![info exists ::env($name)]} {
    error "time_paths.tcl: $name is not set"
  }
}
set mode $::env(EBCOR_MODE)
set digits 5

# Design and constraints
read_liberty $::env(EBCOR_LIBERTY)
read_verilog $::env(EBCOR_NETLIST)
link_design $::env(EBCOR_TOP)

# Use a virtual clock so that each path from an input to an output is timed
create_clock -name virtual -period 1000
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition $::env(EBCOR_SLEW) [all_inputs]
set_load $::env(EBCOR_LOAD) [all_outputs]

# Under a path's own vector every other primary input is a constant, so that
# OpenSTA propagates it and disables the arcs whose when is false.
if {$mode == "case"} {
  foreach name {EBCOR_CASE EBCOR_THROUGH} {
    if {![info exists ::env($name)]} {
      error "time_paths.tcl: $name is not set"
    }
  }
  foreach {port value} $::env(EBCOR_CASE) {
    set_case_analysis $value [get_ports $port]
  }
}

# Leave the default arcs of a pin with when arcs out of the chains. Their side
# inputs are tied, so the when arc that holds is known, and a default arc takes
# the largest value over its side states instead of the tied one. OpenSTA's own switch,
# sta_cond_default_arcs_enabled, also drops the plain arcs of the cell's other
# pins (a21oi_1 A1 when B1 has when arcs), so each edge is disabled by name.
if {$mode == "chains"} {
  set pairs [dict create]
  foreach instance [get_cells *] {
    foreach edge [concat {*}[get_timing_edges -of_objects $instance]] {
      set name [get_property $edge full_name]
      dict lappend pairs "[lindex $name 0] [lindex $name 2]" $edge
    }
  }
  dict for {pair edges} $pairs {
    set defaults {}
    set conditional 0
    foreach edge $edges {
      if {[regexp {^\S+ -> \S+ \S+$} [get_property $edge full_name]]} {
        lappend defaults $edge
      } else {
        incr conditional
      }
    }
    if {$conditional > 0} {
      foreach edge $defaults {
        set_disable_timing $edge
      }
    }
  }
}

# Disable every edge whose when condition the tied inputs make false. OpenSTA
# lists such edges as disabled by constant, but still takes the slew at their
# output from them, which gives a chain stage the slew of the other side state.
with_output_to_variable disabled { report_disabled_edges }
foreach line [split $disabled "\n"] {
  if {[regexp {^(\S+) (\S+) (\S+) when: (\S+) constant} $line -> instance from to cond]} {
    foreach edge [get_timing_edges -from [get_pins $instance/$from] -to [get_pins $instance/$to]] {
      if {[lindex [get_property $edge full_name] end] == $cond} {
        set_disable_timing $edge
      }
    }
  }
}

# Under a vector, OpenSTA also lists as disabled by a constant the default arc of
# a pin whose side inputs are constant, and each arc from a constant input, with
# no when, and still takes the slew at their output from them (a constant B of
# xnor2_1 would give Y the slew of its B arc). Each such edge is disabled by name.
if {$mode == "case"} {
  foreach line [split $disabled "\n"] {
    if {[regexp {^(\S+) (\S+) (\S+) constant} $line -> instance from to]} {
      foreach edge [get_timing_edges -from [get_pins $instance/$from] -to [get_pins $instance/$to]] {
        if {[regexp {^\S+ -> \S+ \S+$} [get_property $edge full_name]]} {
          set_disable_timing $edge
        }
      }
    }
  }
}

proc report_one {name args} {
  puts "ebcor report begin $name"
  report_checks -path_delay max -format full -fields {slew cap input_pins} -digits $::digits {*}$args
  puts "ebcor report end $name"
}

if {$mode == "chains"} {
  # Both edges of every chain, from its input port to its output port
  foreach port [get_ports -quiet in_*] {
    set chain [string range [get_name $port] 3 end]
    report_one "$chain rise" -rise_from [get_ports in_$chain] -to [get_ports out_$chain]
    report_one "$chain fall" -fall_from [get_ports in_$chain] -to [get_ports out_$chain]
  }
} elseif {$mode == "adder"} {
  foreach name {EBCOR_PATHS EBCOR_SDF} {
    if {![info exists ::env($name)]} {
      error "time_paths.tcl: $name is not set"
    }
  }
  set count $::env(EBCOR_PATHS)
  report_one "adder" -group_path_count $count -endpoint_path_count $count

  # Write the SDF, read it back and time the worst path again
  write_sdf -digits $digits $::env(EBCOR_SDF)
  read_sdf $::env(EBCOR_SDF)
  report_one "adder sdf" -group_path_count 1
} elseif {$mode == "case"} {
  # The one path, pin by pin with its edges, from its start port to its end port
  set points $::env(EBCOR_THROUGH)
  set last [expr {[llength $points] - 2}]
  set args {}
  for {set k 0} {$k <= $last} {incr k 2} {
    set name [lindex $points $k]
    set edge [lindex $points [expr {$k + 1}]]
    if {$k == 0} {
      lappend args -${edge}_from [get_ports $name]
    } elseif {$k == $last} {
      lappend args -${edge}_to [get_ports $name]
    } else {
      lappend args -${edge}_through [get_pins $name]
    }
  }
  report_one "case" {*}$args
} else {
  error "time_paths.tcl: unknown mode $mode"
}
puts "ebcor time_paths done"

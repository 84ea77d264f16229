# Sequencer figures

proc setting {name} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "figures: $name is not set"
  }
  return $::env($name)
}

# Load the design at one corner
# A netlist is linked on the cells' LEF and timed without wires, which the tests of this file use.
proc load_corner {} {
  read_liberty [setting FIGURE_LIB]
  set design [setting FIGURE_DESIGN]
  if {[file extension $design] eq ".odb"} {
    read_db $design
  } else {
    foreach lef [setting FIGURE_LEFS] {
      read_lef $lef
    }
    read_verilog $design
    link_design [file rootname [file tail $design]]
  }
  read_sdc [setting FIGURE_SDC]
  set_propagated_clock [all_clocks]
}

# Extract the wires at the corner's RC
proc extract_corner {} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file [setting FIGURE_RULES]
  write_spef [setting FIGURE_SPEF]
  read_spef [setting FIGURE_SPEF]
  report_parasitic_annotation -report_unannotated
}

# Print the worst slack of one check
proc print_slack {check} {
  set side [dict get {setup max hold min} $check]
  report_checks -path_delay $side -format full_clock_expanded -fields {slew cap fanout} -digits 3
  set slack [worst_slack -$side]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "figures: no constrained $check path"
  }
  puts [format "%s_slack_ns = %.3f" $check $slack]
}

# Print the router's final violation count
# The count must come before the router's last completion line, so a log cut short never gives an earlier one.
proc print_route_violations {} {
  set log [setting FIGURE_LOG]
  set file [open $log]
  set text [read $file]
  close $file
  set done [string last {[INFO DRT-0198] Complete detail routing.} $text]
  if {$done < 0} {
    error "figures: $log has no completed detailed route"
  }
  if {[string first "Number of violations" $text $done] >= 0} {
    error "figures: $log has a violation count after the last completed route"
  }
  set counts [regexp -all -inline -line {^\[INFO DRT-0199\] +Number of violations = (\d+)\.$} [string range $text 0 $done]]
  if {![llength $counts]} {
    error "figures: $log has no violation count"
  }
  puts "route_violations = [lindex $counts end]"
}

switch [setting FIGURE] {
  setup -
  hold {
    load_corner
    if {[info exists ::env(FIGURE_RULES)]} {
      extract_corner
    }
    check_setup -verbose
    print_slack $::env(FIGURE)
  }
  route {
    print_route_violations
  }
  default {
    error "figures: FIGURE must be setup, hold or route"
  }
}

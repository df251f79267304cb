# ROUTED DESIGN AT ONE CORNER
read_liberty $::env(FIGRIX_LIB)
read_db $::env(FIGRIX_ODB)
set ::clock_tree_built 1
source $::env(FIGRIX_SDC)

# The flow's SPEF names the tree's bracketed nets so that read_spef misses
# them, so the routed nets are extracted again here with the same rules.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FIGRIX_RCX_RULES)

proc worst_slack {delay args} {
  set worst ""
  foreach path [find_timing_paths -path_delay $delay -group_path_count 1 {*}$args] {
    set slack [get_property $path slack]
    if {$worst eq "" || $slack < $worst} { set worst $slack }
  }
  if {$worst eq ""} { error "no $delay path for $args" }
  return [format %.3f $worst]
}

puts "== corner $::env(FIGRIX_CORNER)"
puts "liberty [file tail $::env(FIGRIX_LIB)]"

# WORST SLACK
puts "== setup"
report_worst_slack -max -digits 3
puts "== hold"
report_worst_slack -min -digits 3

# CAPTURE AND HOPS
set latch_inputs [get_ports {d0[*] d1[*] d2[*] d3[*]}]
set hop_starts [get_clocks {ck_capture0 ck_capture1 ck_capture2 ck_capture3 ck1 ck2}]
set hop_ends [get_clocks {ck0 ck1 ck2}]
puts "== paths"
puts "capture setup [worst_slack max -from $latch_inputs]"
puts "capture hold [worst_slack min -from $latch_inputs]"
puts "hop setup [worst_slack max -from $hop_starts -to $hop_ends]"
puts "hop hold [worst_slack min -from $hop_starts -to $hop_ends]"

# CLOCK TREES
puts "== latency"
report_clock_latency -digits 3
report_checks -from $latch_inputs -path_delay min_max -format full_clock_expanded -digits 3

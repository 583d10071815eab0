set results $::env(FLOW_RESULTS)

define_corners slow fast typical
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_liberty -corner typical $::env(TYPICAL_LIB)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# CONSTRAINTS AND LIMITS
# check_setup prints nothing when every port and endpoint is constrained.
puts "check_setup begin"
check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock -unconstrained_endpoints -loops -generated_clocks
puts "check_setup end"
puts "figure electrical_violations [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]"

# WORST SLACK
# One path is found for each path group, so the worst is taken over the groups.
foreach scene {slow fast} {
  foreach delay {max min} {
    set worst ""
    foreach path [find_timing_paths -path_delay $delay -scenes $scene] {
      set slack [get_property $path slack]
      if { $worst eq "" || $slack < $worst } {
        set worst $slack
      }
    }
    puts "figure ${scene}_${delay}_slack $worst"
  }
}

# CLOCK TO OUTPUT
# Arrival at each output port from the clock edge at the clk pin, tree included.
proc arrival { port delay scene } {
  set path [lindex [find_timing_paths -to $port -path_delay $delay -scenes $scene] 0]
  return [get_property [lindex [get_property $path points] end] arrival]
}

set word {samp amp res first samp_held res_held parity}
foreach scene {slow fast} {
  set latest 0
  set word_latest 0
  set word_earliest ""
  foreach port [get_ports -filter "direction == output" *] {
    set name [get_full_name $port]
    set late [arrival $port max $scene]
    set early [arrival $port min $scene]
    puts [format "%s %-10s %.3f to %.3f ns" $scene $name $early $late]
    set latest [expr {max($latest, $late)}]
    if { [lsearch -exact $word $name] >= 0 } {
      set word_latest [expr {max($word_latest, $late)}]
      if { $word_earliest eq "" || $early < $word_earliest } {
        set word_earliest $early
      }
    }
  }
  puts "figure ${scene}_clk_to_out $latest"
  puts "figure ${scene}_word_spread [expr {$word_latest - $word_earliest}]"
}

# POWER
read_vcd -scope activity_tb/dut $::env(ACTIVITY_VCD)
report_activity_annotation
report_power -scene typical

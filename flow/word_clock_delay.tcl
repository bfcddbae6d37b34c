# Word clock delay after the clock tree

# The word domain reads the handed-over word three clk_div periods after it was loaded, and the
# CDR's path from that word to the interpolator controls needs more at the slow corner. Buffers
# between the divider and the word clock's tree move every word-clock edge later, the outputs'
# and the host port's reference with them, until that crossing meets setup. Its hold check has
# one clk_div period to give.
set divider [get_cells {deser.word_clk$*} -filter "ref_name =~ DFF*"]
set divider_output [get_pins -of_objects $divider -filter "direction == output"]
set handover [get_cells {deser.word_data[*]$* deser.word_error[*]$*} -filter "ref_name =~ DFF*"]
set delay_cell [lindex [get_lib_cells */BUFx2_ASAP7_75t_SL] 0]
set delay_target 30
set delay_limit 64

proc crossing_slack { handover } {
  set path [lindex [find_timing_paths -from $handover -path_delay max -sort_by_slack] 0]
  return [sta::time_sta_ui [$path slack]]
}

# Add delay buffers at the divider, three quarters of what the mean gain so far asks for at a
# time, because the first buffer gains less than the later ones.
set location [[[ord::get_db_block] findInst [get_full_name $divider]] getLocation]
set location [list [ord::dbu_to_microns [lindex $location 0]] [ord::dbu_to_microns [lindex $location 1]]]
set buffers 0
estimate_parasitics -placement
set slack [crossing_slack $handover]
set before $slack
puts "word clock delay: crossing slack [format %.1f $slack] ps before"
while { $slack < $delay_target && $buffers < $delay_limit } {
  if { $buffers == 0 } {
    set step 1
  } else {
    set gain [expr { max(1.0, ($slack - $before) / $buffers) }]
    set step [expr { min($delay_limit - $buffers, max(1, int(0.75 * ($delay_target - $slack) / $gain))) }]
  }
  for { set k 0 } { $k < $step } { incr k } {
    insert_buffer -buffer_cell $delay_cell -net [get_nets -of_objects $divider_output] \
      -buffer_name word_clock_delay_$buffers -location $location
    incr buffers
  }
  estimate_parasitics -placement
  set slack [crossing_slack $handover]
}
puts "word clock delay: $buffers buffers, crossing slack [format %.1f $slack] ps"
if { $slack < $delay_target } {
  error "word clock delay: $delay_limit buffers leave the crossing at [format %.1f $slack] ps"
}

# legalise, then repair as the stock step would
detailed_placement
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose

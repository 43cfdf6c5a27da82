# The gated clocks skip the tree builder, because three gates with a tree
# after each take most of a period at the slow corner. gclk drives its
# registers straight from gate_frame's nor and inverter, count_clk drives the
# count, step_clk drives the five gates after it and the copy of stage 31, and
# each bank's gate drives its eight stages.

proc place_of {instance} {
  set origin [[[ord::get_db_block] findInst $instance] getLocation]
  return [list [ord::dbu_to_microns [lindex $origin 0]] [ord::dbu_to_microns [lindex $origin 1]]]
}

# The copy of stage 31, clocked a gate after gclk, clears log_end_n
# on gclk.
# A small delay on the clock of log_end_n alone shares the slack of that path
# with the paths from log_end_n to gate_step and ramp_run.
set log_end_n [get_cells log_end_n*]
insert_buffer -buffer_cell sky130_fd_sc_hd__clkbuf_1 -net gclk \
  -load_pins [get_pins -of_objects $log_end_n -filter "name == CLK"] \
  -buffer_name log_end_clock_delay -net_name gclk_log_end \
  -location [place_of [get_full_name $log_end_n]]

# gclk's inverter stays whole: cloned beside each register, as the flow's
# CTS step does with clock inverters, its copies load the frame gate's nor,
# whose slow rise then ends gclk's low phase early.
set_dont_touch [get_cells gate_frame_drive]

set_cts_config -skip_nets {gclk_n gclk gclk_log_end count_clk step_clk bank_clk[0] bank_clk[1] bank_clk[2] bank_clk[3] cal_clk}

current_design tac_seq
source /opt/signoff/sdc.tcl

set period 2.0
create_clock -name clk -period $period [get_ports clk]

# Time the set and clear pins by recovery and removal, and through their arcs
# to Q, so that start reaches the registers that track_run feeds once set.
set ::sta_recovery_removal_checks_enabled 1
set ::sta_preset_clear_arcs_enabled 1

set inputs  [get_ports {rst_n start stop mode[*] cal[*]}]
set statics [get_ports {mode[*] cal[*]}]
set outputs [all_outputs]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 $outputs
# ramp_en drives the 32 ramp units, two gates each, along the ramp
set_load 0.100 [get_ports ramp_en]

# Inputs count from the clock pin, because gate_frame takes start right there.
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# The ramp and the core take the outputs without a clock of their own, so the
# outputs settle within a fifth of the period either side of the mean clock
# arrival at the registers.
set outside [at_mean_arrival clk]
set_output_delay {*}$outside -max [expr {0.2 * $period}] $outputs
set_output_delay {*}$outside -min [expr {0.2 * $period}] $outputs

# stop changes while both clock gates are closed, so no gated edge comes near
# its release. rst_n is released between frames, with start low and every
# register on gclk already holding on its D input the value that its clear or
# set holds, so an edge beside the release changes none of them. Their
# recovery stays timed, their removal is not.
set_false_path -hold -from [get_ports {rst_n stop}]

# gate_frame is open while rst_n is low. Its release closes the gate, and
# should it do so after clk has fallen, gclk rises once more, on which every
# register holds its value as above.
set_false_path -rise_from [get_ports rst_n] -to [get_pins gate_frame/B_N]

# track_run is set by start with rst_n high, and rst_n is released with start
# low, so the release never sets it.
set_false_path -rise_from [get_ports rst_n] -through [get_pins {track_run*/SET_B}]

# mode and cal are static during a frame and change only while both clock
# gates are closed, so no register samples them near a change. Their paths to
# fe_stop and fe_cal keep their setup check, which also keeps fe_cal, driven
# by mode[1] alone, constrained.
set_false_path -setup -from $statics -to [all_registers -data_pins]
set_false_path -hold -from $statics

# Asserting rst_n holds every register in reset or in clear through its set
# or clear pin, so what the assertion passes on to data inputs and clock-gate
# enables can't change any register.
set_false_path -fall_from [get_ports rst_n]

# track_run's data input is 1 for as long as start sets it, so the release of
# the set can't change it.
set_false_path -hold -from [get_ports start] -to [get_pins {track_run*/SET_B}]

# start releases the clear of the count through track_run while the count's
# clock gate is still closed, and that gate opens only behind track_run, so no
# count-clock edge comes near the release. Its recovery stays timed, its
# removal is not.
set_false_path -hold -from [get_ports start] -to [get_pins {count*/RESET_B shot_next*/RESET_B}]

# cal_group and cal_stop are cleared with the stages
set stage_clears [get_pins {step*/RESET_B cal_group*/RESET_B cal_stop*/RESET_B}]

# start releases the clear of the stages while gate_step is closed, and the
# step clock's first edge is the shot, fourteen gated edges later. Their
# recovery from start stays timed, their removal is not.
set_false_path -hold -from [get_ports start] -to $stage_clears

# ramp_run rises while track_run holds stage_run high, so its rise never
# releases the stages' clear.
set_false_path -hold -from [get_cells ramp_run*] -to $stage_clears

# track_run is cleared only on the edge after arm. On that same edge count
# wraps from 15 to 0 and shot stays low, ramp_run, already high, holds
# frame_en and stage_run, and pretrack is already low, so the clocked fall of
# track_run changes nothing downstream.
set_false_path -from [get_cells track_run*]

# start falls one period after it rose, while track_run, which it set, holds
# frame_en, so its fall never reaches gate_frame's enable.
set_false_path -fall_from [get_ports start] -to [get_pins gate_frame/B_N]

# start is one period wide, so it holds frame_en itself, and track_run's set,
# through the first gated edge. track_run, once set, has to hold the enable
# and its own data input only from the second edge on.
set through_track_run [get_pins {track_run*/Q}]
set track_run_held [get_pins {gate_frame/B_N track_run*/D}]
set_multicycle_path 2 -setup -from [get_ports {rst_n start}] -through $through_track_run -to $track_run_held
set_multicycle_path 1 -hold -from [get_ports {rst_n start}] -through $through_track_run -to $track_run_held

# ramp_run falls one edge after log_end. On the edge after that every register
# on gclk already holds its next value, so frame_en may take a second period to
# close gate_frame.
set_multicycle_path 2 -setup -from [get_cells ramp_run*] -to [get_pins gate_frame/B_N]
set_multicycle_path 1 -hold -from [get_cells ramp_run*] -to [get_pins gate_frame/B_N]

# The fall of ramp_run also clears the stages. ramp_en falls on the same edge,
# so the ramp no longer takes the stages, and log_end, already set, keeps its
# value when step[31] drops. The front end acts on the rise of fe_stop alone,
# and no step-clock edge follows to sample the cleared cal_group. The clear
# may take a second period.
set_multicycle_path 2 -setup -from [get_cells ramp_run*] -through $stage_clears
set_multicycle_path 1 -hold -from [get_cells ramp_run*] -through $stage_clears

# A bank's clock gate opens two step-clock edges before the edge that sets its
# first stage, and its stages take a 1 only from that edge on, so the gate may
# open on either edge. It closes after its last stage has risen, when every
# stage of the bank holds 1 and a later edge changes none of them. Its enable
# may take two periods.
set bank_gates [get_pins {stage_bank*gate_bank/GATE}]
set_multicycle_path 2 -setup -to $bank_gates
set_multicycle_path 1 -hold -to $bank_gates

# variation
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

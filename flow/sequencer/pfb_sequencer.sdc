current_design pfb_sequencer

set period 5.0
if {[info exists ::env(SEQUENCER_PERIOD_NS)]} { set period $::env(SEQUENCER_PERIOD_NS) }
set half [expr {$period / 2.0}]
set gap 0.3

# CLOCKS
# phi1 and phi2 are the two non-overlapping phases of one clock, so they
# rise half a period apart and each stays high for half a period less the gap.
create_clock -name phi1 -period $period -waveform [list 0 [expr {$half - $gap}]] [get_ports phi1]
create_clock -name phi2 -period $period -waveform [list $half [expr {$period - $gap}]] [get_ports phi2]

# The gaps of the two phases can differ by 0.3 ns, which moves one rising
# edge against the other by as much, so it is taken off every phase change.
set_clock_uncertainty -setup 0.3 -from [get_clocks phi1] -to [get_clocks phi2]
set_clock_uncertainty -setup 0.3 -from [get_clocks phi2] -to [get_clocks phi1]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_fanout 8 [current_design]

# PORT ELECTRICAL
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set from_phi1 [at_mean_arrival phi1]
set from_phi2 [at_mean_arrival phi2]

set tester_inputs [get_ports {test_en test_sel[*]}]
set_input_delay {*}$from_phi1 -max 1.0 $tester_inputs
set_input_delay {*}$from_phi1 -min 0.0 $tester_inputs

# Outputs registered on phi2 are budgeted against the next rising phi1, and
# those registered on phi1 against the next rising phi2. VALID has a half in each.
set phi1_enables [get_ports {s_en[*] r_en ro_en f1_en p1 p2_en valid}]
set phi2_enables [get_ports {f2_en valid}]
set_output_delay {*}$from_phi1 -max 1.0 $phi1_enables
set_output_delay {*}$from_phi1 -min 0.0 $phi1_enables
set_output_delay {*}$from_phi2 -max 1.0 -add_delay $phi2_enables
set_output_delay {*}$from_phi2 -min 0.0 -add_delay $phi2_enables

# Reset can be released in either phase (the counter waits for the first
# phi1 after release), so it keeps only a bound on its delay to the registers.
set_input_delay 0.0 -clock phi1 [get_ports rst_n]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

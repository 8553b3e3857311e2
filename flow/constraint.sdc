current_design gazfa_logic

# CLOCKS (ps)
# FB is timed at 1670 ps, band 0 at the top of the control window at the fast corner (about 6 GHz)
# divided by 10. QUARTER is timed at 4 x 490 ps, the shortest output period in lock.
create_clock -name REF -period 4000 [get_ports REF]
create_clock -name QUARTER -period 1960 [get_ports QUARTER]
create_clock -name FB -period 1670 [get_ports FB]
set_clock_groups -asynchronous -group REF -group QUARTER -group FB

if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

set_timing_derate -late 1.05
set_timing_derate -early 0.95

# DRIVE AND LOAD
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]

# REGISTER PORT AND CONTROL PINS
set_input_delay 1000 -clock REF [get_ports {WRITE ADDRESS[*] WRITE_DATA[*]}]
set_output_delay 1000 -clock REF [get_ports {READ_DATA[*] BAND[*] HOLD PUMP_EN SAFE LOCKED REF_LOST}]

# RSTB is asserted asynchronously and released through the reset synchronisers
set_false_path -from [get_ports RSTB]

# QUARTER TO POINTER
# The pointer takes I and C at the mux edge that ends LOAD, and that edge makes the CLK_OUT rise one
# output cycle (490 ps) after the edge that made QUARTER. QUARTER follows that CLK_OUT edge by 27 ps
# at the slow corner on its real load (synth cells bench, 26.93 ps at most in its --setup run), and
# the pointer needs 120 ps of setup for I and C before that CLK_OUT rise (synth cells bench --setup
# at slow, 119.71 ps for C0, doc/pointer_setup.md). That leaves 343 ps from the QUARTER pin to the I
# and C pins. The clock tree's latency is part of the propagated arrival, so it is not subtracted here too.
set quarter_to_pointer [expr 490 - 27 - 120]
set_output_delay -max [expr 1960 - $quarter_to_pointer] -clock QUARTER [get_ports {I[*] C[*]}]
set_output_delay -min 0 -clock QUARTER [get_ports {I[*] C[*]}]

# Counter constraints: REFCLK from the tester, DIVCLK from the test path
current_design counter

# Clocks
create_clock -name REFCLK -period 20.0 [get_ports REFCLK]

# The divided oscillator reaches 7.0 GHz / 16 = 2.29 ns at the top of the divider's range, and
# we time it at 2.2 ns to keep 4 % in hand.
create_clock -name DIVCLK -period 2.2 [get_ports DIVCLK]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Crossings between REFCLK and DIVCLK. The window enters the DIVCLK domain through the two-flop
# synchroniser enable_sync. The count clear is asserted asynchronously from REFCLK, and its
# release is safe at any DIVCLK edge because it also clears enable_sync, so every count flop
# holds D = Q = 0 there. COUNT is latched on REFCLK one cycle after the window closes, when
# the count has settled for DIVCLK above 109 MHz (doc/notes/counter-sequence.md), and the clear
# is set one cycle after that.
set_clock_groups -asynchronous -group {REFCLK} -group {DIVCLK}

# Ports
set tester_inputs [get_ports {RST_N START WSEL[*] SCK}]
set tester_outputs [get_ports {SDO DONE}]
set neighbour_outputs [get_ports {COUNT[*]}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 $tester_outputs
set_load 0.005 $neighbour_outputs

# START and SCK are synchronised to REFCLK by two flops, and RST_N is asserted asynchronously.
# Their delays bound the first stage and the reset's release.
set_input_delay -clock REFCLK -max 6.0 $tester_inputs
set_input_delay -clock REFCLK -min 1.0 $tester_inputs

set_output_delay -clock REFCLK -max 6.0 $tester_outputs
set_output_delay -clock REFCLK -min 0.0 $tester_outputs

# COUNT feeds an on-chip calibration loop on REFCLK
set_output_delay -clock REFCLK -max 4.0 $neighbour_outputs
set_output_delay -clock REFCLK -min 0.2 $neighbour_outputs

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

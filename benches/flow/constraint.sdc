# DEM scrambler: clk_logic at 30 MHz, the top rate, th to the element drives within 1 ns
set clk_period 33.3

create_clock -name clk_logic -period $clk_period [get_ports clk_logic]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk_logic]
}

set control [get_ports {rst_n freeze trim[*]}]
set thresholds [get_ports {th[*]}]
set drives [get_ports {pos[*] neg[*]}]

# port drive, and 10 fF of driver gate and wire on each output
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# rst_n, freeze and trim barely change in operation; a fifth of the period goes to their source
set_input_delay -clock clk_logic -max 10.0 $control
set_input_delay -clock clk_logic -min 0.0 $control

# th comes from the comparators' SR latches, which set after lat rises, late in the cycle.
# Only the 1 ns bound below applies to it, so it carries no external delay.
set_input_delay -clock clk_logic 0.0 $thresholds

# The array's drivers take every output at p2d, a little more than half a period after
# clk_logic rises. A virtual clock at half the period gives the register paths that budget.
create_clock -name p2d -period $clk_period -waveform [list [expr {$clk_period / 2}] $clk_period]
set_output_delay -clock p2d 0.0 [all_outputs]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# th to the drives: a comparator decision must reach the array's drivers within 1 ns
# The code goes to the back end, which takes it at p2d like the register paths, so it has no
# bound of its own.
set_max_delay 1.0 -ignore_clock_latency -from $thresholds -to $drives
# the drives follow th through gates alone, so these paths get no hold check
set_false_path -hold -from $thresholds

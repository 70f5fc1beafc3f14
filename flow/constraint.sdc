# duidac_logic constraints

current_design duidac_logic

set clk_period 1000.0

# Clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Port drive and load
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# Inputs from the chip's digital side, launched on the rising edge
# The digital side gets 60 % of the period for its clock-to-output time, its logic and its route to
# this block, because the block's own input path is a single register. No credit is taken for the
# launching register's clock-to-output time (-min 0), so hold at the inputs is repaired here.
set inputs [get_ports {code[*] rng rst_n}]
set_input_delay -clock clk -max [expr {0.6 * $clk_period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# rst_n is asserted asynchronously and released on a rising edge by the digital side's reset
# synchroniser, so the input delays above give the registers' recovery and removal checks. OpenSTA
# does not time the clear arcs on to the outputs, and no such path is wanted, because the analog
# latches take rst_n directly.

# Outputs t and b, captured by the analog latches on the falling edge
# The latches are given 2 ns of setup and 2 ns of hold. This covers their own five-inverter clock
# chain and the skew between their clock and this block's with a wide margin.
set latch_setup 2.0
set latch_hold 2.0
set latched [get_ports {t[*] b[*]}]
set_output_delay -clock clk -clock_fall -max $latch_setup $latched
set_output_delay -clock clk -clock_fall -min [expr {-$latch_hold}] $latched

# Output rngq, to the bias directly, against the rising edge
# rngq must settle before the falling edge at which the latches take the code registered with it,
# so it may use half a period less the latches' setup. The bias samples nothing, so no hold is asked.
set_output_delay -clock clk -max [expr {$clk_period / 2 + $latch_setup}] [get_ports rngq]
set_output_delay -clock clk -min 0.0 [get_ports rngq]

# Derates, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay

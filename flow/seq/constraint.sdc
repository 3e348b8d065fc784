# ==============================================================================
# constraint.sdc : sequencer clock, ports and asynchronous inputs
# ==============================================================================

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# The period stays a literal, as the platform reads it from this line for abc.
create_clock -name clk -period 50.0 [get_ports clk]

set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ------------------------------------------------------------------------------
# Derate
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set async_inputs [get_ports {rst_n en bad}]
set enables      [get_ports {bias_en amp_en pass_en pg_en}]

# clk, rst_n and en come from the chip's logic, bad from the small down-shift
# inverter behind the comparator.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n en}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports bad]

# Each enable drives one level shifter, about 1.5 um2 of thick-oxide gate and
# its wire. pg leaves the macro.
set_load 0.010 $enables
set_load 0.020 [get_ports pg]

# ------------------------------------------------------------------------------
# Port delays
# ------------------------------------------------------------------------------

# A fifth of the period outside the block on each side
set port_delay  10.0
set clear_delay  5.0

set_input_delay  -clock clk -max $port_delay $async_inputs
set_input_delay  -clock clk -min 0.0         $async_inputs
set_output_delay -clock clk -max $port_delay [all_outputs]
set_output_delay -clock clk -min 0.0         [all_outputs]

# ------------------------------------------------------------------------------
# Asynchronous inputs
# ------------------------------------------------------------------------------

# rst_n, en and bad are not related to clk and reach the flops only at their
# clear pins. A release at any point of the clock changes only a synchroniser's
# first stage, so these paths get no hold or removal check.
set_false_path -hold -from $async_inputs

# In place of recovery, the clear nets must settle within a tenth of the period
# after the pin, so every flop is free well before en_sync can rise.
set_max_delay -ignore_clock_latency [expr {$port_delay + $clear_delay}] \
  -from $async_inputs -to [all_registers -async_pins]

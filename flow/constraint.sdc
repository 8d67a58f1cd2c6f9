# ----------------------------------------------------------------------------
# constraint.sdc  clock, port and derate constraints of adc_ctrl
# ----------------------------------------------------------------------------

current_design adc_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set clock_period 50.0

create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]

# derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]
set_max_fanout 16 [current_design]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
# COMP, TEST and RST_N are asynchronous to CLK. COMP and TEST each enter
# through a two-flop synchroniser. RST_N clears the registers at once, and its
# release acts only through the reset synchroniser, because the sequence
# registers reload their reset values until then. These paths are bounded to a
# fifth of the clock instead of cut, and have no hold or removal check.

set async_inputs [get_ports {comp test rst_n}]

set_input_delay 0.0 -clock clk $async_inputs
# bound, not timed against CLK
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
# no hold or removal relation to CLK
set_false_path -hold -from $async_inputs

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------
# The column readout samples CODE, VALID and TEST_LAST on the next rising
# CLK, after a bus across the column array. The switch phases drive the
# channel's own inverters, and every phase must settle well inside the clock
# that separates two edges.

set readout_outputs [get_ports {code[*] valid test_last}]
set phase_outputs   [get_ports {ramp_on ramp_rst p_track q_track p_ref q_share
                                q_hold preset az1 az2 sample hold_ref sel_init
                                sel_last comp_en}]

set_output_delay -max 20.0 -clock clk $readout_outputs
set_output_delay -min  0.0 -clock clk $readout_outputs
set_output_delay -max 25.0 -clock clk $phase_outputs
set_output_delay -min  0.0 -clock clk $phase_outputs

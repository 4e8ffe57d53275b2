# ======================================================================
# nv_seq.sdc  Timing constraints of the wake-up sequencer
# ======================================================================

# ----------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------
create_clock -name CLK -period 10000 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks CLK]
set_clock_uncertainty -hold  0.05 [get_clocks CLK]

# ----------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------
# Kit buffer behind every input
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# One level-shifter input of about 7 fF and its wire
set_load 0.02 [all_outputs]

# ----------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------
# EN clears en_sync at once and pg_cmp enters pg_cmp_sync; neither is timed to CLK. Bound each
# wire instead, so that both en_sync flops clear together and a synchroniser loses no settling time.
set_max_delay 2.0 -ignore_clock_latency -from [get_ports {en pg_cmp}]
set_false_path -hold -from [get_ports {en pg_cmp}]

# ----------------------------------------------------------------------
# Outputs to the level shifters
# ----------------------------------------------------------------------
# The shifters and the analog blocks behind them follow the state flops without a clock
set_max_delay 3.0 -ignore_clock_latency -to [get_ports {bias_en ss_rel pg}]
set_false_path -hold -to [get_ports {bias_en ss_rel pg}]

# ----------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05

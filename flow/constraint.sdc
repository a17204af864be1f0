# ============================================================================
# constraint.sdc : timing constraints of the speed-up counter
# ============================================================================

# Clock
# The flow reads the period for synthesis from this line, so it stays a
# literal number.
create_clock -name CLK -period 125.0 [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Port environment
set inputs [get_ports {RST_N RX_EN SU_LEN[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_8 -pin X [get_ports CLK]
set_load 0.02 [get_ports SPEEDUP]

# Port budgets
# RX_EN, SU_LEN and the release of RST_N come from control logic on the same
# clock, which may use 40 % of the period. SPEEDUP is allowed the same share
# on its way to the switch drivers.
set_input_delay -max 50.0 -clock CLK $inputs
set_input_delay -min 0.5 -clock CLK $inputs
set_output_delay -max 50.0 -clock CLK [get_ports SPEEDUP]
set_output_delay -min 0.0 -clock CLK [get_ports SPEEDUP]

# Variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

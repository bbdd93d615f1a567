# ============================================================================
# orpin_sar.sdc  Timing constraints of the search logic
# ============================================================================

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# 1 MHz bench clock, with margin for its jitter
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

# cmp comes from the comparator's NOR latch and good from the bias's
# minimum inverter
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2  -pin X [get_ports {clk rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nor2_1 -pin Y [get_ports cmp]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1  -pin Y [get_ports good]

# each output drives one sky130_fd_sc_hd__buf_2 (1.8 fF) over about 8 fF of wire
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# Every output must switch within 10 ns of its clock edge, 1% of the 1 us
# reset window, the shortest that the search opens. Nothing outside samples
# the outputs, so a change at any time after the edge is safe.
set_output_delay -clock clk -max 990 [all_outputs]
set_output_delay -clock clk -min 0   [all_outputs]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# cmp is valid 330 ns after cmp_clk rises, and cmp_clk leaves at most 10 ns
# after the clk edge that raises it. cmp changes only after cmp_clk rises,
# and no credit is taken for that path or for the comparator.
set_input_delay -clock clk -max 340 [get_ports cmp]
set_input_delay -clock clk -min 0   [get_ports cmp]

# rst_n is released asynchronously. It is counted from the clock edge so that
# recovery and removal stay timed at every reset pin.
set_input_delay -clock clk -max 0 [get_ports rst_n]
set_input_delay -clock clk -min 0 [get_ports rst_n]

# good is asynchronous and feeds only good_sync[0], the first stage of its
# synchroniser. Its setup check is replaced by a bound on the path to that
# stage, the outputs' 10 ns, and its hold check is cut.
set_input_delay -clock clk -max 0 [get_ports good]
set_input_delay -clock clk -min 0 [get_ports good]
set_max_delay 10 -from [get_ports good]
set_false_path -hold -from [get_ports good]

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

# on cell and net delays, both corners
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Lock detector constraints for the ORFS flow
current_design lockdetect

# Clock
# The vco bench measured fmax_mhz = 525.0 at ff_1p32V_85C in the CI run of
# commit e1fec76, a period of 1.905 ns. It is rounded down to 1.9 ns, because the
# detector runs from clkout during acquisition and not only at 200 MHz in lock.
set clk_period 1.9
create_clock -name clk -period $clk_period [get_ports clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
# In the PLL, ref, fb and clkout reach the detector through sg13g2_buf_1, and
# each output drives one gate input and its wire.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Asynchronous inputs
# ref_in and fb_in have no phase relation to clk and enter two-flop
# synchronisers, and rst_n clears every register asynchronously. Their paths
# get a bound of one period instead of a clocked budget, and no hold check.
set async_inputs [get_ports {ref_in fb_in rst_n}]
set_max_delay $clk_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Asynchronous outputs
# ref_active holds the pfd in reset and lock is a status flag, and neither is
# sampled by clk. They are bounded to one period from the register, without a
# hold check.
set_max_delay $clk_period -ignore_clock_latency -to [all_outputs]
set_false_path -hold -to [all_outputs]

# Timing and power of the routed lock detector, printed as name = value
set platform $::env(PLATFORM_DIR)
set results $::env(RESULTS_DIR)

# Corners
# The flow's slow and fast corners for slack, the typical one for power
define_corners slow fast typ
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/5_route.odb
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]

# Parasitics
# The platform has one set of extraction rules, so every corner gets the same
# parasitics, and the 5% net derate of the SDC covers their spread.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $results/lockdetect.spef
read_spef $results/lockdetect.spef

# Slack
foreach corner {slow fast} {
  report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 4
  report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 4
  set setup($corner) [sta::worst_slack -corner $corner -max]
  set hold($corner) [sta::worst_slack -corner $corner -min]
  puts [format "setup_slack_%s_ns = %.4f" $corner $setup($corner)]
  puts [format "hold_slack_%s_ns = %.4f" $corner $hold($corner)]
}
puts [format "setup_slack_ns = %.4f" [expr {min($setup(slow), $setup(fast))}]]
puts [format "hold_slack_ns = %.4f" [expr {min($hold(slow), $hold(fast))}]]

# Power in lock
# The clock is redefined at 200 MHz. Activities are given as densities,
# because -activity counts per cycle of the shortest clock in the constraints.
# ref and fb at 25 MHz make 0.05 transitions per ns, 0.25 per clock cycle,
# and rst_n stays high.
create_clock -name clk -period 5.0 [get_ports clk]
set_propagated_clock [all_clocks]
set_power_activity -input_ports [get_ports {ref_in fb_in}] -density 0.05 -duty 0.5
set_power_activity -input_ports [get_ports rst_n] -density 0.0 -duty 1.0
report_power -corner typ -digits 6
set total_w [lindex [sta::design_power [sta::find_scene typ]] 3]
puts [format "power_uw = %.2f" [expr {$total_w * 1e6}]]

# Timing and power of the routed lock detector, printed as name = value
set platform $::env(PLATFORM_DIR)
set results $::env(RESULTS_DIR)

# Corners
# The flow's slow and fast corners for slack, the typical one for power. The
# corner once reads the typical library without the flip-flops' unconditional
# CLK power group, which OpenSTA would add on top of the conditional group that
# matches the flip-flop's state, so each clock edge is counted once.
define_corners slow fast typ once
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_liberty -corner once $::env(ONCE_LIBERTY)
read_db $results/5_route.odb
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]

# Parasitics
# The platform has one set of extraction rules, so every corner gets the same
# parasitics, and the 5% net derate of the SDC covers their spread.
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

# Power in lock, vectorless
# The clock is redefined at 200 MHz. Activities are given as densities,
# because -activity counts per cycle of the shortest clock in the constraints.
# ref and fb at 25 MHz make 0.05 transitions per ns, 0.25 per clock cycle,
# and rst_n stays high. This figure is kept for comparison only.
create_clock -name clk -period 5.0 [get_ports clk]
set_propagated_clock [all_clocks]
set_power_activity -input_ports [get_ports {ref_in fb_in}] -density 0.05 -duty 0.5
set_power_activity -input_ports [get_ports rst_n] -density 0.0 -duty 1.0
report_power -corner typ -digits 6
set vectorless_w [lindex [sta::design_power [sta::find_scene typ]] 3]
puts [format "power_vectorless_uw = %.2f" [expr {$vectorless_w * 1e6}]]

# Power in lock, simulated
# Every pin takes its activity from the in-lock simulation of this netlist.
unset_power_activity -input_ports [get_ports {ref_in fb_in rst_n}]
read_vcd -scope activity_tb/dut $::env(ACTIVITY_VCD)
report_activity_annotation -report_unannotated
report_power -corner once -digits 6
set total_w [lindex [sta::design_power [sta::find_scene once]] 3]
puts [format "power_uw = %.2f" [expr {$total_w * 1e6}]]

# Clock tree
# The buffers, delay buffers and dummy loads that CTS placed, and the two gates
set tree_w 0.0
set gates_w 0.0
foreach inst [get_cells *] {
  set name [get_full_name $inst]
  set power [lindex [sta::instance_power $inst [sta::find_scene once]] 3]
  if {[regexp {^(clkbuf|delaybuf|clkload)} $name]} {
    set tree_w [expr {$tree_w + $power}]
  }
  if {[get_property [get_lib_cells -of_objects $inst] name] eq "sg13g2_lgcp_1"} {
    set gates_w [expr {$gates_w + $power}]
  }
}
report_power -corner once -digits 6 -instances [get_cells {clkbuf* delaybuf* clkload*}]
puts [format "clock_tree_uw = %.2f" [expr {$tree_w * 1e6}]]
puts [format "clock_gates_uw = %.2f" [expr {$gates_w * 1e6}]]

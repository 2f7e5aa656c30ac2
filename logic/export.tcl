# Routed lock detector written out for its activity simulation and power report
set platform $::env(PLATFORM_DIR)
set results $::env(RESULTS_DIR)

read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/5_route.odb
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $results/lockdetect.spef
read_spef $results/lockdetect.spef

# Netlist and delays
# Fillers have no logic model, so they are left out of the netlist.
set fillers {sg13g2_fill_1 sg13g2_fill_2}
write_verilog -remove_cells $fillers $results/lockdetect_routed.v
write_sdf -divider / -include_typ -digits 4 $results/lockdetect_routed.sdf

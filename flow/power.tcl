# Routed logic power at the typical corner

# Load the routed design with typical Liberty and parasitics
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_DB)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
define_process_corner -ext_model_index 0 typical
extract_parasitics -ext_model_file $::env(FLOW_RC_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)
report_parasitic_annotation

proc total_uw {} {
    return [expr {1e6 * [lindex [sta::design_power [sta::cmd_scene]] 3]}]
}

# Hold reset released in both states
set_power_activity -input_ports [get_ports rst_n] -activity 0.0 -duty 1.0

# Calibrating: the gate passes every clock, data at the default activity
# OpenSTA derives the gated clock from its enable's duty, so the enable is held open.
set enable [get_pins -of_objects [get_cells clock_gate] -filter "direction == input && name != CLK"]
set_power_activity -pins $enable -activity 0.0 -duty 1.0
report_power -digits 4
puts [format "calibrating_uw = %.3f" [total_uw]]

# After DONE: the gate holds its clock low, and every register stays still
# FOUT keeps toggling at 960 kHz, the rate at 1.6 V input, which is 0.048 edges a clock period.
set_power_activity -pins $enable -activity 0.0 -duty 0.0
set_power_activity -input_ports [get_ports fout] -activity 0.048 -duty 0.5
foreach port [get_ports -quiet range*] {
    set_power_activity -input_ports $port -activity 0.0 -duty 0.0
}
set_power_activity -pins [get_pins -of_objects [all_registers] -filter "direction == output"] -activity 0.0 -duty 0.5
report_power -digits 4
report_power -instances [get_cells {clock_gate clkbuf_0_gated_clk}] -digits 5
puts [format "stopped_uw = %.3f" [total_uw]]

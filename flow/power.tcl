# Logic power at tt from the routed design, in lock
foreach lib $::env(TC_NLDM_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc

# In lock fb runs at the reference's 250 MHz, not at the search's worst case that the SDC times
create_clock -name fb -period 4000 [get_ports fb]
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# Inputs at the default activity of 0.1 a cycle, which overstates a locked loop whose register
# port and status inputs stand still
report_power
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
set report [open $::env(REPORTS_DIR)/power_tt.rpt w]
puts $report "internal_mw = [format %.6f [expr {$internal * 1e3}]]"
puts $report "switching_mw = [format %.6f [expr {$switching * 1e3}]]"
puts $report "leakage_mw = [format %.6f [expr {$leakage * 1e3}]]"
puts $report "total_mw = [format %.6f [expr {$total * 1e3}]]"
close $report

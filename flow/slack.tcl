# Worst setup and hold slack of the routed logic at each corner, from its extracted parasitics

source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# non-overlap gap of each Liberty corner
# The clock generator's gap at the transistor corner that each Liberty corner stands for:
# 6.2 ns at ss, 1.3 V, 0 C and 3.4 ns at ff, 1.5 V, 70 C (clkgen bench).
set corner_gap {slow 6.2 fast 3.4}

set report [open $::env(REPORTS_DIR)/corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  set gap [dict get $corner_gap $corner]
  source $::env(NESTLE_ROOT)/flow/dsm_logic.sdc
  set_propagated_clock [all_clocks]
  foreach {check min_max} {setup -max hold -min} {
    puts $report [format "%s %s %.4f" $corner $check [sta::worst_slack -corner $corner $min_max]]
  }
}
close $report

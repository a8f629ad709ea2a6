# sakgm SAR corner report

# Load the routed SAR with one Liberty corner
read_liberty $::env(SAR_LIBERTY)
read_db $::env(SAR_RESULTS)/6_final.odb
read_spef $::env(SAR_RESULTS)/6_final.spef
read_sdc $::env(SAR_SDC)
set_propagated_clock [all_clocks]

# Slow the slow corner's cells to the search's lowest supply
# The kit has no Liberty below 1.08 V, and the search may run at 0.97 V. There the strobe bench's
# phase path, seven kit gates, takes 1.46 times its delay at 1.08 V and 125 C, the slow Liberty's
# corner (1.037 against 0.710 ns at slow process, 0.97 V and -40 C). Cell delays and checks take
# that factor on top of the SDC's 5%, and wires keep the 5%.
if {$::env(SAR_CORNER) eq "slow"} {
  set_timing_derate -late -cell_delay [expr {1.05 * 1.46}]
  set_timing_derate -late -cell_check 1.46
}

# Stop on unconstrained paths
if {![check_setup -verbose]} {
  error "check_setup is not clean"
}

if {$::env(SAR_CORNER) eq "typical"} {
  # Sum the cells, fill left out
  set area 0.0
  set cells 0
  set block [ord::get_db_block]
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
    incr cells
  }
  set area [expr {$area / double([$block getDbUnitsPerMicron]) ** 2}]

  # Read the leakage from the design total
  set leakage [lindex [sta::design_power [sta::cmd_scene]] 2]

  report_power
  puts "antenna_violations = [check_antennas]"
  puts "cells = $cells"
  puts "area_um2 = [format %.1f $area]"
  puts "leakage_nw = [format %.2f [expr {$leakage * 1e9}]]"
} else {
  report_checks -path_delay max -format full_clock_expanded -digits 3
  report_checks -path_delay min -format full_clock_expanded -digits 3

  # Refuse a slack with no path behind it
  foreach side {max min} name {setup hold} {
    set slack [worst_slack -$side]
    if {abs($slack) > 1e6} {
      error "no constrained $name path"
    }
    puts "${name}_slack_ns = [format %.3f $slack]"
  }
}

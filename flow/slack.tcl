# pga_ctrl routed slack and unrouted nets

# Load the routed design at the slow and fast corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# Report the worst setup and hold slack of each corner
foreach corner {slow fast} {
  foreach {check type} {setup -max hold -min} {
    set slack [worst_slack -corner $corner $type]
    if { abs($slack) > 1e6 } {
      puts stderr "slack.tcl: no constrained $check path at the $corner corner"
      exit 1
    }
    puts [format "slack_%s_%s_ns = %.4f" $corner $check $slack]
  }
}

# Count signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins >= 2 && [$net getWire] eq "NULL" } {
    incr unrouted
  }
}
puts "unrouted_nets = $unrouted"

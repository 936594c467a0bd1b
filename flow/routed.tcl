set results $::env(RESULTS_DIR)
set figures [open $::env(FIGURES) a]

# Routed design at the flow's corners
define_corners slow fast
foreach corner {slow fast} {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $results/6_final.odb
set block [ord::get_db_block]

# Committed constraints on the extracted layout. The SPEF is read again after
# the SDC because a load set later is timed wrongly until then.
read_spef $results/6_final.spef
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_spef $results/6_final.spef
if {![check_setup -verbose]} {
  error "the constraints leave paths unchecked"
}

# Slack at each corner
foreach corner {slow fast} {
  puts $figures "setup_${corner}_ns = [sta::worst_slack -max -corner $corner]"
  puts $figures "hold_${corner}_ns = [sta::worst_slack -min -corner $corner]"
}

# Every signal net routed
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
if {$unrouted} {
  error "$unrouted signal nets are not routed"
}

# Detailed-routing markers and antenna violations
set markers [$block findMarkerCategory DRC]
if {$markers eq "NULL"} {
  error "6_final.odb holds no detailed-routing markers"
}
puts $figures "drc_violations = [$markers getMarkerCount]"
puts $figures "antenna_violations = [check_antennas]"

close $figures

set figures [open $::env(FIGURES) a]

# Routed cells on the leakage library alone
foreach lib $::env(LEAKAGE_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb

# Only fillers and taps may lack a model
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} continue
  if {[get_lib_cells -quiet [$master getName]] eq ""} {
    error "[$inst getName] ([$master getName]) has no leakage model"
  }
}

# design_power lists internal, switching, leakage and total for the whole design first
set power [sta::design_power [sta::cmd_scene]]
puts $figures "leakage_w = [lindex $power 2]"

close $figures

# ==============================================================================
# seq_sta.tcl  Routed sequencer timing at one corner
# ==============================================================================
# Run as openroad -no_init -exit with SEQ_ODB, SEQ_SDC, SEQ_LIB, SEQ_RULES,
# SEQ_CHECK (setup or hold), SEQ_SPEF and SEQ_REPORT set.

foreach name {SEQ_ODB SEQ_SDC SEQ_LIB SEQ_RULES SEQ_CHECK SEQ_SPEF SEQ_REPORT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "seq_sta: $name is not set"
    exit 1
  }
}
foreach name {SEQ_ODB SEQ_SDC SEQ_LIB SEQ_RULES} {
  if {![file readable $::env($name)]} {
    puts stderr "seq_sta: cannot read $::env($name)"
    exit 1
  }
}
switch -- $::env(SEQ_CHECK) {
  setup   { set path_delay max }
  hold    { set path_delay min }
  default {
    puts stderr "seq_sta: SEQ_CHECK must be setup or hold"
    exit 1
  }
}

# ------------------------------------------------------------------------------
# Design and constraints
# ------------------------------------------------------------------------------

# One Liberty only, so the session holds exactly one corner.
read_liberty $::env(SEQ_LIB)
read_db      $::env(SEQ_ODB)
read_sdc     $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Parasitics
# ------------------------------------------------------------------------------

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RULES)
write_spef $::env(SEQ_SPEF)
read_spef  $::env(SEQ_SPEF)

# ------------------------------------------------------------------------------
# Cell area
# ------------------------------------------------------------------------------

set block     [ord::get_db_block]
set dbu       [$block getDbUnitsPerMicron]
set cells     0
set area_dbu2 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_SPACER"} {
    continue
  }
  incr cells
  set area_dbu2 [expr {$area_dbu2 + double([$master getWidth]) * [$master getHeight]}]
}

# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

# Each section starts with a marker line that the flow script looks for, so a
# report cut short fails instead of reading as clean.
sta::redirect_file_begin $::env(SEQ_REPORT)

puts "== corner"
puts "liberty $::env(SEQ_LIB)"
puts "rules $::env(SEQ_RULES)"
puts "check $::env(SEQ_CHECK)"

puts "== design"
puts "cell_count $cells"
puts [format "area_um2 %.3f" [expr {$area_dbu2 / double($dbu) / $dbu}]]

puts "== parasitics"
report_parasitic_annotation

puts "== check_setup"
check_setup -verbose

puts "== worst"
report_worst_slack -$path_delay -digits 4

puts "== paths"
report_checks -path_delay $path_delay -group_path_count 5 \
  -fields {slew cap input_pins fanout} -digits 4

puts "== end"
sta::redirect_file_end

# Leakage of each corner

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

set path $::env(REPORTS_DIR)/6_idle_power.rpt
close [open $path w]
foreach corner $::env(CORNERS) {
  # Name each corner's libraries, so the supply can be read from them
  set report [open $path a]
  puts $report "corner $corner"
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    puts $report "library $library"
  }
  close $report

  report_power -corner $corner -digits 6 >> $path
}

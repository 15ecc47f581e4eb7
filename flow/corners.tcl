# worst slack of the routed block at each corner on its own, with the extracted parasitics
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set report $::env(REPORTS_DIR)/7_corners.rpt
set file [open $report w]
close $file
foreach corner $::env(CORNERS) {
  foreach {delay check} {max setup min hold} {
    set file [open $report a]
    puts $file "corner $corner $check"
    close $file
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
  }
}

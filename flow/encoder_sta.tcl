# Routed timing of ifm_encoder at one Liberty corner, loaded alone.
#   openroad -exit -no_init -threads 1 flow/encoder_sta.tcl
# Environment: STA_CORNER (a name for the report), STA_LIB (its Liberty),
# STA_RESULTS (the flow's results folder: 6_final.odb, 6_final.spef),
# ENCODER_SDC (flow/constraint.sdc), STA_REPORT (the report written).
# The parasitics are the flow's own extraction (OpenRCX, the platform's rules).
foreach name {STA_CORNER STA_LIB STA_RESULTS ENCODER_SDC STA_REPORT} {
  if {![info exists ::env($name)]} { error "encoder_sta: $name is not set" }
}
read_liberty $::env(STA_LIB)
read_db $::env(STA_RESULTS)/6_final.odb
read_spef $::env(STA_RESULTS)/6_final.spef
# the tree is built: ports count from the registers' mean clock arrival
set ::clock_tree_built 1
source $::env(ENCODER_SDC)
set_propagated_clock [all_clocks]
# loads set by the SDC count once the parasitics are read again
read_spef $::env(STA_RESULTS)/6_final.spef

proc mark {report line} {
  set fh [open $report a]
  puts $fh $line
  close $fh
}
set report $::env(STA_REPORT)
close [open $report w]
mark $report "encoder_sta corner $::env(STA_CORNER)"
mark $report "liberty $::env(STA_LIB)"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4 >> $report
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4 >> $report
# each section must stay empty: no unconstrained or unclocked pin, no
# slew, capacitance or fanout over its limit
mark $report "check_setup begin"
check_setup -verbose >> $report
mark $report "check_setup end"
mark $report "electrical begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
mark $report "electrical end"
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
mark $report "encoder_sta end"

# Worst slacks of the routed sar_logic at one corner, run by sarbench/flow.py
read_db $::env(ODB_FILE)
read_liberty $::env(LIBERTY_FILE)
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RC_RULES)
write_spef $::env(SPEF_FILE)
read_spef $::env(SPEF_FILE)

# Every driver must have parasitics, except the outputs that the flow leaves unconnected (the
# spare output of a tie cell, the dummy loads of the clock tree).
set floating {}
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] eq "output" && [get_nets -quiet -of_objects $pin] eq "NULL"} {
    lappend floating [get_full_name $pin]
  }
}
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts $annotation
set unannotated 0
foreach line [split $annotation "\n"] {
  if {[regexp {^\s+(\S+)$} $line -> name] && $name ni $floating} {
    incr unannotated
  }
}
puts "unannotated_drivers = $unannotated"

check_setup -verbose
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3

# Figures
foreach {name check} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $check]]
  puts "$name = [format %.4f $slack]"
}

# run.sh names the corner and its files in the environment
set corner $::env(CORNER)
set run $corner-$::env(RC)
set reports $::env(REPORTS)

read_liberty $::env(LIB)
read_db $::env(ODB)

# parasitics
define_process_corner -ext_model_index 0 $run
extract_parasitics -ext_model_file $::env(RULES)
write_spef $reports/$run.spef

# the constraints measure the built tree with these parasitics, and their loads are timed only once
# the parasitics are read again
read_spef $reports/$run.spef
set ::clock_tree_built 1
read_sdc $::env(SDC)
read_spef $reports/$run.spef

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# every endpoint constrained, every input and output timed
check_setup -verbose > $reports/$run.check_setup.rpt
set file [open $reports/$run.check_setup.rpt]
set problems [string trim [read $file]]
close $file
if {$problems ne ""} {
  puts stderr $problems
  error "check_setup at $run is not clean"
}

report_checks -path_delay max -group_path_count 5 -fields {slew cap input_pins} -digits 4 > $reports/$run.setup.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap input_pins} -digits 4 > $reports/$run.hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > $reports/$run.electrical.rpt

foreach {side name} {max setup min hold} {
  set slack [sta::time_sta_ui [sta::worst_slack_cmd $side]]
  # an unconstrained design has an infinite slack
  if {![string is double -strict $slack] || abs($slack) > 1e4} {
    error "no $name path timed at $run ($slack)"
  }
  puts [format "figure %s_%s_ns %.4f" $name $corner $slack]
}

# standard cells, fill aside
set cells 0
set area 0.0
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} continue
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts [format "figure cells %d" $cells]
puts [format "figure area_um2 %.1f" $area]

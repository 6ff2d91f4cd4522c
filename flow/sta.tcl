# Routed sequencer timing at one corner

set results $::env(FLOW_RESULTS)
set report $::env(FLOW_REPORT)

# Load the routed design with this corner's Liberty alone
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $results/6_final.spef

# Stop on an unconstrained or clockless endpoint
if {![check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks]} {
  puts stderr "sta: check_setup found unconstrained logic"
  exit 1
}

# Stop on a loaded net without parasitics.
# Drivers without a net, such as the clock tree's dummy loads, are skipped.
set annotation [file rootname $report].annotation
report_parasitic_annotation -report_unannotated > $annotation
set unannotated 0
set handle [open $annotation]
set text [read $handle]
close $handle
if {![regexp {Found \d+ unannotated drivers} $text]} {
  puts stderr "sta: no parasitic annotation report"
  exit 1
}
foreach line [split $text "\n"] {
  if {![regexp {^\s+(\S+)$} $line -> name]} continue
  set loaded 1
  if {[regexp {^(.+)/([^/]+)$} $name -> instance_name pin_name]} {
    set instance [[ord::get_db_block] findInst $instance_name]
    if {$instance ne "NULL" && [[$instance findITerm $pin_name] getNet] eq "NULL"} {
      set loaded 0
    }
  }
  if {$loaded} {
    puts stderr "sta: $name drives a net without parasitics"
    incr unannotated
  }
}
if {$unannotated > 0} {
  exit 1
}

# Stop on a slew, load or fanout beyond the Liberty limits, where delays are extrapolated
set electrical [file rootname $report].electrical
report_check_types -max_slew -max_capacitance -max_fanout -violators > $electrical
set handle [open $electrical]
set violators [string trim [read $handle]]
close $handle
if {$violators ne ""} {
  puts stderr "sta: electrical limits violated\n$violators"
  exit 1
}

# Write the worst paths and slacks
report_checks -path_delay max -format full_clock_expanded -digits 4 > [file rootname $report].paths
report_checks -path_delay min -format full_clock_expanded -digits 4 >> [file rootname $report].paths
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report

foreach name {NESTA_CORNER NESTA_LIBERTY NESTA_ODB NESTA_SDC NESTA_RULES NESTA_DRC NESTA_OUT} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    error "$name is not set"
  }
}
set corner $::env(NESTA_CORNER)
set output $::env(NESTA_OUT)

# max RC at the slow corner and min RC at the fast one, 11% from the rules' nominal
set scales {slow 1.11 fast 0.89}
if {![dict exists $scales $corner]} {
  error "unknown corner $corner"
}
set scale [dict get $scales $corner]

read_db $::env(NESTA_ODB)
read_liberty $::env(NESTA_LIBERTY)

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(NESTA_RULES)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef [file rootname $output].spef

set ::clock_tree_built 1
read_sdc $::env(NESTA_SDC)
read_spef [file rootname $output].spef

# timing
check_setup -verbose
report_clock_skew
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 100000 -endpoint_path_count 1 -digits 4 \
  > [file rootname $output]_setup.rpt
report_checks -path_delay min -group_path_count 100000 -endpoint_path_count 1 -digits 4 \
  > [file rootname $output]_hold.rpt
set setup [worst_slack -max]
set hold [worst_slack -min]

# router markers, written by detailed_route when it ends with violations
set drc 0
if {[file exists $::env(NESTA_DRC)]} {
  set channel [open $::env(NESTA_DRC) r]
  foreach line [split [read $channel] \n] {
    if {[string match "*violation type:*" $line]} {
      incr drc
    }
  }
  close $channel
} else {
  error "no router report at $::env(NESTA_DRC)"
}

# antennas, checked afresh
set antennas [check_antennas -report_file [file rootname $output]_antennas.log]

# signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    incr unrouted
    puts "unrouted: [$net getName]"
  }
}

set channel [open $output w]
puts $channel "corner = $corner"
puts $channel [format "sta_setup_slack_ns = %.4f" $setup]
puts $channel [format "sta_hold_slack_ns = %.4f" $hold]
puts $channel "drc_violations = $drc"
puts $channel "antenna_violations = $antennas"
puts $channel "unrouted_nets = $unrouted"
close $channel

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. scripts plots.tcl]

set plots_folder [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] plots_test_[pid]]
file delete -force $plots_folder
file mkdir $plots_folder

proc plots_file {name text} {
    set path [file join $::plots_folder $name]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# values.csv as signoff writes it
set plots_values {row,where,value,unit,netlist
skew_spread,tt sample 1,2.25,ps,schematic
skew_spread,tt sample 2,1.5,ps,schematic
skew_spread,ss_cold sample 1,3.25,ps,schematic
offset_sigma,"tt, sigma of 2 samples",3.5,mV,schematic
}

test plots_csv_quotes {
    check_equal [plots::csv_fields {a,"b, c",d}] {a {b, c} d}
    check_equal [plots::csv_fields {"say ""x""",,}] {{say "x"} {} {}}
    check_error {plots::csv_fields {a,"b,c}} "unterminated quote"
    check_error {plots::csv_fields {a,"b"c,d}} "after a closing quote"
}

test plots_values_rows {
    set records [plots::read_values [plots_file values.csv $::plots_values]]
    check_equal [llength $records] 4
    check_equal [plots::row_values $records skew_spread] {{tt 1 2.25} {tt 2 1.5} {ss_cold 1 3.25}}
    check_equal [plots::row_values $records offset_sigma] {{tt {} 3.5}}
    check_error {plots::row_values $records star_floor} "no row star_floor"
}

# the worst of unequal values, whichever comes first
test plots_values_worst_either_order {
    set first [plots::read_values [plots_file first.csv "row,where,value\nr,tt sample 1,2.0\nr,tt sample 2,-3.0\n"]]
    set second [plots::read_values [plots_file second.csv "row,where,value\nr,tt sample 1,-3.0\nr,tt sample 2,2.0\n"]]
    check_equal [dict get [plots::row_worst $first r] tt] 2.0
    check_equal [dict get [plots::row_worst $second r] tt] 2.0
    check_equal [dict get [plots::row_worst $first r 0] tt] -3.0
    check_equal [dict get [plots::row_worst $second r 0] tt] -3.0
}

test plots_values_place {
    check_equal [plots::place "tt sample 3"] {tt 3}
    check_equal [plots::place "ss_cold sample 12"] {ss_cold 12}
    check_equal [plots::place "ff_hot, sigma of 30 samples"] {ff_hot {}}
    check_error {plots::place ", sigma"} "no corner"
}

test plots_values_missing_column {
    set path [plots_file nocolumn.csv "row,where,unit\nskew_spread,tt sample 1,ps\n"]
    check_error {plots::read_values $path} "no column value"
    check_error {plots::read_values [file join $::plots_folder none.csv]} "no values table"
}

test plots_values_garbled {
    set path [plots_file short.csv "row,where,value,unit\nskew_spread,tt sample 1,2.0\n"]
    check_error {plots::read_values $path} "short.csv:2: 3 fields, expected 4"
    set path [plots_file quote.csv "row,where,value\nskew_spread,\"tt sample 1,2.0\n"]
    check_error {plots::read_values $path} "quote.csv:2: unterminated quote"
    set records [plots::read_values [plots_file word.csv "row,where,value\nskew_spread,tt sample 1,fast\n"]]
    check_error {plots::row_values $records skew_spread} "has no number: 'fast'"
    check_error {plots::read_values [plots_file empty.csv "row,where,value\n"]} "no rows"
}

test plots_run_figures {
    set folder [file join $::plots_folder run]
    plots_file run/run.log "Doing analysis\nvsupply             =  1.200000e+00\noffset_mv = -7.21895\niavg = -4.3e-05 from= 2.75e-08\nvsupply = 1.2\n"
    plots_file run/post.log "instant0_ps = -51.9\ninstant1_ps = -50.5\ninstant1_ps = -50.6\n"
    set figures [plots::run_figures $folder]
    check_equal [plots::figure $figures offset_mv here] -7.21895
    check_equal [plots::figure $figures instant0_ps here] -51.9
    check_close [plots::figure $figures vsupply here] 1.2 1e-12
    check_error {plots::figure $figures iavg here} "no figure iavg in here"
    check_error {plots::figure $figures instant1_ps here} "instant1_ps has 2 different values"
    check_error {plots::run_figures [file join $::plots_folder nowhere]} "no run log"
}

test plots_run_settings {
    plots_file deck/run.sp "* run at ff\n.option seed=7 reltol=1e-4 method=gear\n.temp 125\n.param vdd=1.32\n.param vref=1.0\n"
    check_equal [plots::run_settings [file join $::plots_folder deck]] {vdd 1.32 seed 7}
    plots_file command/header.spice "* tt\n.param vdd=1.2\n"
    check_equal [plots::run_settings [file join $::plots_folder command]] {vdd 1.2 seed 1}
    plots_file nosupply/run.sp "* tt\n.param vref=1.0\n"
    check_error {plots::run_settings [file join $::plots_folder nosupply]} "sets no vdd"
}

test plots_points {
    foreach name {tt_sample_2 ss_cold_sample_10 tt_sample_10 ff_hot_spare_1.0} {
        file mkdir [file join $::plots_folder out spec bench $name]
    }
    set points [plots::points [file join $::plots_folder out] bench]
    check_equal [lmap point $points {lrange $point 0 2}] \
        {{ff_hot_spare_1.0 ff_hot {}} {ss_cold_sample_10 ss_cold 10} {tt_sample_2 tt 2} {tt_sample_10 tt 10}}
    check_error {plots::points [file join $::plots_folder out] ramp} "no ramp runs under"
    check_equal [plots::file_name ramp tt_spare_0.0] nesta_ramp_tt_spare_0.png
    check_equal [plots::corner_order {extra ff_hot tt}] {tt ff_hot extra}
}

test plots_enable_mask {
    check_equal [plots::enable_mask tt_sample_1] 01111
    check_equal [plots::enable_mask tt_spare_0.0_sample_1] 01111
    check_equal [plots::enable_mask ff_hot_spare_1.0_sample_2] 11011
    check_equal [plots::enable_mask ss_cold_spare_1] 11011
    check_equal [plots::enable_mask tt_spare_10] 01111
}

# a sine of the given amplitude in codes at bin 61 of 128, about mid-scale
proc plots_sine {amplitude {bin 61}} {
    set codes {}
    for {set index 0} {$index < 128} {incr index} {
        lappend codes [expr {15.5 + $amplitude * sin(2 * acos(-1) * ($bin * $index / 128.0 + 1 / 512.0))}]
    }
    return $codes
}

test plots_spectrum_full_scale {
    set spectrum [plots::spectrum_db [plots_sine 16.0]]
    check_equal [llength $spectrum] 64
    check_equal [lindex $spectrum 60 0] 61
    check_close [lindex $spectrum 60 1] 0.0 0.01
    check_range [lindex $spectrum 10 1] -200 -100
    check_equal [lindex $spectrum end 0] 64
}

test plots_spectrum_half_scale {
    set spectrum [plots::spectrum_db [plots_sine 8.0 20]]
    check_close [lindex $spectrum 19 1] -6.02 0.01
    check_range [lindex $spectrum 60 1] -200 -100
}

test plots_spectrum_bad_codes {
    check_error {plots::spectrum_db {1 2 3}} "even number of codes"
    check_error {plots::spectrum_db {1 2 x 4}} "code 2 is x"
}

test plots_power_shares {
    set shares [plots::power_shares {core_mw 0.3 logic_mw 0.1 drivers_mw 0.075 vref_mw 0.025}]
    check_equal [lmap share $shares {lindex $share 0}] {core_mw logic_mw drivers_mw vref_mw}
    check_close [lindex $shares 0 2] 60.0 1e-9
    check_close [lindex $shares 1 2] 20.0 1e-9
    check_close [lindex $shares 2 2] 15.0 1e-9
    check_close [lindex $shares 3 2] 5.0 1e-9
    check_equal [lindex $shares 1 1] 0.1
}

test plots_power_shares_bad {
    check_error {plots::power_shares {core_mw 0.3 logic_mw 0.1 vref_mw 0.025}} "no power figure drivers_mw"
    check_error {plots::power_shares {core_mw 0.3 logic_mw -0.1 drivers_mw 0.075 vref_mw 0.025}} "logic_mw is negative"
    check_error {plots::power_shares {core_mw 0.3 logic_mw nan? drivers_mw 0.075 vref_mw 0.025}} "not a number"
    check_error {plots::power_shares {core_mw 0 logic_mw 0 drivers_mw 0 vref_mw 0}} "add up to 0"
}

test plots_linearity_table {
    set path [plots_file linearity.txt "code channel0_dnl channel0_inl interleaved_dnl interleaved_inl\n1 0.1000 0.0000 0.0500 0.0000\n2 -0.1000 0.1000 -0.0500 0.0500\n"]
    set table [plots::read_linearity $path]
    check_equal [dict get $table codes] {1 2}
    check_equal [dict keys [dict get $table columns]] {channel0_dnl channel0_inl interleaved_dnl interleaved_inl}
    check_equal [dict get $table columns channel0_inl] {0.0000 0.1000}
    set path [plots_file two.txt "code dnl\n1 0.2\n2 -0.2\n"]
    check_equal [dict get [plots::read_linearity $path] columns dnl] {0.2 -0.2}
}

test plots_linearity_garbled {
    check_error {plots::read_linearity [plots_file noheader.txt "1 0.1\n2 0.2\n"]} "header must be code"
    check_error {plots::read_linearity [plots_file short.txt "code dnl inl\n1 0.1\n"]} "short.txt:2: 2 fields, expected 3"
    check_error {plots::read_linearity [plots_file word.txt "code dnl\n1 wide\n"]} "dnl is wide"
    check_error {plots::read_linearity [plots_file code.txt "code dnl\n32 0.1\n"]} "code 32 is not 0 to 31"
    check_error {plots::read_linearity [plots_file bare.txt "code dnl\n"]} "no codes"
    check_error {plots::read_linearity [file join $::plots_folder none.txt]} "no linearity table"
}

file delete -force $plots_folder

test plots_offset_sigma_of_worse_end {
    check_close [plots::offset_sigma {{1 9 9 1.0} {2 -9 -9 3.0}}] [expr {sqrt(2)}] 1e-12
    check_close [plots::offset_sigma {{1 0 0 3.0} {2 0 0 1.0} {3 0 0 2.0}}] 1.0 1e-12
}

test plots_offset_sigma_one_sample_fails {
    check_error {plots::offset_sigma {{1 0 0 1.0}}} "two or more"
}

source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. scripts headroom.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set driver [file join [file dirname [file normalize [info script]]] .. spice nesta_rampdrv.spice]

proc write_case {text} {
    set channel [file tempfile path]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc pair_devices {} {
    return [lindex [headroom::read_netlist [file join $::cases headroom_pair.spice] pair] 1]
}

proc pair_table {} {
    return [measure::read_table [file join $::cases headroom_pair.txt]]
}

# columns for every node of x1; time in seconds
proc gate_table {rows} {
    set table [dict create]
    foreach name {time x1.g x1.d x1.s x1.h x1.e x1.f x1.vdd x1.vss} {
        dict set table $name {}
    }
    foreach row $rows {
        foreach name {time x1.g x1.d x1.s x1.h x1.e x1.f} value $row {
            dict lappend table $name $value
        }
        dict lappend table x1.vdd 1.2
        dict lappend table x1.vss 0.0
    }
    return $table
}

proc gate_devices {names} {
    set result {}
    foreach device [lindex [headroom::read_netlist [file join $::cases headroom_gate.spice] gate] 1] {
        if {[lindex $device 0] in $names} {
            lappend result $device
        }
    }
    return $result
}

# one conducting row, then one off row with the gate far from the bulk; XM's gate reaches 0.4 V over
# its source and drain 5/7 of the way from the first row to the second, at 1.9 - 0.4 * 5/7 V, and
# XQ's halfway, at 1.4 V from its bulk
set gate_rows {
    {0.0 1.9 1.0 1.0 -0.4 0.2 0.2}
    {1e-9 1.5 1.3 1.3 0.0 0.2 0.2}
}

test headroom_netlist_read {
    lassign [headroom::read_netlist [file join $cases headroom_pair.spice] pair] ports devices
    check_equal $ports {in out top vdd vss}
    check_equal [llength $devices] 3
    check_equal [lindex $devices 1] {XP sg13_lv_pmos {out in vdd vdd}}
    check_equal [lindex $devices 2] {XC cap_cmim {top out}}
}

test headroom_known_answer {
    set worst [headroom::worst [pair_table] x1 [pair_devices]]
    check_close [dict get $worst volts] 1.7 1e-9
    check_equal [dict get $worst device] x1.XC
    check_equal [dict get $worst pair] "plus to minus"
    check_close [dict get $worst time] 2e-9 1e-15
}

test headroom_report_lines {
    set lines [headroom::report [list -netlist [file join $cases headroom_pair.spice] \
        -subckt pair -instances x1 -table [file join $cases headroom_pair.txt] -vdd 1.2]]
    check_equal [lindex $lines 0] "# largest pair: x1.XC plus to minus, 1.7000 V at 2.000 ns"
    check_equal [lrange $lines end-1 end] {{max_pair_v = 1.7} {headroom_v = -0.5}}
}

test headroom_worst_either_order {
    set devices [pair_devices]
    foreach order [list $devices [lreverse $devices]] {
        set worst [headroom::worst [pair_table] x1 $order]
        check_equal [dict get $worst device] x1.XC
        check_close [dict get $worst volts] 1.7 1e-9
    }
    set devices [gate_devices {XM XQ}]
    foreach order [list $devices [lreverse $devices]] {
        set worst [headroom::worst [gate_table $gate_rows] x1 $order]
        check_equal [dict get $worst device] x1.XM
        check_close [dict get $worst volts] [expr {1.9 - 0.4 * 5 / 7.0}] 1e-9
    }
}

# one row each, with g d s of the NMOS and its bulk at VSS
test headroom_each_pair_counted {
    foreach {row pair} {
        {-0.6 0.8 -0.8} "drain to source"
        {1.0 0.9 -0.7} "gate to source"
        {1.0 -0.7 0.9} "gate to drain"
        {1.0 1.6 1.0} "drain to bulk"
        {1.0 1.0 1.6} "source to bulk"
        {1.5 1.3 1.3} "gate to bulk"
    } {
        set table [gate_table [list [concat 0.0 $row 0.0 0.0 0.0] [concat 1e-9 $row 0.0 0.0 0.0]]]
        set worst [headroom::worst $table x1 [gate_devices XM]]
        check_equal [dict get $worst pair] $pair
    }
}

test headroom_gate_bulk_only_while_off {
    set worst [headroom::worst [gate_table $gate_rows] x1 [gate_devices XM]]
    check_close [dict get $worst volts] [expr {1.9 - 0.4 * 5 / 7.0}] 1e-9
    check_equal [dict get $worst pair] "gate to bulk"
    check_close [dict get $worst time] [expr {5e-9 / 7}] 1e-15
    check_close [dict get $worst skipped volts] 1.9 1e-9

    set worst [headroom::worst [gate_table $gate_rows] x1 [gate_devices XQ]]
    check_close [dict get $worst volts] 1.4 1e-9
    check_equal [dict get $worst pair] "gate to bulk"
    check_close [dict get $worst time] 0.5e-9 1e-15
    check_close [dict get $worst skipped volts] 1.6 1e-9
}

# every node of the driver at 0.6 V but its two inputs, which no device of the driver joins
test headroom_added_device_enters {
    lassign [headroom::read_netlist $driver nesta_rampdrv] ports devices
    set table [dict create time {0.0 1e-9 2e-9}]
    foreach node [headroom::nodes $ports $devices] {
        switch $node {
            inp {set value 1.5}
            inn {set value -0.2}
            default {set value 0.6}
        }
        dict set table xar.$node [list 0.6 $value 0.6]
    }
    set worst [headroom::worst $table xar $devices]
    check_close [dict get $worst volts] 0.9 1e-9

    set channel [open $driver r]
    set text [read $channel]
    close $channel
    set added "XMADDED INP VDD INN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u"
    set text [regsub {\n\.ends} $text "\n$added\n.ends"]
    lassign [headroom::read_netlist [write_case $text] nesta_rampdrv] ports devices
    set worst [headroom::worst $table xar $devices]
    check_close [dict get $worst volts] 1.7 1e-9
    check_equal [dict get $worst device] xar.XMADDED
    check_equal [dict get $worst pair] "drain to source"
}

test headroom_missing_column_fails {
    set table [pair_table]
    dict unset table x1.top
    check_error {headroom::worst $table x1 [pair_devices]} "no column x1.top"
    check_error {headroom::report [list -netlist [file join $cases headroom_pair.spice] \
        -subckt pair -instances x2 -table [file join $cases headroom_pair.txt] -vdd 1.2]} \
        "no column x2.in"
}

test headroom_missing_netlist_fails {
    check_error {headroom::read_netlist [file join $cases no_such.spice] pair} "no netlist"
    check_error {headroom::read_netlist [file join $cases headroom_pair.spice] other} \
        "no subcircuit other"
}

test headroom_garbled_netlist_fails {
    set good "XN OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u"
    foreach {line pattern} {
        "XN OUT IN VSS sg13_lv_nmos w=1u l=0.13u" "3 nodes"
        "XN OUT IN VSS VSS widget w=1u" "unknown device widget"
        "R1 OUT VSS 1k" "cannot read"
        "XN OUT IN VSS VSS sg13_lv_nmos w = 1u" "unknown device 1u"
        ".param w=1u" "cannot read"
    } {
        set path [write_case ".subckt pair IN OUT VSS\n$good\n$line\n.ends\n"]
        check_error {headroom::read_netlist $path pair} $pattern
    }
    set path [write_case ".subckt pair IN OUT VSS\n$good\n"]
    check_error {headroom::read_netlist $path pair} "no .ends"
    set path [write_case "+ w=1u\n.subckt pair IN OUT VSS\n$good\n.ends\n"]
    check_error {headroom::read_netlist $path pair} "continuation"
}

test headroom_missing_or_garbled_table_fails {
    set arguments [list -netlist [file join $cases headroom_pair.spice] -subckt pair \
        -instances x1 -vdd 1.2 -table]
    check_error {headroom::report [concat $arguments [file join $cases no_such.txt]]} \
        "no waveform table"
    set path [write_case " time x1.in x1.out x1.top x1.vdd x1.vss\n 0 0 1.2 1.2 1.2 0\n 1e-9 1.2 0 x 1.2 0\n"]
    check_error {headroom::report [concat $arguments $path]} "not a number"
    set path [write_case " time x1.in x1.out x1.top x1.vdd x1.vss\n 0 0 1.2 1.2 1.2 0\n 1e-9 1.2 0 1.2\n"]
    check_error {headroom::report [concat $arguments $path]} "fields"
}

# two gates released at 10.05 ns, after an early pulse of REL: bootp ramps in 0.8 ns to 2.0 V over an input at 1.0 V and
# reaches it 0.25 ns after the release; bootn ramps in 1.6 ns to 1.1 V over an input at VSS and
# reaches 10 mV 0.54545 ns after the release
proc timing_table {} {
    set table [dict create]
    for {set step 0} {$step <= 1200} {incr step} {
        set t [expr {$step * 1e-11}]
        set ns [expr {$step / 100.0}]
        dict lappend table time $t
        if {$ns > 0.2 && $ns < 0.6} {
            dict lappend table x1.rel 1.2
        } else {
            dict lappend table x1.rel [expr {$ns <= 10.0 ? 0.0 : min(1.2, ($ns - 10.0) * 12.0)}]
        }
        dict lappend table x1.inp 1.0
        dict lappend table x1.inn 0.0
        if {$ns < 10.1} {
            set p [expr {min(2.0, max(0.0, ($ns - 1.0) * 2.0))}]
            set n [expr {min(1.1, max(0.0, ($ns - 1.0) * 0.55))}]
        } else {
            set p [expr {max(0.0, 2.0 - ($ns - 10.1) * 5.0)}]
            set n [expr {max(0.0, 1.1 - ($ns - 10.1) * 2.2)}]
        }
        dict lappend table x1.bootp $p
        dict lappend table x1.bootn $n
    }
    return $table
}

test headroom_gate_timing_known_answer {
    set timing [headroom::gate_timing [timing_table] x1 {{bootp inp} {bootn inn}} rel 1.2]
    lassign $timing p n
    check_equal [dict get $p gate] x1.bootp
    check_close [dict get $p ramp] 0.8e-9 1e-13
    check_close [dict get $p release] 0.25e-9 1e-13
    check_close [dict get $p boot] 1.0 1e-9
    check_close [dict get $n ramp] 1.6e-9 1e-13
    check_close [dict get $n release] 0.545454e-9 1e-13
    check_close [dict get $n boot] 1.1 1e-9
}

test headroom_gate_figures_either_order {
    set path [write_case ""]
    foreach gates {bootp:inp,bootn:inn bootn:inn,bootp:inp} {
        set channel [open $path w]
        set table [timing_table]
        set names [dict keys $table]
        puts $channel [join $names]
        set count [llength [dict get $table time]]
        for {set row 0} {$row < $count} {incr row} {
            set values {}
            foreach name $names {
                lappend values [lindex [dict get $table $name] $row]
            }
            puts $channel [join $values]
        }
        close $channel
        set lines [headroom::report [list -netlist [file join $::cases headroom_timing.spice] \
            -subckt timing -instances x1 -table $path -vdd 1.2 -gates $gates -release rel]]
        check_equal [lrange $lines end-2 end] {{ramp_ns = 1.6} {release_ns = 0.54545} {boot_v = 1}}
    }
}

test headroom_gate_never_released_fails {
    set table [timing_table]
    dict set table x1.rel [lrepeat [llength [dict get $table time]] 0.0]
    check_error {headroom::gate_timing $table x1 {{bootp inp}} rel 1.2} "never rises"

    set table [timing_table]
    dict set table x1.bootn [lrepeat [llength [dict get $table time]] 1.1]
    check_error {headroom::gate_timing $table x1 {{bootn inn}} rel 1.2} "does not ramp"

    set table [timing_table]
    set held {}
    foreach t [dict get $table time] value [dict get $table x1.bootn] {
        lappend held [expr {$t > 10e-9 ? 0.5 : $value}]
    }
    dict set table x1.bootn $held
    check_error {headroom::gate_timing $table x1 {{bootn inn}} rel 1.2} "does not reach its input"
}

# slices flattened into their parent: three rows with a known largest voltage on each rated pair.
# XS1.XMT is off in the first row and conducting in the second, and its gate reaches 0.4 V over the
# star 1/7 of the way, at 1.4 + 0.1/7 V from its bulk; slice 0's XMS reaches it at 0.4 V. In the
# third row the dummies' gate line is 0.25 V below VSS, the largest gate to bulk on the
# accumulating side.
proc nested_devices {} {
    return [lindex [headroom::read_netlist [file join $::cases headroom_nested.spice] nested] 1]
}

proc nested_arguments {args} {
    return [concat [list -table [file join $::cases headroom_nested.txt] -report pairs \
        -netlist [file join $::cases headroom_nested.spice] -subckt nested -instances x1] $args]
}

test headroom_nested_netlist_flattened {
    lassign [headroom::read_netlist [file join $cases headroom_nested.spice] nested] ports devices
    check_equal $ports {g g0 g1 gd top0 top1 vss}
    check_equal [llength $devices] 9
    check_equal [lindex $devices 0] {XMG sg13_lv_nmos {star g vss vss}}
    check_equal [lindex $devices 3] {XS0.XMR sg13_lv_nmos {top0 g xs0.mid vss}}
    check_equal [lindex $devices 8] {XS1.XMS sg13_lv_nmos {xs1.mid gd vss vss}}
    check_equal [headroom::nodes $ports $devices] {g g0 g1 gd top0 top1 vss star xs0.mid xs1.mid}
}

test headroom_pairs_known_answer {
    set worst [headroom::worst [measure::read_table [file join $cases headroom_nested.txt]] x1 \
        [nested_devices]]
    foreach {pair volts device time} {
        "gate to source" 1.6 x1.XS1.XMT 1e-9
        "gate to drain" 1.55 x1.XS0.XMR 1e-9
        "gate to bulk" 1.4142857142857 x1.XS1.XMT 0.142857142857e-9
        "drain to source" 1.3 x1.XS1.XMS 0.0
    } {
        check_close [dict get $worst by_pair $pair volts] $volts 1e-9
        check_equal [dict get $worst by_pair $pair device] $device
        check_close [dict get $worst by_pair $pair time] $time 1e-15
    }
    check_close [dict get $worst skipped volts] 1.5 1e-9
    check_equal [dict get $worst skipped device] x1.XS1.XMT
}

test headroom_pairs_report_lines {
    set lines [headroom::report [nested_arguments]]
    check_equal [lindex $lines 0] "# largest gate to source: x1.XS1.XMT, 1.6000 V at 1.000 ns"
    check_equal [lrange $lines end-4 end] [list "gate_source_v = 1.6" "gate_drain_v = 1.55" \
        "gate_bulk_v = 0.25" "drain_source_v = 1.3" "gate_v = 1.6"]
    check_equal [lindex $lines 2] "# largest gate to bulk: x1.XS0.XMD, 0.2500 V at 2.000 ns"
    check_equal [lindex $lines 4] \
        "# gate to bulk toward inversion, not counted: 1.5000 V on x1.XS1.XMT"
}

test headroom_pairs_either_order {
    set table [measure::read_table [file join $cases headroom_nested.txt]]
    set devices [nested_devices]
    foreach order [list $devices [lreverse $devices]] {
        set worst [headroom::worst $table x1 $order]
        check_equal [dict get $worst by_pair "gate to drain" device] x1.XS0.XMR
        check_equal [dict get $worst by_pair "drain to source" device] x1.XS1.XMS
    }
    set first [headroom::worst $table x1 [headroom::select $devices xs0.*]]
    set second [headroom::worst $table x1 [headroom::select $devices xs1.*]]
    foreach order [list [list $first $second] [list $second $first]] {
        set merged [headroom::merge $order]
        check_close [dict get $merged by_pair "gate to source" volts] 1.6 1e-9
        check_close [dict get $merged by_pair "gate to drain" volts] 1.55 1e-9
        check_equal [dict get $merged device] x1.XS1.XMT
    }
}

# slice 0 alone, whose gate to drain of 1.55 V is the largest gate figure
test headroom_device_patterns {
    set lines [headroom::report [nested_arguments -devices XS0.*]]
    check_equal [lrange $lines end-4 end] [list "gate_source_v = 1.45" "gate_drain_v = 1.55" \
        "gate_bulk_v = 0.25" "drain_source_v = 1.2" "gate_v = 1.55"]
    check_error {headroom::report [nested_arguments -devices xq*]} "no device of nested matches xq*"
}

# the nested table with the inverter pair's nodes beside it
proc nested_pair_table {} {
    return [write_case [join {
        " time x1.g x1.g0 x1.g1 x1.gd x1.top0 x1.top1 x1.vss x1.star x1.xs0.mid x1.xs1.mid x1.in x1.out x1.top x1.vdd"
        " 0 0 0 1.4 0 0 1.3 0 1.2 0 1.3 0 1.2 1.2 1.2"
        " 1e-9 1.2 0 1.5 1.1 -0.35 0.2 0 -0.1 0 0.6 -0.5 1.2 1.2 1.2"
    } \n]\n]
}

test headroom_groups_add_up {
    set pair [list -netlist [file join $cases headroom_pair.spice] -subckt pair -instances x1]
    set table [nested_pair_table]
    foreach order [list [concat [nested_arguments] $pair] [concat $pair [nested_arguments]]] {
        set lines [headroom::report [concat $order -table $table]]
        check_equal [lindex $lines end-4] "gate_source_v = 1.7"
        check_equal [lindex $lines end-2] "gate_bulk_v = 0.5"
    }
}

# the same table, each group under its own label: slice 1's switch and the inverter's PMOS
test headroom_labels_apart {
    set table [nested_pair_table]
    set lines [headroom::report [concat [nested_arguments -label slices] \
        -netlist [file join $cases headroom_pair.spice] -subckt pair -instances x1 -label pair \
        -table $table]]
    check_equal [lsearch -inline -all $lines "*gate_v = *"] {{slices_gate_v = 1.6} {pair_gate_v = 1.7}}
    check_equal [lsearch -inline $lines "pair_drain_source_v = *"] "pair_drain_source_v = 1.2"
    check_equal [lindex $lines 0] "# slices, largest gate to source: x1.XS1.XMT, 1.6000 V at 1.000 ns"
    check_error {headroom::report [list -netlist [file join $cases headroom_pair.spice] -subckt pair \
        -instances x1 -label pair -vdd 1.2]} "-label needs -report pairs"
}

# a gate ramp over a source and drain at 1.3 V leaves the off state at 1.7 V, however coarsely
# it is sampled
test headroom_gate_bulk_edge_between_points {
    foreach step {0.4e-9 0.1e-9 0.013e-9} {
        set table [dict create]
        for {set t 0.0} {$t <= 2e-9 + 1e-15} {set t [expr {$t + $step}]} {
            dict lappend table time $t
            dict lappend table x1.g [expr {$t / 1e-9}]
            foreach node {d s h e f} {
                dict lappend table x1.$node 1.3
            }
            dict lappend table x1.vdd 1.2
            dict lappend table x1.vss 0.0
        }
        set worst [headroom::worst $table x1 [gate_devices XM]]
        check_close [dict get $worst by_pair "gate to bulk" volts] 1.7 1e-9
        check_close [dict get $worst by_pair "gate to bulk" time] 1.7e-9 1e-15
    }
}

# XM's gate goes from 0.3 V below its bulk to 1.5 V above it and XQ's from 0.7 V above to 1.2 V
# below; the accumulating side counts 0.3 and 0.7 V, while the off rule reads XM between the rows
test headroom_gate_bulk_accumulating_side {
    set table [gate_table {{0.0 -0.3 0.5 0.5 1.9 0.5 0.5} {1e-9 1.5 0.5 0.5 0.0 0.5 0.5}}]
    foreach {device counted skipped} {XM 0.3 1.5 XQ 0.7 1.2} {
        set worst [headroom::worst $table x1 [gate_devices $device] accumulation]
        check_close [dict get $worst by_pair "gate to bulk" volts] $counted 1e-9
        check_close [dict get $worst by_pair "gate to bulk" time] 0.0 1e-15
        check_close [dict get $worst skipped volts] $skipped 1e-9
    }
    set worst [headroom::worst $table x1 [gate_devices XM]]
    check_close [dict get $worst by_pair "gate to bulk" volts] 0.9 1e-9
    check_error {headroom::worst $table x1 [gate_devices XM] inversion} \
        "off or accumulation, not inversion"
}

test headroom_bad_arguments_fail {
    check_error {headroom::report [nested_arguments -report volts]} "headroom or pairs, not volts"
    check_error {headroom::report [nested_arguments -subckt other]} "-subckt given twice"
    check_error {headroom::report [list -subckt nested -instances x1]} "-netlist is missing"
    check_error {headroom::report [concat [nested_arguments] -netlist x.spice -instances x1]} \
        "-subckt is missing"
    check_error {headroom::report [concat [nested_arguments -report headroom -vdd 1.2] \
        -netlist [file join $cases headroom_pair.spice] -subckt pair -instances x1 \
        -gates top:in -release in]} "-gates takes one -netlist"
}

test headroom_garbled_nesting_fails {
    set path [write_case ".subckt loop A VSS\nXL A VSS loop\n.ends\n"]
    check_error {headroom::read_netlist $path loop} "loop instantiates itself"
    set text [string map {"XS1 G1 G GD TOP1 STAR VSS" "XS1 G1 G GD TOP1 VSS"} \
        [read [set channel [open [file join $cases headroom_nested.spice]]]]]
    close $channel
    check_error {headroom::read_netlist [write_case $text] nested} \
        "XS1 has 5 nodes, nested_slice takes 6"
    set path [write_case ".subckt outer A VSS\n.subckt inner B VSS\n.ends\n.ends\n"]
    check_error {headroom::read_netlist $path outer} ".subckt inside outer"
}

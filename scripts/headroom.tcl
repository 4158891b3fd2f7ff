# terminal-pair headroom of every device of a subcircuit, from a wrdata table of its nodes
#
# The table holds one column for each node of each instance, named INSTANCE.NODE in lower case;
# a deck writes the port nets under those names with let (let xdrv.inp = v(inp1)).

source [file join [file dirname [info script]] measure.tcl]

namespace eval headroom {
    variable terminals {
        sg13_lv_nmos {d g s b}
        sg13_lv_pmos {d g s b}
        cap_cmim {plus minus}
        rppd {1 2 bn}
        rsil {1 2 bn}
        rhigh {1 2 bn}
        isolbox {isosub nwell bn}
        cparasitic {}
        rparasitic {}
    }
    variable terminal_names {
        d drain g gate s source b bulk plus plus minus minus 1 {end 1} 2 {end 2} bn body
        isosub {isolated well} nwell n-well
    }

    # the headroom figure counts gate to bulk only while the channel is off, and gate to source or
    # drain otherwise. The off state's end is read between table points, so that a fast gate ramp
    # reads the same whatever the simulator's step.
    variable conducting 0.4

    # the gate only approaches an input at VSS, so 10 mV above the input counts as reached
    variable reached 0.01

    # gate level and input are read this long before the release edge
    variable settled 0.3e-9

    # the pairs that a device rating bounds, and the figure of each
    variable rated_pairs {
        "gate to source" gate_source_v
        "gate to drain" gate_drain_v
        "gate to bulk" gate_bulk_v
        "drain to source" drain_source_v
    }
}

# devices of one subcircuit: {ports devices}, each device {name model nodes}; an instance of
# another subcircuit of the same file is flattened, its devices named INSTANCE.DEVICE and its inner
# nodes INSTANCE.NODE
proc headroom::read_netlist {path subckt} {
    if {![file readable $path]} {
        error "no netlist at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {(^|\s)\$.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path:$number: continuation of nothing"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    # every subcircuit of the file: name -> {ports body}, body a list of {where words}
    set circuits [dict create]
    set inside ""
    foreach entry $lines {
        lassign $entry number line
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$inside ne ""} {
                error "$path:$number: .subckt inside $inside"
            }
            set inside [string tolower [lindex $words 1]]
            if {[dict exists $circuits $inside]} {
                error "$path:$number: [lindex $words 1] defined twice"
            }
            set ports {}
            foreach word [lrange $words 2 end] {
                if {[string first = $word] >= 0} break
                lappend ports [string tolower $word]
            }
            dict set circuits $inside [list $ports {}]
            continue
        }
        if {$first eq ".ends"} {
            set inside ""
            continue
        }
        if {$inside ne ""} {
            lassign [dict get $circuits $inside] ports body
            lappend body [list "$path:$number" $words]
            dict set circuits $inside [list $ports $body]
        }
    }
    set name [string tolower $subckt]
    if {![dict exists $circuits $name]} {
        error "$path: no subcircuit $subckt"
    }
    if {$inside eq $name} {
        error "$path: $subckt has no .ends"
    }

    set ports [lindex [dict get $circuits $name] 0]
    set devices [flatten $circuits $name {} [list $name]]
    if {[llength $devices] == 0} {
        error "$path: $subckt has no devices"
    }
    return [list $ports $devices]
}

# devices of subcircuit name with its ports renamed by map, inner nodes and names under prefix
proc headroom::flatten {circuits name map within {prefix ""}} {
    lassign [dict get $circuits $name] ports body
    set devices {}
    foreach entry $body {
        lassign $entry where words
        set last [expr {[llength $words] - 1}]
        while {$last > 0 && [string first = [lindex $words $last]] >= 0} {
            incr last -1
        }
        set model [string tolower [lindex $words $last]]
        if {![dict exists $circuits $model]} {
            set device [device $where $words]
            if {[llength $device] == 0} continue
            lassign $device device_name device_model nodes
            set renamed {}
            foreach node $nodes {
                lappend renamed [rename_node $node $map $prefix]
            }
            lappend devices [list $prefix$device_name $device_model $renamed]
            continue
        }

        set instance [lindex $words 0]
        if {$model in $within} {
            error "$where: $instance: $model instantiates itself"
        }
        set child_ports [lindex [dict get $circuits $model] 0]
        set nodes [string tolower [lrange $words 1 [expr {$last - 1}]]]
        if {[llength $nodes] != [llength $child_ports]} {
            error "$where: $instance has [llength $nodes] nodes, $model takes [llength $child_ports]"
        }
        set child_map [dict create]
        foreach port $child_ports node $nodes {
            dict set child_map $port [rename_node $node $map $prefix]
        }
        lappend devices {*}[flatten $circuits $model $child_map [concat $within $model] \
            "$prefix$instance."]
    }
    return $devices
}

proc headroom::rename_node {node map prefix} {
    if {[dict exists $map $node]} {
        return [dict get $map $node]
    }
    return [string tolower $prefix]$node
}

# one instance line; kit wire parasitics stand for routing, not devices, and give nothing
proc headroom::device {where words} {
    variable terminals
    set name [lindex $words 0]
    if {![string match -nocase x* $name]} {
        error "$where: cannot read '[join $words]'"
    }
    set last [expr {[llength $words] - 1}]
    while {$last > 0 && [string first = [lindex $words $last]] >= 0} {
        incr last -1
    }
    set model [string tolower [lindex $words $last]]
    if {![dict exists $terminals $model]} {
        error "$where: $name: unknown device $model"
    }
    set nodes [string tolower [lrange $words 1 [expr {$last - 1}]]]
    set names [dict get $terminals $model]
    if {$model in {cparasitic rparasitic}} {
        if {[llength $nodes] != 2} {
            error "$where: $name has [llength $nodes] nodes, $model takes 2"
        }
        return {}
    }
    if {[llength $nodes] != [llength $names]} {
        error "$where: $name has [llength $nodes] nodes, $model takes [llength $names]"
    }
    return [list $name $model $nodes]
}

# the nodes that the devices use, ports first
proc headroom::nodes {ports devices} {
    set used {}
    foreach device $devices {
        foreach node [lindex $device 2] {
            if {$node ni $used} {
                lappend used $node
            }
        }
    }
    set result {}
    foreach node [concat $ports $used] {
        if {$node in $used && $node ni $result} {
            lappend result $node
        }
    }
    return $result
}

# devices whose names match any of the glob patterns, in any case
proc headroom::select {devices patterns} {
    if {[llength $patterns] == 0} {
        return $devices
    }
    set result {}
    foreach device $devices {
        foreach pattern $patterns {
            if {[string match -nocase $pattern [lindex $device 0]]} {
                lappend result $device
                break
            }
        }
    }
    return $result
}

# terminal index pairs; a third element 1 marks gate to bulk
proc headroom::pairs {model} {
    variable terminals
    if {$model in {sg13_lv_nmos sg13_lv_pmos}} {
        return {{0 2 0} {1 2 0} {1 0 0} {0 3 0} {2 3 0} {1 3 1}}
    }
    set count [llength [dict get $terminals $model]]
    set result {}
    for {set first 0} {$first < $count} {incr first} {
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lappend result [list $first $second 0]
        }
    }
    return $result
}

proc headroom::pair_name {model first second} {
    variable terminals
    variable terminal_names
    set names [dict get $terminals $model]
    set a [dict get $terminal_names [lindex $names $first]]
    set b [dict get $terminal_names [lindex $names $second]]
    return "$a to $b"
}

# largest voltage across any counted pair of any device of the given instances:
# dict of volts, device, pair, time, the largest gate to bulk left out, and by_pair, the same dict
# of volts, device and time for each pair name. Gate to bulk counts while the device is off (rule
# off) or only with the gate on the accumulating side of its bulk, below it for an NMOS and above
# it for a PMOS (rule accumulation), because a gate on the other side is over a depleted or
# inverted surface that follows the source and drain.
proc headroom::worst {table instances devices {rule off}} {
    variable conducting
    if {$rule ni {off accumulation}} {
        error "gate to bulk rule is off or accumulation, not $rule"
    }
    set times [measure::column $table time]
    set worst [dict create volts -1.0 device {} pair {} time 0.0]
    set skipped [dict create volts 0.0 device {}]
    set by_pair [dict create]

    foreach instance $instances {
        foreach device $devices {
            lassign $device name model nodes
            set columns {}
            foreach node $nodes {
                lappend columns [measure::column $table $instance.$node]
            }
            set sense [expr {$model eq "sg13_lv_pmos" ? -1.0 : 1.0}]
            foreach pair [pairs $model] {
                lassign $pair first second gate_bulk
                set a [lindex $columns $first]
                set b [lindex $columns $second]
                if {$gate_bulk} {
                    set drain [lindex $columns 0]
                    set source [lindex $columns 2]
                }
                set largest -1.0
                set time 0.0
                set index -1
                set previous_margin {}
                foreach va $a vb $b {
                    incr index
                    set volts [expr {abs($va - $vb)}]
                    if {$gate_bulk && $rule eq "accumulation"} {
                        if {$sense * ($vb - $va) < 0.0} {
                            if {$volts > [dict get $skipped volts]} {
                                set skipped [dict create volts $volts device $instance.$name]
                            }
                            continue
                        }
                    } elseif {$gate_bulk} {
                        set margin [expr {max($sense * ($va - [lindex $source $index]),
                            $sense * ($va - [lindex $drain $index])) - $conducting}]

                        # the gate crossed the conducting level between two points: the off state
                        # ends there, at a gate to bulk read between the two
                        if {$previous_margin ne "" && ($margin > 0.0) != ($previous_margin > 0.0)} {
                            set fraction [expr {$previous_margin / ($previous_margin - $margin)}]
                            set edge [expr {abs($previous_difference
                                + $fraction * ($va - $vb - $previous_difference))}]
                            if {$edge > $largest} {
                                set largest $edge
                                set time [expr {$previous_time
                                    + $fraction * ([lindex $times $index] - $previous_time)}]
                            }
                        }
                        set previous_margin $margin
                        set previous_difference [expr {$va - $vb}]
                        set previous_time [lindex $times $index]

                        if {$margin > 0.0} {
                            if {$volts > [dict get $skipped volts]} {
                                set skipped [dict create volts $volts device $instance.$name]
                            }
                            continue
                        }
                    }
                    if {$volts > $largest} {
                        set largest $volts
                        set time [lindex $times $index]
                    }
                }
                if {$largest < 0.0} continue

                set pair_name [pair_name $model $first $second]
                if {$largest > [dict get $worst volts]} {
                    set worst [dict create volts $largest device $instance.$name pair $pair_name \
                        time $time]
                }
                if {![dict exists $by_pair $pair_name]
                        || $largest > [dict get $by_pair $pair_name volts]} {
                    dict set by_pair $pair_name \
                        [dict create volts $largest device $instance.$name time $time]
                }
            }
        }
    }
    dict set worst skipped $skipped
    dict set worst by_pair $by_pair
    return $worst
}

# ramp, release and boot level of each bootstrapped gate at the last release edge;
# gates is a list of {gate input} port pairs, release the port that opens them
proc headroom::gate_timing {table instances gates release vdd} {
    variable reached
    variable settled
    set times [measure::column $table time]
    set result {}
    foreach instance $instances {
        set edges [measure::crossings $times [measure::column $table $instance.$release] \
            [expr {$vdd / 2.0}] rise]
        if {[llength $edges] == 0} {
            error "$instance.$release never rises"
        }
        set edge [lindex $edges end]
        set before [expr {$edge - $settled}]

        foreach pair $gates {
            lassign $pair gate input
            set name $instance.$gate
            set gate_values [measure::column $table $name]
            set input_values [measure::column $table $instance.$input]
            set level [measure::value_at $times $gate_values $before]
            set boot [expr {$level - [measure::value_at $times $input_values $before]}]

            set starts {}
            foreach time [measure::crossings $times $gate_values [expr {0.1 * $level}] rise] {
                if {$time < $edge} {
                    lappend starts $time
                }
            }
            if {[llength $starts] == 0} {
                error "$name does not ramp before $instance.$release"
            }
            set start [lindex $starts end]
            set top {}
            foreach time [measure::crossings $times $gate_values [expr {0.9 * $level}] rise] {
                if {$time > $start && $time < $edge} {
                    set top $time
                    break
                }
            }
            if {$top eq ""} {
                error "$name does not reach 90% before $instance.$release"
            }

            set margin {}
            foreach g $gate_values i $input_values {
                lappend margin [expr {$g - max($i, $reached)}]
            }
            set off {}
            foreach time [measure::crossings $times $margin 0.0 fall] {
                if {$time > $edge} {
                    set off $time
                    break
                }
            }
            if {$off eq ""} {
                error "$name does not reach its input after $instance.$release"
            }
            lappend result [dict create gate $name ramp [expr {$top - $start}] \
                release [expr {$off - $edge}] boot $boot]
        }
    }
    return $result
}

# the largest of several results of worst, by_pair merged
proc headroom::merge {results} {
    set merged [dict create volts -1.0 device {} pair {} time 0.0]
    set skipped [dict create volts 0.0 device {}]
    set by_pair [dict create]
    foreach result $results {
        if {[dict get $result volts] > [dict get $merged volts]} {
            foreach key {volts device pair time} {
                dict set merged $key [dict get $result $key]
            }
        }
        if {[dict get $result skipped volts] > [dict get $skipped volts]} {
            set skipped [dict get $result skipped]
        }
        dict for {pair worst} [dict get $result by_pair] {
            if {![dict exists $by_pair $pair]
                    || [dict get $worst volts] > [dict get $by_pair $pair volts]} {
                dict set by_pair $pair $worst
            }
        }
    }
    dict set merged skipped $skipped
    dict set merged by_pair $by_pair
    return $merged
}

# options and groups of the command line; each -netlist starts a group of -subckt, -instances,
# -devices and -label
proc headroom::arguments {arguments} {
    if {[llength $arguments] % 2 != 0} {
        error "usage: headroom.tcl -netlist FILE -subckt NAME -instances X1,X2 ?-devices PATTERN,..?\
            ?-label NAME? ?-netlist ...? ?-table FILE? ?-report headroom|pairs?\
            ?-gates GATE:INPUT,.. -release PORT? ?-vdd VOLTS?"
    }
    set options [dict create -table headroom.txt -gates {} -release {} -report headroom]
    set groups {}
    set group {}
    foreach {key value} $arguments {
        switch -- $key {
            -netlist {
                if {[dict size $group] > 0} {
                    lappend groups $group
                }
                set group [dict create -netlist $value]
            }
            -subckt - -instances - -devices - -label {
                if {[dict exists $group $key]} {
                    error "$key given twice for one -netlist"
                }
                dict set group $key $value
            }
            -table - -gates - -release - -vdd - -report {
                dict set options $key $value
            }
            default {
                error "unknown option $key"
            }
        }
    }
    if {[dict size $group] > 0} {
        lappend groups $group
    }
    if {[llength $groups] == 0} {
        error "-netlist is missing"
    }
    foreach group $groups {
        foreach key {-netlist -subckt -instances} {
            if {![dict exists $group $key]} {
                error "$key is missing"
            }
        }
    }
    if {[dict get $options -report] ni {headroom pairs}} {
        error "-report is headroom or pairs, not [dict get $options -report]"
    }
    if {[dict get $options -gates] ne "" && [llength $groups] != 1} {
        error "-gates takes one -netlist"
    }
    foreach group $groups {
        if {[dict exists $group -label] && [dict get $options -report] ne "pairs"} {
            error "-label needs -report pairs"
        }
    }
    return [list $options $groups]
}

# a comment on the largest gate to bulk that a result left out, if any
proc headroom::skipped_line {worst what} {
    set skipped [dict get $worst skipped]
    if {[dict get $skipped device] eq ""} {
        return {}
    }
    return [list [format "# %s, not counted: %.4f V on %s" $what [dict get $skipped volts] \
        [dict get $skipped device]]]
}

# the bench's lines: a comment naming the largest pair, then the figures
proc headroom::report {arguments} {
    variable rated_pairs
    lassign [arguments $arguments] options groups
    set folder [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "."}]
    set table [measure::read_table [file join $folder [dict get $options -table]]]

    # results by label, in the order the labels first appear
    set results [dict create]
    foreach group $groups {
        set subckt [dict get $group -subckt]
        lassign [read_netlist [dict get $group -netlist] $subckt] ports devices
        set patterns {}
        if {[dict exists $group -devices]} {
            set patterns [split [dict get $group -devices] ,]
            set devices [select $devices $patterns]
            if {[llength $devices] == 0} {
                error "no device of $subckt matches [join $patterns ,]"
            }
        }
        set instances [string tolower [split [dict get $group -instances] ,]]
        foreach instance $instances {
            foreach node [nodes $ports $devices] {
                measure::column $table $instance.$node
            }
        }
        set label [expr {[dict exists $group -label] ? [dict get $group -label] : ""}]
        set rule [expr {[dict get $options -report] eq "pairs" ? "accumulation" : "off"}]
        dict lappend results $label [worst $table $instances $devices $rule]
    }

    set lines {}
    if {[dict get $options -report] eq "pairs"} {
        set figures {}
        dict for {label group_results} $results {
            set worst [merge $group_results]
            set prefix [expr {$label eq "" ? "" : "${label}_"}]
            set heading [expr {$label eq "" ? "" : "$label, "}]
            set gate -1.0
            foreach {pair figure} $rated_pairs {
                if {![dict exists $worst by_pair $pair]} {
                    error "no device has a $pair pair"
                }
                set largest [dict get $worst by_pair $pair]
                set volts [dict get $largest volts]
                lappend lines [format "# %slargest %s: %s, %.4f V at %.3f ns" $heading $pair \
                    [dict get $largest device] $volts [expr {[dict get $largest time] / 1e-9}]]
                lappend figures [format "%s%s = %.5g" $prefix $figure $volts]
                if {$pair ne "drain to source"} {
                    set gate [expr {max($gate, $volts)}]
                }
            }
            lappend lines {*}[skipped_line $worst "${heading}gate to bulk toward inversion"]
            lappend figures [format "%sgate_v = %.5g" $prefix $gate]
        }
        return [concat $lines $figures]
    }

    set worst [merge [concat {*}[dict values $results]]]

    if {[dict exists $options -vdd]} {
        set vdd [dict get $options -vdd]
    } elseif {[info exists ::env(SIGNOFF_VDD)]} {
        set vdd $::env(SIGNOFF_VDD)
    } else {
        error "no -vdd and SIGNOFF_VDD is not set"
    }
    set volts [dict get $worst volts]
    lappend lines [format "# largest pair: %s %s, %.4f V at %.3f ns" [dict get $worst device] \
        [dict get $worst pair] $volts [expr {[dict get $worst time] / 1e-9}]]
    lappend lines {*}[skipped_line $worst "gate to bulk while conducting"]
    lappend lines [format "max_pair_v = %.5g" $volts]
    lappend lines [format "headroom_v = %.5g" [expr {$vdd - $volts}]]

    set gates {}
    foreach pair [split [dict get $options -gates] ,] {
        if {$pair eq ""} continue
        set parts [split [string tolower $pair] :]
        if {[llength $parts] != 2} {
            error "gate pair $pair is not GATE:INPUT"
        }
        lappend gates $parts
    }
    if {[llength $gates] > 0} {
        set release [string tolower [dict get $options -release]]
        if {$release eq ""} {
            error "-gates needs -release"
        }
        set instances [string tolower [split [dict get [lindex $groups 0] -instances] ,]]
        set timing [gate_timing $table $instances $gates $release $vdd]
        set ramp 0.0
        set slowest 0.0
        set boot 1e9
        foreach gate $timing {
            set ramp [expr {max($ramp, [dict get $gate ramp])}]
            set slowest [expr {max($slowest, [dict get $gate release])}]
            set boot [expr {min($boot, [dict get $gate boot])}]
        }
        lappend lines [format "ramp_ns = %.5g" [expr {$ramp / 1e-9}]]
        lappend lines [format "release_ns = %.5g" [expr {$slowest / 1e-9}]]
        lappend lines [format "boot_v = %.5g" $boot]
    }
    return $lines
}

proc headroom::main {arguments} {
    puts [join [report $arguments] \n]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {headroom::main $::argv} message]} {
        puts stderr "headroom.tcl: $message"
        exit 1
    }
}

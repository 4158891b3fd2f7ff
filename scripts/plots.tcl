# datasheet plots, drawn with gnuplot from a sign-off output folder

source [file join [file dirname [info script]] model.tcl]

namespace eval plots {
    variable names {ramp spectrum skew offset power linearity}
    variable size {640 400}
    variable power_parts {core_mw logic_mw drivers_mw vref_mw}
    variable full_scale_codes 16.0
    variable sample_rate 100e6
    variable corners {tt ss_cold ff_hot}
    variable colours {#1f5fa8 #2a8c3a #c0392b #8e44ad #d48a00 #555555}
}

# fields of one line of comma-separated values; a quoted field may hold commas and doubled quotes
proc plots::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set closed 0
    set length [string length $line]
    for {set index 0} {$index < $length} {incr index} {
        set char [string index $line $index]
        if {$quoted} {
            if {$char ne "\""} {
                append field $char
            } elseif {[string index $line [expr {$index + 1}]] eq "\""} {
                append field "\""
                incr index
            } else {
                set quoted 0
                set closed 1
            }
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
            set closed 0
        } elseif {$closed} {
            error "text after a closing quote"
        } elseif {$char eq "\""} {
            if {$field ne ""} {
                error "quote inside an unquoted field"
            }
            set quoted 1
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unterminated quote"
    }
    lappend fields $field
    return $fields
}

# values.csv of signoff sim and signoff run: a list of dicts keyed by the header's names
proc plots::read_values {path} {
    if {![file readable $path]} {
        error "no values table at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    if {[catch {csv_fields [string trimright [lindex $lines 0] \r]} header]} {
        error "$path:1: $header"
    }
    foreach name {row where value} {
        if {$name ni $header} {
            error "$path: no column $name in the header"
        }
    }
    set records {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} continue
        if {[catch {csv_fields $line} fields]} {
            error "$path:$number: $fields"
        }
        if {[llength $fields] != [llength $header]} {
            error "$path:$number: [llength $fields] fields, expected [llength $header]"
        }
        set record [dict create]
        foreach name $header field $fields {
            dict set record $name $field
        }
        lappend records $record
    }
    if {[llength $records] == 0} {
        error "$path: no rows"
    }
    return $records
}

# corner and sample of a values.csv place such as "tt sample 3" or "ff_hot, sigma of 30 samples"
proc plots::place {where} {
    if {![regexp {^([A-Za-z0-9_]+)} $where -> corner]} {
        error "no corner in '$where'"
    }
    set sample {}
    regexp {^[A-Za-z0-9_]+ sample (\d+)\M} $where -> sample
    return [list $corner $sample]
}

# {corner sample value} of every entry of one sign-off row
proc plots::row_values {records row} {
    set result {}
    foreach record $records {
        if {[dict get $record row] ne $row} continue
        set value [dict get $record value]
        if {![string is double -strict $value]} {
            error "row $row at '[dict get $record where]' has no number: '$value'"
        }
        lappend result [concat [place [dict get $record where]] [list $value]]
    }
    if {[llength $result] == 0} {
        error "no row $row in the values table"
    }
    return $result
}

# the largest value of a row at each corner, as a dict
proc plots::row_worst {records row {largest 1}} {
    set worst [dict create]
    foreach entry [row_values $records $row] {
        lassign $entry corner sample value
        if {![dict exists $worst $corner]} {
            dict set worst $corner $value
        } elseif {$largest} {
            dict set worst $corner [expr {max([dict get $worst $corner], $value)}]
        } else {
            dict set worst $corner [expr {min([dict get $worst $corner], $value)}]
        }
    }
    return $worst
}

# the worst of a row at each corner in the folder's values table
proc plots::values_worst {dir row} {
    set path [file join $dir spec values.csv]
    if {[catch {row_worst [read_values $path] $row} result]} {
        if {[string match "$path*" $result]} {
            error $result
        }
        error "$path: $result"
    }
    return $result
}

# figures that one run printed as "name = number", from the deck's, post script's or command's log
proc plots::run_figures {folder} {
    set figures [dict create]
    set logs 0
    foreach name {run.log post.log command.log} {
        set path [file join $folder $name]
        if {![file readable $path]} continue
        incr logs
        set channel [open $path r]
        foreach line [split [read $channel] \n] {
            if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> figure value]
                    && [string is double -strict $value]} {
                dict lappend figures $figure $value
            }
        }
        close $channel
    }
    if {$logs == 0} {
        error "no run log in $folder"
    }
    return $figures
}

proc plots::figure {figures name where} {
    if {![dict exists $figures $name]} {
        error "no figure $name in $where"
    }
    set values [lsort -unique -real [dict get $figures $name]]
    if {[llength $values] != 1} {
        error "figure $name has [llength $values] different values in $where"
    }
    return [lindex $values 0]
}

# supply and seed of a run, from its deck or, for a command bench, from its header
proc plots::run_settings {folder} {
    foreach name {run.sp header.spice} {
        set path [file join $folder $name]
        if {![file readable $path]} continue
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {![regexp -line {^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$} $text -> vdd]} {
            error "$path sets no vdd"
        }
        set seed 1
        regexp -line {^\.option\s.*\mseed=(\d+)} $text -> seed
        return [dict create vdd $vdd seed $seed]
    }
    error "no run.sp or header.spice in $folder"
}

# run folders of one bench, each as {name corner sample folder}
proc plots::points {dir bench} {
    set base [file join $dir spec $bench]
    set folders [lsort -dictionary [glob -nocomplain -types d -directory $base *]]
    if {[llength $folders] == 0} {
        error "no $bench runs under $base (signoff sim signoff/nesta.toml $bench ... --out [file normalize $dir])"
    }
    set result {}
    foreach folder $folders {
        set name [file tail $folder]
        set sample {}
        regexp {_sample_(\d+)} $name -> sample
        set corner [regsub {(_(sample|spare)_[0-9.]+)+$} $name ""]
        lappend result [list $name $corner $sample $folder]
    }
    return $result
}

# one-sided power of bins 1 to N/2 in dB against a full-scale sine, as {bin dB}
proc plots::spectrum_db {codes} {
    variable full_scale_codes
    set count [llength $codes]
    if {$count < 4 || $count % 2 != 0} {
        error "a spectrum needs an even number of codes, 4 or more, not $count"
    }
    set index 0
    foreach code $codes {
        if {![string is double -strict $code]} {
            error "code $index is $code, not a number"
        }
        incr index
    }
    set powers [sndr::spectrum $codes]
    set reference [expr {$full_scale_codes ** 2 * $count ** 2 / 2.0}]
    set half [expr {$count / 2}]
    set result {}
    for {set bin 1} {$bin <= $half} {incr bin} {
        set power [lindex $powers $bin]
        if {$bin < $half} {
            set power [expr {$power + [lindex $powers [expr {$count - $bin}]]}]
        }
        set power [expr {max($power, 1e-12 * $reference)}]
        lappend result [list $bin [expr {10 * log10($power / $reference)}]]
    }
    return $result
}

# each part of the power bench's total as {name mW percent}; figures maps names to values
proc plots::power_shares {figures} {
    variable power_parts
    set total 0.0
    foreach part $power_parts {
        if {![dict exists $figures $part]} {
            error "no power figure $part"
        }
        set value [dict get $figures $part]
        if {![string is double -strict $value]} {
            error "power figure $part is $value, not a number"
        }
        if {$value < 0} {
            error "power figure $part is negative ($value)"
        }
        set total [expr {$total + $value}]
    }
    if {$total <= 0} {
        error "the power parts add up to $total mW"
    }
    set shares {}
    foreach part $power_parts {
        set value [dict get $figures $part]
        lappend shares [list $part $value [expr {100.0 * $value / $total}]]
    }
    return $shares
}

# DNL and INL table of the linearity record: a header "code NAME ...", then one row a code
proc plots::read_linearity {path} {
    if {![file readable $path]} {
        error "no linearity table at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $header 0] ne "code" || [llength $header] < 2} {
        error "$path: the header must be code and one or more column names"
    }
    set names [lrange $header 1 end]
    set codes {}
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        if {[llength $fields] != [llength $header]} {
            error "$path:$number: [llength $fields] fields, expected [llength $header]"
        }
        set code [lindex $fields 0]
        if {![string is integer -strict $code] || $code < 0 || $code > 31} {
            error "$path:$number: code $code is not 0 to 31"
        }
        lappend codes $code
        foreach name $names value [lrange $fields 1 end] {
            if {![string is double -strict $value]} {
                error "$path:$number: $name is $value, not a number"
            }
            dict lappend columns $name $value
        }
    }
    if {[llength $codes] == 0} {
        error "$path: no codes"
    }
    return [dict create codes $codes columns $columns]
}

# drawing

proc plots::datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    append text "EOD\n"
    return $text
}

proc plots::terminal {path} {
    variable size
    return "set terminal pngcairo noenhanced size [join $size ,] font 'sans,9'\nset output '$path'\n"
}

proc plots::colour {index} {
    variable colours
    return [lindex $colours [expr {$index % [llength $colours]}]]
}

# gnuplot prints nothing when it draws cleanly, so anything it prints is passed on
proc plots::draw {script path} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    file mkdir [file dirname $path]
    file delete $path
    if {[catch {exec gnuplot << "[terminal $path]$script\nunset output\n" 2>@1} message]} {
        error "gnuplot failed on $path: $message"
    }
    if {[string trim $message] ne ""} {
        puts stderr "gnuplot, $path: [string trim $message]"
    }
    if {![file exists $path] || [file size $path] == 0} {
        error "gnuplot wrote no $path"
    }
    return $path
}

# a point's name as part of a file name
proc plots::file_name {plot name} {
    return nesta_${plot}_[regsub -all {\.0+(?=_|$)} $name ""].png
}

# each point drawn on its own; the plot fails after the others if one point fails
proc plots::each_point {points command} {
    set written {}
    set failures {}
    foreach point $points {
        if {[catch {{*}$command $point} result]} {
            lappend failures "[lindex $point 0]: $result"
        } else {
            lappend written $result
        }
    }
    if {[llength $failures] > 0} {
        set message [join $failures "; "]
        if {[llength $written] > 0} {
            append message " (drew [join $written ", "])"
        }
        error $message
    }
    return $written
}

# known corners first, in their own order
proc plots::corner_order {names} {
    variable corners
    set known {}
    foreach corner $corners {
        if {$corner in $names} {
            lappend known $corner
        }
    }
    set others {}
    foreach name $names {
        if {$name ni $corners} {
            lappend others $name
        }
    }
    return [concat $known [lsort $others]]
}

proc plots::ramp {dir out} {
    return [each_point [points $dir ramp] [list plots::ramp_point $out]]
}

proc plots::ramp_point {out point} {
    lassign $point name corner sample folder
    set vdd [dict get [run_settings $folder] vdd]
    set words [ramp::words [measure::read_table [file join $folder ramp.txt]] $vdd]
    set figures [ramp::figures $words]

    set by_channel [dict create]
    foreach word $words {
        lassign $word time differential code channel
        dict lappend by_channel $channel [list $differential $code \
            [format %.4f [expr {$code - [ramp::ideal_code $differential]}]]]
    }
    set script ""
    set transfer {}
    set errors {}
    set index 0
    foreach channel [lsort -integer [dict keys $by_channel]] {
        append script [datablock channel$channel [dict get $by_channel $channel]]
        set colour [colour $index]
        lappend transfer "\$channel$channel using 1:2 with points pt 7 ps 0.5 lc rgb '$colour' title 'channel $channel'"
        lappend errors "\$channel$channel using 1:3 with linespoints pt 7 ps 0.4 lc rgb '$colour' notitle"
        incr index
    }
    set title [format "Ramp transfer, %s: %.3f LSB from the ideal, %.3f LSB from each channel's line" \
        $name [dict get $figures max_abs_error_lsb] [dict get $figures max_error_lsb]]
    append script [string map [list @TITLE@ $title @TRANSFER@ [join $transfer ", "] @ERRORS@ [join $errors ", "]] {
set multiplot layout 2,1 title "@TITLE@"
set xrange [-0.5:0.5]
set grid
set lmargin 9
ideal(x) = x / 0.03125 + 15.5 < 0 ? 0 : x / 0.03125 + 15.5 > 31 ? 31 : x / 0.03125 + 15.5
set key top left
set ylabel 'code'
set yrange [-1:32]
set ytics 0,4,31
set format x ''
set tmargin 2
set bmargin 0.5
plot ideal(x) with lines lc rgb '#999999' title 'ideal', @TRANSFER@
unset key
set yrange [-1.5:1.5]
set ytics 0.5
set ylabel 'code - ideal (LSB)'
set xlabel 'differential input (V)'
set format x '%g'
set tmargin 0.5
set bmargin 3.5
plot @ERRORS@
unset multiplot
}]
    return [draw $script [file join $out [file_name ramp $name]]]
}

# transistor words of an agreement run, and the model on the parameters that the same run extracted
proc plots::spectrum {dir out} {
    return [each_point [points $dir agree] [list plots::spectrum_point $out]]
}

# EN[4:0] of a run from its spare parameter; kept out of expr, which reads 01111 as octal 585
proc plots::enable_mask {name} {
    if {[regexp {_spare_1(\.0+)?(_|$)} $name]} {
        return 11011
    }
    return 01111
}

proc plots::spectrum_point {out point} {
    variable sample_rate
    lassign $point name corner sample folder
    set settings [run_settings $folder]
    set printed [run_figures $folder]
    set enable [enable_mask $name]

    set table [measure::read_table [file join $folder sine.txt]]
    set transistor [sndr::record [ramp::words $table [dict get $settings vdd]]]
    set params [file join $folder model.params]
    if {![file readable $params]} {
        error "no model.params in $folder"
    }
    set model [model::run $params [dict create seed [dict get $settings seed] enable $enable]]

    # drawn only if both records give the SNDR that the run itself printed
    set script ""
    set legend [dict create]
    foreach label {transistor model} words [list $transistor $model] printed_name {transistor_sndr_db sndr_db} {
        set sndr [dict get [sndr::figures $words] sndr_db]
        set expected [figure $printed $printed_name $folder]
        if {abs($sndr - $expected) > 0.0015} {
            error "the $label words read $sndr dB here and $expected dB in the run"
        }
        dict set legend $label [format %.2f $sndr]
        set codes {}
        foreach word $words {
            lappend codes [lindex $word 2]
        }
        set rows {}
        foreach entry [spectrum_db $codes] {
            lassign $entry bin db
            lappend rows [list [format %.4f [expr {$bin * $sample_rate / [llength $codes] / 1e6}]] [format %.3f $db]]
        }
        append script [datablock $label $rows]
    }
    append script [string map [list @NAME@ $name @T@ [dict get $legend transistor] @M@ [dict get $legend model]] {
set title 'Output spectrum, 128 words, -0.5 dBFS at 47.66 MHz, @NAME@'
set xlabel 'frequency (MHz)'
set ylabel 'power (dB below full scale)'
set xrange [0:50]
set yrange [-80:5]
set grid
set key top left
plot $transistor using 1:(-80):(0):($2 + 80) with vectors nohead lw 2 lc rgb '#1f5fa8' title 'transistors, SNDR @T@ dB', \
     $model using ($1 + 0.12):(-80):(0):($2 + 80) with vectors nohead lw 2 lc rgb '#c0392b' title 'model, SNDR @M@ dB'
}]
    return [draw $script [file join $out [file_name spectrum $name]]]
}

# sampling instants of every channel against the mean of their sample
proc plots::skew {dir out} {
    variable corners
    set points [points $dir skew]
    set spread [dict create]
    foreach point $points {
        lassign $point name corner sample folder
        set value [figure [run_figures $folder] spread_ps $folder]
        if {![dict exists $spread $corner] || $value > [dict get $spread $corner]} {
            dict set spread $corner $value
        }
    }
    set script ""
    set series {}
    set titled {}
    set channels 0
    foreach point $points {
        lassign $point name corner sample folder
        set figures [run_figures $folder]
        set instants {}
        for {set channel 0} {[dict exists $figures instant${channel}_ps]} {incr channel} {
            lappend instants [figure $figures instant${channel}_ps $folder]
        }
        if {[llength $instants] < 2} {
            error "fewer than two channel instants (instant0_ps, ...) in $folder"
        }
        set channels [expr {max($channels, [llength $instants])}]
        set mean [expr {[tcl::mathop::+ {*}$instants] / double([llength $instants])}]
        set rows {}
        set channel 0
        foreach instant $instants {
            lappend rows [list $channel [format %.4f [expr {$instant - $mean}]]]
            incr channel
        }
        set block skew[llength $series]
        append script [datablock $block $rows]
        if {$corner in $titled} {
            set title notitle
        } else {
            if {![dict exists $spread $corner]} {
                error "no skew_spread at $corner in the values table"
            }
            set title [format "title '%s, spread up to %.2f ps'" $corner [dict get $spread $corner]]
            lappend titled $corner
        }
        set colour [colour [lsearch [corner_order [concat $corners $corner]] $corner]]
        lappend series "\$$block using 1:2 with linespoints pt 7 ps 0.6 lc rgb '$colour' $title"
    }
    append script [string map [list @LAST@ [expr {$channels - 1}]] {
set title 'Sampling instant of each channel against the mean of its sample'
set xlabel 'channel'
set ylabel 'instant - mean (ps)'
set xrange [-0.3:@LAST@.3]
set xtics 1
set grid
set key top left
}]
    append script "plot [join $series ", "]\n"
    return [list [draw $script [file join $out nesta_skew.png]]]
}

# the sample sigma of each sample's worse-end offset (offset_mv), as the offset_sigma row takes it
proc plots::offset_sigma {rows} {
    if {[llength $rows] < 2} {
        error "an offset sigma needs two or more samples"
    }
    set values [lmap row $rows {lindex $row 3}]
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ([llength $values] - 1))}]
}

# comparator offset at the first and the last decision's common mode, each sample at each corner
proc plots::offset {dir out} {
    variable corners
    set points [points $dir offset]
    set by_corner [dict create]
    set last 1
    foreach point $points {
        lassign $point name corner sample folder
        if {$sample eq ""} {
            error "$name is not a mismatch sample"
        }
        set last [expr {max($last, $sample)}]
        set figures [run_figures $folder]
        dict lappend by_corner $corner [list $sample \
            [figure $figures offset_first_mv $folder] [figure $figures offset_last_mv $folder] \
            [figure $figures offset_mv $folder]]
    }
    set script ""
    set series {}
    set summary {}
    set order [corner_order [concat $corners [dict keys $by_corner]]]
    set index 0
    foreach corner [corner_order [dict keys $by_corner]] {
        set colour [colour [lsearch $order $corner]]
        append script [datablock offset$index [lsort -integer -index 0 [dict get $by_corner $corner]]]
        lappend series "\$offset$index using 1:2 with points pt 7 ps 0.8 lc rgb '$colour' title '$corner, first'"
        lappend series "\$offset$index using 1:3 with points pt 9 ps 0.8 lc rgb '$colour' title '$corner, last'"
        lappend summary [format "%s %.2f" $corner [offset_sigma [dict get $by_corner $corner]]]
        incr index
    }
    append script [string map [list @SUMMARY@ [join $summary ", "] @LAST@ $last] {
set title 'Comparator offset, untrimmed (sigma: @SUMMARY@ mV)'
set xlabel 'mismatch sample'
set ylabel 'offset (mV)'
set xrange [0.5:@LAST@.5]
set xtics 1
set grid
set key outside right samplen 1 width -3 title 'decision'
}]
    append script "plot [join $series ", "]\n"
    return [list [draw $script [file join $out nesta_offset.png]]]
}

proc plots::power {dir out} {
    return [each_point [points $dir power] [list plots::power_point $out]]
}

proc plots::power_point {out point} {
    variable power_parts
    lassign $point name corner sample folder
    set printed [run_figures $folder]
    set figures [dict create]
    foreach part $power_parts {
        dict set figures $part [figure $printed $part $folder]
    }
    set shares [power_shares $figures]
    set total [figure $printed total_mw $folder]
    set sum 0.0
    foreach share $shares {
        set sum [expr {$sum + [lindex $share 1]}]
    }
    if {abs($sum - $total) > 1e-3 * abs($total)} {
        error "the parts add up to $sum mW and the run prints total_mw = $total"
    }

    set labels {core_mw {analog core} logic_mw logic drivers_mw {clock and input drivers} vref_mw VREFP}
    set rows {}
    set index 0
    foreach share $shares {
        lassign $share part value percent
        lappend rows [list $index "\"[dict get $labels $part]\"" [format %.4f $value] \
            "\"[format "%.3f mW, %.0f%%" $value $percent]\""]
        incr index
    }
    set script [datablock power $rows]
    append script [string map [list @NAME@ $name @TOTAL@ [format %.3f $total]] {
set title 'Power at 100 MS/s, spare off, @NAME@: @TOTAL@ mW'
set ylabel 'mW'
set yrange [0:*]
set offsets 0, 0, graph 0.12, 0
set xrange [-0.6:3.6]
set style fill solid 0.6 border -1
set boxwidth 0.6
set grid ytics
unset key
plot $power using 1:3:xtic(2) with boxes lc rgb '#1f5fa8', \
     $power using 1:3:4 with labels offset 0,0.8
}]
    return [draw $script [file join $out [file_name power $name]]]
}

# DNL above INL, one line for each channel and a heavier one for the interleaved converter
proc plots::linearity {tables out} {
    if {[llength $tables] == 0} {
        error "no linearity table: give -linearity TABLE (written by scripts/linearity.tcl) or put it in DIR/linearity"
    }
    set points {}
    foreach table $tables {
        lappend points [list [file rootname [file tail $table]] {} {} $table]
    }
    return [each_point $points [list plots::linearity_point $out]]
}

proc plots::linearity_point {out point} {
    lassign $point name corner sample table
    set data [read_linearity $table]
    set columns [dict get $data columns]
    set rows {}
    set row_index 0
    foreach code [dict get $data codes] {
        set row [list $code]
        dict for {column values} $columns {
            lappend row [lindex $values $row_index]
        }
        lappend rows $row
        incr row_index
    }

    set panels [dict create dnl {} inl {} value {}]
    set position 2
    dict for {column values} $columns {
        set kind value
        regexp {_(dnl|inl)$} $column -> kind
        set label [regsub {^channel(\d)} [string map {_ " "} [regsub {_(dnl|inl)$} $column ""]] {channel \1}]
        if {$label eq "interleaved"} {
            set style "lw 2 lc rgb '#000000'"
        } else {
            set style "lw 1 lc rgb '[colour [llength [dict get $panels $kind]]]'"
        }
        dict lappend panels $kind "\$linearity using 1:$position with histeps $style title '$label'"
        incr position
    }
    set used {}
    foreach kind {dnl inl value} {
        if {[llength [dict get $panels $kind]] > 0} {
            lappend used $kind
        }
    }

    set script [datablock linearity $rows]
    append script "set multiplot layout [llength $used],1 title 'Code-density linearity, $name'\n"
    append script "set grid\nset xrange \[0.5:30.5\]\nset xtics 1,1,30 font ',7'\nset key outside right samplen 2\n"
    append script "set lmargin 9\nset rmargin 18\n"
    foreach kind $used {
        set ylabel [dict get {dnl {DNL (LSB)} inl {INL (LSB)} value {LSB}} $kind]
        if {$kind eq [lindex $used end]} {
            append script "set xlabel 'code'\n"
        }
        append script "set ylabel '$ylabel'\nplot [join [dict get $panels $kind] ", "]\n"
    }
    append script "unset multiplot\n"
    return [draw $script [file join $out [file_name linearity $name]]]
}

proc plots::main {arguments} {
    variable names
    set usage "usage: plots.tcl DIR ?-only NAME? ?-out FOLDER? ?-linearity TABLE ...? (NAME: [join $names ", "])"
    if {[llength $arguments] < 1 || [llength $arguments] % 2 != 1} {
        error $usage
    }
    set dir [lindex $arguments 0]
    if {![file isdirectory $dir]} {
        error "no sign-off output folder $dir"
    }
    set out [file join $dir plots]
    set only $names
    set tables {}
    set given 0
    foreach {option value} [lrange $arguments 1 end] {
        switch -- $option {
            -only {
                if {$value ni $names} {
                    error "no plot $value; $usage"
                }
                set only [list $value]
            }
            -out { set out $value }
            -linearity {
                lappend tables $value
                set given 1
            }
            default { error "unknown option $option; $usage" }
        }
    }
    if {!$given} {
        set tables [lsort -dictionary [glob -nocomplain -types f -directory [file join $dir linearity] *.txt]]
    }

    set failed 0
    foreach name $only {
        set source [expr {$name eq "linearity" ? $tables : $dir}]
        if {[catch {$name $source $out} result]} {
            puts stderr "plots.tcl: $name: $result"
            incr failed
        } else {
            foreach path $result {
                puts "$name: $path"
            }
        }
    }
    if {$failed} {
        error "$failed of [llength $only] plots failed"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $::argv} message]} {
        puts stderr "plots.tcl: $message"
        exit 1
    }
}

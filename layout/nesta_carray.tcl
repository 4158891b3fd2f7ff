crashbackups stop
drc off

# pitch and unit
# The kit's MIM rules (MIM.a 1.14 um, MIM.f 1.3 um2) allow the 1.8 um unit, so the generator's own
# 2 um minimum is lowered to it.
set unit 1.8
set plate 1.5
set pitch_x 3.6
set pitch_y 4.0
set axis_gap 4.0
set columns 4
set rows 8

# weight of each unit of the p array, top row first, outer column first; the n array is its mirror
# Units pair off point-symmetrically about the centre of the side. Each weight has about its share of
# the units on the outer columns and end rows, whose missing top-plate neighbours then cost every
# weight alike.
set weights {
    {4 3 5 5}
    {5 5 5 4}
    {5 4 4 5}
    {3 5 0 2}
    {2 1 5 3}
    {5 4 4 5}
    {4 5 5 5}
    {5 5 3 4}
}

# six Metal4 tracks under every column, one for each weight, at the same places in every column
set track_pitch 0.42
set track_width 0.2
proc track_x {weight} {
    global track_pitch
    return [expr {($weight - 2.5) * $track_pitch}]
}

# Metal3 bus of each weight under the bottom dummy row
set bus_top -2.8
set bus_pitch 0.55
set bus_width 0.25
proc bus_y {weight} {
    global bus_top bus_pitch
    return [expr {$bus_top - $weight * $bus_pitch}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc column_x {side column} {
    global axis_gap pitch_x columns
    return [expr {$side * ($axis_gap / 2.0 + ($columns - 1 - $column) * $pitch_x)}]
}

proc row_y {row} {
    global pitch_y
    return [expr {$row * $pitch_y}]
}

proc place_unit {name x y} {
    global unit plate
    box values [format %.3fum [expr {$x - $plate}]] [format %.3fum [expr {$y - $plate}]] \
        [format %.3fum [expr {$x - $plate}]] [format %.3fum [expr {$y - $plate}]]
    magic::gencell sg13g2::cap_cmim $name w $unit l $unit wmin $unit lmin $unit nx 1 ny 1 doports 0
}

load nesta_carray -silent
box values 0 0 0 0

# active units
# Each bottom plate grows a Metal5 tab across its whole width, so that its Via4 lands 0.82 um from the
# MIM, every unit has the same plate whichever track it takes, and the tracks below see the top plates
# only through 0.3 um slots.
foreach side {-1 1} prefix {p n} {
    for {set row 0} {$row < $rows} {incr row} {
        set weight_row [lindex $weights [expr {$rows - 1 - $row}]]
        for {set column 0} {$column < $columns} {incr column} {
            set weight [lindex $weight_row $column]
            set x [column_x $side $column]
            set y [row_y $row]
            place_unit c${prefix}_${column}_$row $x $y
            rect m5 [expr {$x - $plate}] [expr {$y - 2.2}] [expr {$x + $plate}] [expr {$y - $plate}]
            set via [expr {$x + $side * [track_x $weight]}]
            rect via4 [expr {$via - 0.1}] [expr {$y - 1.94}] [expr {$via + 0.1}] [expr {$y - 1.74}]
        }
    }
}

# bottom-plate tracks and buses
set top_via [expr {[row_y [expr {$rows - 1}]] - 1.69}]
set left_edge [expr {[column_x -1 0] - $pitch_x - $plate}]
foreach side {-1 1} {
    for {set weight 0} {$weight < 6} {incr weight} {
        set y [bus_y $weight]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {[column_x $side $column] + $side * [track_x $weight]}]
            rect m4 [expr {$x - $track_width / 2}] [expr {$y - 0.15}] [expr {$x + $track_width / 2}] $top_via
            rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
        }
        set inner [expr {[column_x $side [expr {$columns - 1}]] - $side * ([track_x 5] + 0.25)}]
        set outer [expr {$side * -$left_edge}]
        rect m3 [expr {min($inner, $outer)}] [expr {$y - $bus_width / 2}] \
            [expr {max($inner, $outer)}] [expr {$y + $bus_width / 2}]
    }
}

# top plates
# A TopMetal1 strap runs over each column, across the slots and over both end plates, so that every
# bottom plate lies under the same top-plate metal. A TopMetal1 bar above the top row joins the
# straps of a side. At the kit's 18 mohm/sq a strap (33.9 by 1.64 um) is 0.37 ohm and the bar
# (12.4 by 1.64 um) 0.14 ohm, so the farthest unit is 0.5 ohm from the port, 0.1 ps against 160 fF.
set strap_bottom [expr {[row_y 0] - 2.5}]
set strap_top [expr {[row_y [expr {$rows - 1}]] + 1.8}]
set bar_top [expr {$strap_top + 1.64}]
foreach side {-1 1} {
    for {set column 0} {$column < $columns} {incr column} {
        set x [column_x $side $column]
        rect m6 [expr {$x - 0.82}] $strap_bottom [expr {$x + 0.82}] $bar_top
    }
    set inner [expr {[column_x $side [expr {$columns - 1}]] - $side * 0.82}]
    set outer [expr {[column_x $side 0] + $side * 0.82}]
    rect m6 [expr {min($inner, $outer)}] $strap_top [expr {max($inner, $outer)}] $bar_top
}

# dummy ring, both plates on VSS
set ring_left [expr {[column_x -1 0] - $pitch_x}]
set ring_right [expr {-$ring_left}]
# the dummy rows keep the TopMetal1 spacing from the straps and the bar
set ring_bottom [expr {$strap_bottom - 1.64 - 0.82 - 0.04}]
set ring_top [expr {$bar_top + 1.64 + 0.82 + 0.04}]
set ring_x [list $ring_left]
foreach side {-1 1} {
    for {set column 0} {$column < $columns} {incr column} {
        lappend ring_x [column_x $side $column]
    }
}
lappend ring_x $ring_right
set ring_x [lsort -real $ring_x]
set ring_y {}
lappend ring_y $ring_bottom
for {set row 0} {$row < $rows} {incr row} {
    lappend ring_y [row_y $row]
}
lappend ring_y $ring_top

set index 0
foreach x $ring_x {
    place_unit cd_[incr index] $x $ring_bottom
    place_unit cd_[incr index] $x $ring_top
}
foreach y [lrange $ring_y 1 end-1] {
    place_unit cd_[incr index] $ring_left $y
    place_unit cd_[incr index] $ring_right $y
}

set outer_left [expr {$ring_left - $plate}]
set outer_right [expr {$ring_right + $plate}]
set outer_bottom [expr {$ring_bottom - 2.2}]
set outer_top [expr {$ring_top + $plate}]

# Metal5 of the ring, 0.3 um from the end rows as the rows are from each other
rect m5 $outer_left $outer_bottom $outer_right [expr {[row_y 0] - 2.5}]
rect m5 $outer_left [expr {[row_y [expr {$rows - 1}]] + 1.8}] $outer_right $outer_top
rect m5 $outer_left $outer_bottom [expr {$ring_left + $plate}] $outer_top
rect m5 [expr {$ring_right - $plate}] $outer_bottom $outer_right $outer_top

rect m6 [expr {$ring_left - 0.82}] [expr {$ring_bottom - 0.82}] [expr {$ring_right + 0.82}] [expr {$ring_bottom + 0.82}]
rect m6 [expr {$ring_left - 0.82}] [expr {$ring_top - 0.82}] [expr {$ring_right + 0.82}] [expr {$ring_top + 0.82}]
rect m6 [expr {$ring_left - 0.82}] [expr {$ring_bottom - 0.82}] [expr {$ring_left + 0.82}] [expr {$ring_top + 0.82}]
rect m6 [expr {$ring_right - 0.82}] [expr {$ring_bottom - 0.82}] [expr {$ring_right + 0.82}] [expr {$ring_top + 0.82}]

# TopVia1 from the ring's TopMetal1 to its Metal5 in each gap between dummies
foreach a [lrange $ring_x 0 end-1] b [lrange $ring_x 1 end] {
    set x [expr {($a + $b) / 2.0}]
    foreach y [list $ring_bottom $ring_top] {
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}
foreach a [lrange $ring_y 0 end-1] b [lrange $ring_y 1 end] {
    set y [expr {($a + $b) / 2.0}]
    foreach x [list $ring_left $ring_right] {
        rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}

# ports
proc pin {name layer x1 y1 x2 y2 order} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $order
}

set x [expr {[column_x -1 0] - 0.82}]
pin TOPP m6 $x $strap_top [expr {$x + 1.64}] $bar_top 1
set x [expr {[column_x 1 0] + 0.82}]
pin TOPN m6 [expr {$x - 1.64}] $strap_top $x $bar_top 2
set order 3
foreach prefix {BP BN} side {-1 1} {
    for {set weight 5} {$weight >= 0} {incr weight -1} {
        set y [bus_y $weight]
        set x [expr {$side * $outer_right}]
        pin $prefix$weight m3 [expr {min($x, $x - $side * 0.5)}] [expr {$y - $bus_width / 2}] \
            [expr {max($x, $x - $side * 0.5)}] [expr {$y + $bus_width / 2}] $order
        incr order
    }
}
pin VSS m6 [expr {$ring_left - 0.82}] [expr {$ring_top - 0.82}] [expr {$ring_left + 0.82}] [expr {$ring_top + 0.82}] $order

select top cell
file mkdir build/layout
gds write build/layout/nesta_carray.gds
quit -noprompt

drc off
snap internal
units microns
cellname rename (UNNAMED) nesta_sampler
load nesta_sampler

# floorplan, um
# The p side is drawn for y > 0 and mirrored into y < 0 for the n side. Slices sit on a chevron
# above the S_G hub, so that every branch is one L of the same drawn length and needs no fold.
# Sheet resistances are the typical ones of the kit's Magic extraction rules
# (libs.tech/magic/ihp-sg13g2-extract.tech): 88 mohm/sq for Metal2 to Metal5.
set pitch 6.0
set branch_width 2.5
set hub_half 2.75
set hub_y 2.0
set axis_half 0.5
set gap 0.5
set finger_pitch 0.51
# the top-plate dummy sits this far left of S_T, so that its strips are 1 um from the star strip
set dummy_dx 1.8

set takeoff(0) [expr {$hub_y + 0.2 + $branch_width / 2}]
set takeoff(1) [expr {$takeoff(0) + $branch_width + $gap}]
set hub_top [expr {$takeoff(1) + $branch_width / 2}]
set branch_length [expr {2 * $pitch - $hub_half + 2.0}]
for {set k 0} {$k < 5} {incr k} {
    set column [expr {$k - 2}]
    set offset [expr {abs($column)}]
    set slice_x($k) [expr {$column * $pitch}]
    if {$offset == 0} {
        set slice_y($k) [expr {$hub_top + $branch_length}]
    } else {
        set slice_y($k) [expr {$takeoff([expr {2 - $offset}]) + $branch_length \
            - ($offset * $pitch - $hub_half)}]
    }
}
# every gate line ends 1.2 um above the central slice's shield cut, so that all of them end over it
set line_top [expr {$slice_y(2) + 8.5}]

# drawing helpers, y mirrored by side
proc rect {layer x1 y1 x2 y2} {
    global side
    set ya [expr {$side * $y1}]
    set yb [expr {$side * $y2}]
    box values ${x1}um [expr {min($ya, $yb)}]um ${x2}um [expr {max($ya, $yb)}]um
    paint $layer
}

# the cut box paints both metals; each metal is grown by its own margin for the endcap rules
proc via {cut x1 y1 x2 y2 {lower_x 0} {lower_y 0.05} {upper_x 0} {upper_y 0.05}} {
    set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    lassign [dict get $metals $cut] lower upper
    rect $lower [expr {$x1 - $lower_x}] [expr {$y1 - $lower_y}] \
        [expr {$x2 + $lower_x}] [expr {$y2 + $lower_y}]
    rect $upper [expr {$x1 - $upper_x}] [expr {$y1 - $upper_y}] \
        [expr {$x2 + $upper_x}] [expr {$y2 + $upper_y}]
    rect $cut $x1 $y1 $x2 $y2
}

proc tap {x1 y1 x2 y2} {
    global side
    set ya [expr {$side * $y1}]
    set yb [expr {$side * $y2}]
    box values ${x1}um [expr {min($ya, $yb)}]um ${x2}um [expr {max($ya, $yb)}]um
    sg13g2::subconn_draw
}

proc pin {name layer x1 y1 x2 y2} {
    global side
    set ya [expr {$side * $y1}]
    set yb [expr {$side * $y2}]
    box values ${x1}um [expr {min($ya, $yb)}]um ${x2}um [expr {max($ya, $yb)}]um
    label $name c $layer
    port make
}

# the kit's nmos with its origin at (x, y); flipped puts the gate contacts at the bottom;
# args are further generator parameters
proc device {name width fingers x y flipped args} {
    global side
    if {$side < 0} {
        set flipped [expr {!$flipped}]
    }
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos $name -spice w $width l 0.13 nf $fingers \
        conn_gates 1 topc 1 botc 0 {*}$args
    select cell $name
    if {$flipped} {
        upsidedown
    }
    lassign [box values] x1 y1 x2 y2
    set dx [expr {$x - ($x2 - $x1) / 2.0}]
    set dy [expr {$side * $y - ($y2 - $y1) / 2.0}]
    move to ${dx}um ${dy}um
    select clear
}

# source and drain strips of a finger of width w, in the frame of an unflipped device
proc strip_span {width flipped} {
    set low [expr {-$width / 2.0 + 0.04}]
    set high [expr {$width / 2.0 - 0.23}]
    if {$flipped} {
        return [list [expr {-$high}] [expr {-$low}]]
    }
    return [list $low $high]
}

# one side of a slice, from its star entry at (x, y)
proc slice {k x y} {
    global side finger_pitch dummy_dx

    # S_T, its half-size dummy on the left, S_TP on the right, its two fingers level with S_T's top.
    # The generator covers every strip end to end with Via1 and Metal2, which put the star's and
    # the top plate's Metal2 side by side along the whole finger (5.0 fF between them, 4.6 fF of it
    # inside S_T). S_T's star strips keep them on their lower half and its top-plate strip on its
    # upper half only, where each net's Via2 lands, and the dummy stands 1 um off the star strip:
    # 2.4 fF, the Metal1 strips alone.
    set name [expr {$side > 0 ? "p" : "n"}]
    set y_st [expr {$y + 2.6}]
    set y_tp [expr {$y + 3.6}]
    set xr [expr {$x + 1.55}]
    set xd [expr {$x - $dummy_dx}]
    device xt${name}$k 10 2 $x $y_st 0 viadrn +50 viasrc -50
    device xc${name}$k 5 1 $xd $y_st 0 viadrn -50 viasrc -50
    device xr${name}$k 6 2 $xr $y_tp 0 viadrn +50 viasrc -50
    lassign [strip_span 5 0] low high

    # star band: the two outer S_T strips
    rect m3 [expr {$x - 0.61}] $y [expr {$x + 0.61}] [expr {$y + 2.55}]
    foreach dx [list -$finger_pitch $finger_pitch] {
        via via2 [expr {$x + $dx - 0.1}] [expr {$y_st + $low + 0.05}] \
            [expr {$x + $dx + 0.1}] [expr {$y + 2.5}]
    }

    # top-plate band, 3.9 um by 2.05 um of Metal3 (0.17 ohm end to end): the shared S_T strip,
    # both dummy strips and the shared S_TP strip
    rect m3 [expr {$xd - 0.355}] [expr {$y + 2.8}] [expr {$xr + 0.15}] [expr {$y + 4.85}]
    foreach sx [list $x [expr {$xd - 0.255}] [expr {$xd + 0.255}]] {
        via via2 [expr {$sx - 0.1}] [expr {$y + 2.85}] \
            [expr {$sx + 0.1}] [expr {$y_st + $high - 0.05}]
    }
    lassign [strip_span 3 0] tp_low tp_high
    via via2 [expr {$xr - 0.1}] [expr {$y_tp + 0.05}] [expr {$xr + 0.1}] \
        [expr {$y_tp + $tp_high - 0.05}]

    # top-plate strap: 4.5 um by 2.0 um of Metal5, 2.25 squares at 88 mohm/sq, 0.20 ohm
    via via3 [expr {$x - 0.8}] [expr {$y + 3.0}] [expr {$x + 0.8}] [expr {$y + 4.6}] 0 0 0.1 0.1
    via via4 [expr {$x - 0.8}] [expr {$y + 3.0}] [expr {$x + 0.8}] [expr {$y + 4.6}] 0.1 0.1 0 0
    rect m5 [expr {$x - 1.0}] [expr {$y + 2.9}] [expr {$x + 1.0}] [expr {$y + 7.4}]
    set plate [expr {$side > 0 ? "TOPP$k" : "TOPN$k"}]
    pin $plate m5 [expr {$x - 1.0}] [expr {$y + 7.0}] [expr {$x + 1.0}] [expr {$y + 7.4}]

    # substrate tap below S_TP and its two outer strips on the slice's VSS line; the inner strip's
    # Metal2 stops halfway up, so a Metal2 bar joins the outer two below it
    set vss_x [expr {$xr + 0.51}]
    tap [expr {$vss_x - 0.25}] [expr {$y + 0.6}] [expr {$vss_x + 0.25}] [expr {$y + 1.6}]
    via via1 [expr {$vss_x - 0.1}] [expr {$y + 0.7}] [expr {$vss_x + 0.1}] [expr {$y + 1.5}]
    rect m3 [expr {$vss_x - 0.1}] [expr {$y + 0.64}] [expr {$vss_x + 0.1}] [expr {$y + 3.5}]
    via via2 [expr {$vss_x - 0.1}] [expr {$y + 0.7}] [expr {$vss_x + 0.1}] [expr {$y + 1.5}]
    rect m2 [expr {$xr - 0.61}] [expr {$y_tp + $tp_low}] [expr {$xr + 0.61}] \
        [expr {$y_tp + $tp_low + 0.3}]
    via via2 [expr {$vss_x - 0.1}] [expr {$y_tp + $tp_low + 0.05}] [expr {$vss_x + 0.1}] \
        [expr {$y_tp - 0.15}]
    via via3 [expr {$vss_x - 0.1}] [expr {$y + 0.7}] [expr {$vss_x + 0.1}] [expr {$y + 3.4}]

    # gates up to Metal3
    via via2 [expr {$x - 0.3}] [expr {$y + 5.125}] [expr {$x + 0.3}] [expr {$y + 5.325}] 0 0 0.005 0
    rect m3 [expr {$x - 0.305}] [expr {$y + 5.125}] [expr {$x + 0.305}] [expr {$y + 6.35}]
    rect m3 [expr {$x - 3.35}] [expr {$y + 6.05}] [expr {$x + 0.305}] [expr {$y + 6.35}]
    via via2 [expr {$xr - 0.3}] [expr {$y + 5.125}] [expr {$xr + 0.3}] [expr {$y + 5.325}] 0 0 0.005 0
    rect m3 [expr {$xr - 0.305}] [expr {$y + 5.125}] [expr {$xr + 0.305}] [expr {$y + 6.9}]
    # the dummy's single-finger gate contact is below the Metal2 minimum area, so it is lengthened,
    # and STB is one Metal3 piece, because its via beside the gate stub left a 0.15 um notch
    rect m2 [expr {$xd - 0.1}] [expr {$y + 5.08}] [expr {$xd + 0.1}] [expr {$y + 5.85}]
    via via2 [expr {$xd - 0.1}] [expr {$y + 5.125}] [expr {$xd + 0.1}] [expr {$y + 5.325}] 0 0 0 0.045
    rect m3 [expr {$xd - 0.55}] [expr {$y + 5.08}] [expr {$xd + 0.1}] [expr {$y + 5.8}]
    rect m3 [expr {$x - 2.6}] [expr {$y + 6.6}] [expr {$xr + 0.305}] [expr {$y + 6.9}]

    # gate lines on Metal5 over a VSS shield on Metal4
    # Every line runs straight from -line_top to line_top whatever the slice's height, and the shield
    # is cut only where the slice's own gates come up, so that every slice drives the same load and
    # no line sees the star it crosses. PRE runs between ST and STB, which switch together.
    global line_top
    foreach {line x1 tap_low tap_high} [list ST$k -3.3 6.0 6.5 PRE$k -2.55 6.55 7.05 STB$k -1.8 5.2 5.75] {
        set x2 [expr {$x1 + 0.2}]
        set y_via [expr {($tap_low + $tap_high) / 2}]
        rect m4 [expr {$x + $x1 - 0.05}] [expr {$y + $tap_low}] [expr {$x + $x2 + 0.05}] \
            [expr {$y + $tap_high}]
        rect m3 [expr {$x + $x1 - 0.05}] [expr {$y + $y_via - 0.15}] [expr {$x + $x2 + 0.05}] \
            [expr {$y + $y_via + 0.15}]
        rect via3 [expr {$x + $x1}] [expr {$y + $y_via - 0.1}] [expr {$x + $x2}] [expr {$y + $y_via + 0.1}]
        rect via4 [expr {$x + $x1}] [expr {$y + $y_via - 0.1}] [expr {$x + $x2}] [expr {$y + $y_via + 0.1}]
        rect m5 [expr {$x + $x1}] 0 [expr {$x + $x2}] $line_top
        if {$side > 0} {
            pin $line m5 [expr {$x + $x1}] 1.0 [expr {$x + $x2}] 1.3
        }
    }

    # the shield is narrower beside the top-plate vias only
    rect m4 [expr {$x - 4.1}] 0 [expr {$x - 1.2}] [expr {$y + 4.95}]
    rect m4 [expr {$x - 1.2}] 0 [expr {$x + 0.3}] [expr {$y + 2.6}]
    rect m4 [expr {$x - 4.1}] [expr {$y + 7.3}] [expr {$x + 0.3}] $line_top
    via via3 [expr {$x - 3.9}] -0.3 [expr {$x - 1.4}] 0.3 0 0 0 0

    # VSS line toward the next slice, which also ties the shield above the cut
    rect m5 [expr {$x - 4.05}] 0 [expr {$x - 3.85}] $line_top
    rect via4 [expr {$x - 4.05}] 1.5 [expr {$x - 3.85}] 1.7
    rect via4 [expr {$x - 4.05}] [expr {$line_top - 0.7}] [expr {$x - 3.85}] [expr {$line_top - 0.5}]

    # S_TP sources down to the VSS bar
    rect m4 [expr {$vss_x - 0.1}] 0 [expr {$vss_x + 0.1}] [expr {$y + 3.5}]
    via via3 [expr {$vss_x - 0.1}] -0.3 [expr {$vss_x + 0.1}] 0.3 0 0 0 0
}

proc half {} {
    global side pitch branch_width hub_half hub_y axis_half takeoff hub_top slice_x slice_y
    global finger_pitch

    # S_G at the hub centre, the star dummy above it, both gates toward the axis
    set dummy_y [expr {$hub_y + 3.05}]
    device [expr {$side > 0 ? "xgp" : "xgn"}] 8 4 0 $hub_y 1
    device [expr {$side > 0 ? "xdp" : "xdn"}] 5 2 0 $dummy_y 1
    lassign [strip_span 2 1] low high
    foreach i {1 3} {
        set sx [expr {($i - 2) * $finger_pitch}]
        via via2 [expr {$sx - 0.1}] [expr {$hub_y + 0.25}] [expr {$sx + 0.1}] [expr {$hub_y + $high - 0.05}]
    }
    foreach i {0 2 4} {
        set sx [expr {($i - 2) * $finger_pitch}]
        via via2 [expr {$sx - 0.1}] [expr {$hub_y + $low + 0.05}] [expr {$sx + 0.1}] [expr {$hub_y - 0.1}]
    }
    lassign [strip_span 2.5 1] dummy_low dummy_high
    foreach i {0 1 2} {
        set sx [expr {($i - 1) * $finger_pitch}]
        via via2 [expr {$sx - 0.1}] [expr {$dummy_y + $dummy_low + 0.05}] \
            [expr {$sx + 0.1}] [expr {$dummy_y + $dummy_high - 0.05}]
    }

    # S_G sources to the VSS bar on the axis
    rect m3 -1.12 $axis_half 1.12 [expr {$hub_y - 0.05}]

    # G straight across the axis, GD round both sides of S_G under the hub plate
    rect m2 -1.02 0 1.02 [expr {$hub_y - 1.025}]
    set bar [expr {$dummy_y - 1.25}]
    rect m2 -1.53 [expr {$bar - 0.225}] 1.53 [expr {$bar - 0.025}]
    foreach x1 {-1.53 1.33} {
        rect m2 $x1 0 [expr {$x1 + 0.2}] [expr {$bar - 0.025}]
    }

    # hub plate over S_G and the dummy
    set bottom [expr {$hub_y + 0.2}]
    rect m3 -$hub_half $bottom $hub_half $hub_top
    set star [expr {$side > 0 ? "VSGP" : "VSGN"}]
    pin $star m3 -0.5 [expr {$bottom + 1.0}] 0.5 [expr {$bottom + 1.5}]

    # star branches: each 11.25 um along its centre line from the hub edge to the slice, 2.5 um of
    # Metal3, 4.5 squares at 88 mohm/sq, 0.40 ohm (0.46 ohm at the kit's high-resistance corner).
    # The hub plate adds about 0.1 ohm between S_G and every branch.
    set half_width [expr {$branch_width / 2}]
    rect m3 -$half_width $hub_top $half_width $slice_y(2)
    foreach k {0 1 3 4} {
        set x $slice_x($k)
        set level $takeoff([expr {abs($k - 2) == 2 ? 0 : 1}])
        if {$x < 0} {
            rect m3 [expr {$x - $half_width}] [expr {$level - $half_width}] -$hub_half \
                [expr {$level + $half_width}]
        } else {
            rect m3 $hub_half [expr {$level - $half_width}] [expr {$x + $half_width}] \
                [expr {$level + $half_width}]
        }
        rect m3 [expr {$x - $half_width}] [expr {$level - $half_width}] [expr {$x + $half_width}] \
            $slice_y($k)
    }

    for {set k 0} {$k < 5} {incr k} {
        slice $k $slice_x($k) $slice_y($k)
    }

    # VSS bar and its substrate taps, clear of the gate lines of S_G
    set reach [expr {2 * $pitch + 2.5}]
    rect m3 -$reach 0 $reach $axis_half
    foreach {x1 x2} [list -[expr {$reach - 0.5}] -3.5 3.5 [expr {$reach - 0.5}]] {
        tap $x1 0 $x2 0.2
        via via1 [expr {$x1 + 0.1}] 0 [expr {$x2 - 0.1}] 0.1 0 0 0.06 0
        via via2 [expr {$x1 + 0.1}] 0 [expr {$x2 - 0.1}] 0.1 0.06 0 0 0
    }
}

foreach side {1 -1} {
    half
}

set side 1
pin G m2 -1.02 -0.1 1.02 0.1
pin GD m2 1.33 -0.1 1.53 0.1
pin VSS m3 -10.0 -0.3 -9.0 0.3

select top cell
file mkdir build/layout
gds write build/layout/nesta_sampler.gds
quit -noprompt

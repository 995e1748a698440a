# =============================================================================
# core_pair.tcl  DCC input pair, tail source and pbias diode
# =============================================================================

namespace eval core_pair {
    # Pair finger, one device and one diffusion island each
    variable finger_w      8.5
    variable finger_l      0.5
    variable gap_min       0.27

    # Tail finger, 8 to a 40/1 device, so that 11 devices stack to about the
    # height of the array
    variable tail_w        5.0
    variable tail_l        1.0
    variable tail_nf       8

    # Tap ring and its clearance to the devices inside.  The ring is 0.41 um
    # wide for 0.12 um of tap on both sides of its contacts (licon.7).
    variable ring_w        0.41
    variable ring_clear    0.7
    variable well_over     0.2

    # Gaps between stacked rows, diffusion top to diffusion bottom
    variable row_gap       1.4
    variable tail_gap      1.2
    variable top_room      1.5

    # Vertical m1 trunks and the m2 stubs below them
    variable trunk_w       1.0
    variable trunk_pitch   3.0
    variable power_w       3.0
    variable trunk_bottom  -1.6
    variable stub_top      -1.0
    variable cell_bottom   -3.0
}

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
proc core_pair::um {value} {
    return [format %.3fum $value]
}

proc core_pair::rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# via1 drawn 0.03 um inside the m1 and m2 overlap on every side
proc core_pair::via {x0 y0 x1 y1} {
    rect m1 $x0 $y0 $x1 $y1
    rect m2 $x0 $y0 $x1 $y1
    rect via1 [expr {$x0 + 0.03}] [expr {$y0 + 0.03}] [expr {$x1 - 0.03}] [expr {$y1 - 0.03}]
}

# via1 from a 0.23 um stripe onto a line crossing it.  The via takes the
# minimum width, so the 0.03 um enclosure is met along the stripe only.
proc core_pair::stripe_via {x line} {
    lassign $line y0 y1
    set x0 [expr {$x - 0.13}]
    set x1 [expr {$x + 0.13}]
    rect m1 $x0 $y0 $x1 $y1
    rect via1 $x0 [expr {$y0 + 0.03}] $x1 [expr {$y1 - 0.03}]
}

proc core_pair::line {x0 x1 line} {
    lassign $line y0 y1
    rect m2 $x0 $y0 $x1 $y1
}

proc core_pair::label_on {net layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $net FreeSans 0 0 0 0 c $layer
    port make
}

# Generates a pfet, removes the instance and returns its cell and the box of
# its diffusion, so that every finger can be placed with getcell.
proc core_pair::device {w l nf} {
    set parent [cellname list self]
    set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set p w     $w
    dict set p l     $l
    dict set p nf    $nf
    dict set p guard 0
    dict set p botc  0
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 core_pair_scratch {*}$p
    select clear
    select cell core_pair_scratch
    set def [lindex [what -list] 2 0 1]
    delete

    load $def
    box values -1000000 -1000000 1000000 1000000
    select area pdiff,pdiffc,pfet
    set diff [select bbox]
    select clear
    load $parent
    set scale [cif scale out]
    set diff_um {}
    foreach value $diff {lappend diff_um [expr {$value * $scale}]}
    return [list $def $diff_um]
}

# Loads a cell and clears it, so that a second call draws it afresh
proc core_pair::fresh {cell} {
    load $cell
    box values -1000000 -1000000 1000000 1000000
    select area
    delete
    select clear
}

proc core_pair::place {def name flip x y} {
    select clear
    if {$flip} {
        getcell $def h child 0 0 parent [um $x] [um $y]
    } else {
        getcell $def child 0 0 parent [um $x] [um $y]
    }
    identify $name
    select clear
}

# n+ tap ring, outer box given.  Contacts stop short of the corners.
proc core_pair::ring {x0 y0 x1 y1} {
    variable ring_w
    set w $ring_w
    foreach layer {nsd li} {
        rect $layer $x0 $y0 $x1 [expr {$y0 + $w}]
        rect $layer $x0 [expr {$y1 - $w}] $x1 $y1
        rect $layer $x0 $y0 [expr {$x0 + $w}] $y1
        rect $layer [expr {$x1 - $w}] $y0 $x1 $y1
    }
    set inset [expr {($w - 0.17) / 2.0}]
    set end 0.8
    rect nsc [expr {$x0 + $end}] [expr {$y0 + $inset}] [expr {$x1 - $end}] [expr {$y0 + $w - $inset}]
    rect nsc [expr {$x0 + $end}] [expr {$y1 - $w + $inset}] [expr {$x1 - $end}] [expr {$y1 - $inset}]
    rect nsc [expr {$x0 + $inset}] [expr {$y0 + $end}] [expr {$x0 + $w - $inset}] [expr {$y1 - $end}]
    rect nsc [expr {$x1 - $w + $inset}] [expr {$y0 + $end}] [expr {$x1 - $inset}] [expr {$y1 - $end}]
}

# Ring tie where an m2 line crosses a vertical side of the ring at x0
proc core_pair::ring_tie {x0 line} {
    variable ring_w
    lassign $line y0 y1
    set x1 [expr {$x0 + $ring_w}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.1}] [expr {$x1 - 0.12}] [expr {$y1 - 0.1}]
    via $x0 $y0 $x1 $y1
}

# -----------------------------------------------------------------------------
# DCC array
# -----------------------------------------------------------------------------
# rows: bottom row first, one code a finger (A, B or D, then > or < for the
# side of its drain).  The lower-left corner of the tap ring is at (0, 0).
# Returns the places that the level above connects to.
proc core_pair::array {cell rows {gap ""}} {
    variable finger_w
    variable finger_l
    variable gap_min
    variable ring_w
    variable ring_clear
    variable well_over
    variable row_gap
    variable top_room
    variable trunk_w
    variable trunk_pitch
    variable trunk_bottom

    if {$gap eq ""} {set gap $gap_min}
    fresh $cell
    lassign [device $finger_w $finger_l 1] def diff
    lassign $diff diff_x0 diff_y0 diff_x1 diff_y1
    set finger [expr {$diff_x1 - $diff_x0}]
    set pitch [expr {$finger + $gap}]
    set height [expr {$diff_y1 - $diff_y0}]
    set row_pitch [expr {$height + $row_gap}]
    set columns 0
    foreach row $rows {
        if {[llength $row] > $columns} {set columns [llength $row]}
    }

    # Frame
    set edge [expr {$ring_w + $ring_clear}]
    set ring_x1 [expr {2 * $edge + $columns * $pitch - $gap}]
    set ring_y1 [expr {$edge + ([llength $rows] - 1) * $row_pitch + $height + $top_room + $ring_w}]
    set inner_x1 [expr {$ring_x1 - $edge}]
    set well_x0 [expr {-$well_over}]
    set well_x1 [expr {$ring_x1 + $well_over}]

    set trunk(inp) [expr {$well_x0 - 1.0 - $trunk_w}]
    set index 0
    foreach net {inm fold_p fold_m tail} {
        set trunk($net) [expr {$well_x1 + 1.0 + $index * $trunk_pitch}]
        incr index
    }
    set tail_low ""
    set trunk_top(inp) $trunk_bottom
    foreach net {inm fold_p fold_m tail} {set trunk_top($net) $trunk_bottom}

    # Fingers and their straps
    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        set bottom [expr {$edge + $r * $row_pitch}]
        set top [expr {$bottom + $height}]
        set origin_y [expr {$bottom - $diff_y0}]

        # m2 lines over the diffusion, gate lines above it
        set lines(fold_m) [list [expr {$bottom + 1.0}] [expr {$bottom + 2.2}]]
        set lines(tail)   [list [expr {$bottom + 3.65}] [expr {$bottom + 4.85}]]
        set lines(fold_p) [list [expr {$bottom + 6.3}] [expr {$bottom + 7.5}]]
        set lines(inp)    [list [expr {$top + 0.205}] [expr {$top + 0.525}]]
        set lines(inm)    [list [expr {$top + 0.785}] [expr {$top + 1.105}]]
        set used [dict create tail 1]

        for {set c 0} {$c < [llength $row]} {incr c} {
            set code [lindex $row $c]
            set half [string index $code 0]
            set side [string index $code 1]
            if {$half ni {A B D} || $side ni {< >}} {
                error "core_pair::array: bad finger code $code"
            }
            set x [expr {$edge - $diff_x0 + $c * $pitch}]
            set name [expr {$half eq "D" ? "dummy" : "pair"}]_r${r}c${c}
            place $def $name [expr {$side eq ">"}] $x $origin_y

            # A single finger is symmetric, so the straps decide which stripe
            # is the drain.  The flip only keeps the instance true to its code.
            set left [expr {$x + $diff_x0 + 0.145}]
            set right [expr {$x + $diff_x1 - 0.145}]
            set drain [expr {$side eq ">" ? $right : $left}]
            set source [expr {$side eq ">" ? $left : $right}]
            switch $half {
                A {
                    stripe_via $drain $lines(fold_p)
                    stripe_via $source $lines(tail)
                    rect m1 [expr {$x - 0.13}] [expr {$top + 0.205}] [expr {$x + 0.13}] [expr {$top + 0.525}]
                    rect via1 [expr {$x - 0.13}] [expr {$top + 0.235}] [expr {$x + 0.13}] [expr {$top + 0.495}]
                    dict set used fold_p 1
                    dict set used inp 1
                }
                B {
                    stripe_via $drain $lines(fold_m)
                    stripe_via $source $lines(tail)
                    rect m1 [expr {$x - 0.13}] [expr {$top + 0.205}] [expr {$x + 0.13}] [expr {$top + 1.105}]
                    rect via1 [expr {$x - 0.13}] [expr {$top + 0.815}] [expr {$x + 0.13}] [expr {$top + 1.075}]
                    dict set used fold_m 1
                    dict set used inm 1
                }
                D {
                    # Gate, drain and source are joined in m1 over the top end
                    stripe_via $left $lines(tail)
                    stripe_via $right $lines(tail)
                    rect m1 [expr {$left - 0.115}] [expr {$top - 0.2}] [expr {$right + 0.115}] [expr {$top + 0.435}]
                }
            }
        }

        # Lines out to their trunks
        set span_x0 [expr {$edge - 0.1}]
        set span_x1 [expr {$inner_x1 + 0.1}]
        foreach net [dict keys $used] {
            lassign $lines($net) y0 y1
            if {$net eq "inp"} {
                line $trunk(inp) $span_x1 $lines($net)
            } else {
                line $span_x0 [expr {$trunk($net) + $trunk_w}] $lines($net)
            }
            via $trunk($net) $y0 [expr {$trunk($net) + $trunk_w}] $y1
            if {$y1 > $trunk_top($net)} {set trunk_top($net) $y1}
        }
        ring_tie [expr {$ring_x1 - $ring_w}] $lines(tail)
        if {$tail_low eq ""} {set tail_low [lindex $lines(tail) 0]}
    }

    # Well, ring and trunks
    ring 0 0 $ring_x1 $ring_y1
    rect nwell $well_x0 [expr {-$well_over}] $well_x1 [expr {$ring_y1 + $well_over}]
    foreach net {inp inm fold_p fold_m tail} {
        if {$trunk_top($net) > $trunk_bottom} {
            rect m1 $trunk($net) $trunk_bottom [expr {$trunk($net) + $trunk_w}] $trunk_top($net)
            label_on $net m1 $trunk($net) $trunk_bottom [expr {$trunk($net) + $trunk_w}] \
                [expr {$trunk_bottom + 1.0}]
        }
    }

    select clear
    return [dict create ring [list 0 0 $ring_x1 $ring_y1] \
        well [list $well_x0 [expr {-$well_over}] $well_x1 [expr {$ring_y1 + $well_over}]] \
        trunk [::array get trunk] trunk_top [::array get trunk_top] tail_low $tail_low]
}

# -----------------------------------------------------------------------------
# Pair, tail source and pbias diode
# -----------------------------------------------------------------------------
proc core_pair::draw {{cell core_pair}} {
    variable tail_w
    variable tail_l
    variable tail_nf
    variable ring_w
    variable ring_clear
    variable well_over
    variable tail_gap
    variable top_room
    variable trunk_w
    variable power_w
    variable trunk_bottom
    variable stub_top
    variable cell_bottom

    # 6 x 6 array, rows 0 and 5 and columns 0 and 5 dummies
    set dummies {D< D> D< D> D< D>}
    set abab    {D< A> B< A> B< D>}
    set baba    {D< B> A< B> A< D>}
    set rows [list $dummies $abab $baba $abab $baba $dummies]
    set geometry [array ${cell}_array $rows]
    set trunk [dict get $geometry trunk]
    set pair_well [dict get $geometry well]

    fresh $cell
    box values 0 0 0 0
    getcell ${cell}_array child 0 0 parent 0 0
    identify pair
    select clear

    # Tail column, pbias diode in the middle for matching
    lassign [device $tail_w $tail_l $tail_nf] def diff
    lassign $diff diff_x0 diff_y0 diff_x1 diff_y1
    set edge [expr {$ring_w + $ring_clear}]
    set tail_trunk [dict get $trunk tail]
    set well_x0 [expr {$tail_trunk + $trunk_w + 1.0}]
    set ring_x0 [expr {$well_x0 + $well_over}]
    set ring_x1 [expr {$ring_x0 + 2 * $edge + $diff_x1 - $diff_x0}]
    set well_x1 [expr {$ring_x1 + $well_over}]
    set centre_x [expr {$ring_x0 + $edge - $diff_x0}]
    set height [expr {$diff_y1 - $diff_y0}]
    set pitch [expr {($diff_x1 - $diff_x0 - 0.29) / $tail_nf}]
    set first [expr {$centre_x + $diff_x0 + 0.145}]

    set pbias_trunk [expr {$well_x1 + 1.0}]
    set vdd_right [expr {$pbias_trunk + $trunk_w + 2.0}]

    set order {}
    for {set k 1} {$k <= 5} {incr k} {lappend order tail_$k}
    lappend order pgen_p
    for {set k 6} {$k <= 10} {incr k} {lappend order tail_$k}

    set joint_x0 [expr {$tail_trunk + $trunk_w}]
    set joint_x1 [expr {$joint_x0 + 0.7}]
    set joint_y0 [dict get $geometry tail_low]
    set joint_y1 $joint_y0
    set pbias_top $trunk_bottom
    set vdd_lines {}
    for {set slot 0} {$slot < [llength $order]} {incr slot} {
        set name [lindex $order $slot]
        set bottom [expr {$edge + $slot * ($height + $tail_gap)}]
        set top [expr {$bottom + $height}]
        place $def $name 0 $centre_x [expr {$bottom - $diff_y0}]

        set vdd_line   [list [expr {$bottom + 0.5}] [expr {$bottom + 1.8}]]
        set drain_line [list [expr {$bottom + 3.2}] [expr {$bottom + 4.5}]]
        lappend vdd_lines $vdd_line

        # Drains on the four inner contacts, to keep the tail node small
        for {set k 0} {$k <= $tail_nf} {incr k} {
            set x [expr {$first + $k * $pitch}]
            if {$k % 2} {
                stripe_via $x $drain_line
            } else {
                stripe_via $x $vdd_line
            }
        }
        line [expr {$ring_x0 - 0.1}] [expr {$vdd_right + $power_w}] $vdd_line
        lassign $vdd_line y0 y1
        via $vdd_right $y0 [expr {$vdd_right + $power_w}] $y1

        # Gate bar over the top contacts, out to pbias
        set gate_x0 [expr {$first + $pitch / 2.0 - 0.45}]
        rect m1 $gate_x0 [expr {$top + 0.205}] [expr {$pbias_trunk + $trunk_w}] [expr {$top + 0.435}]
        set pbias_top [expr {$top + 0.435}]

        lassign $drain_line y0 y1
        if {$name eq "pgen_p"} {
            line [expr {$first - 0.2}] [expr {$pbias_trunk + $trunk_w}] $drain_line
            via $pbias_trunk $y0 [expr {$pbias_trunk + $trunk_w}] $y1
        } else {
            line $joint_x0 [expr {$first + $tail_nf * $pitch + 0.2}] $drain_line
            set joint_y0 [expr {min($joint_y0, $y0)}]
            set joint_y1 $y1
        }
    }
    set ring_y1 [expr {$edge + ([llength $order] - 1) * ($height + $tail_gap) + $height + $top_room + $ring_w}]

    # Tail well and its ring on vdd
    ring $ring_x0 0 $ring_x1 $ring_y1
    rect nwell $well_x0 [expr {-$well_over}] $well_x1 [expr {$ring_y1 + $well_over}]
    foreach vdd_line $vdd_lines {
        ring_tie $ring_x0 $vdd_line
        ring_tie [expr {$ring_x1 - $ring_w}] $vdd_line
    }

    # Cell outline.  The left vdd trunk is placed so that the cell's centre
    # line falls midway between the fold_p and fold_m trunks.
    set fold_mid [expr {([dict get $trunk fold_p] + [dict get $trunk fold_m] + $trunk_w) / 2.0}]
    set right [expr {$vdd_right + $power_w}]
    set left [expr {2 * $fold_mid - $right}]
    set limit [expr {[dict get $trunk inp] - 2.0 - $power_w}]
    if {$left > $limit} {
        error "core_pair::draw: no room for the left vdd trunk"
    }
    set vdd_left $left
    set well_top [expr {max([lindex $pair_well 3], $ring_y1 + $well_over)}]
    set bar [list [expr {$well_top + 0.6}] [expr {$well_top + 2.1}]]

    # vdd trunks joined by a bar over the top
    line $vdd_left $right $bar
    foreach x [list $vdd_left $vdd_right] {
        rect m1 $x $trunk_bottom [expr {$x + $power_w}] [lindex $bar 1]
        via $x [lindex $bar 0] [expr {$x + $power_w}] [lindex $bar 1]
    }

    # The tail column meets the ends of the array's tail lines in m2, so that
    # no via1 of this cell lands beside one of the array's on the tail trunk.
    rect m2 $joint_x0 $joint_y0 $joint_x1 $joint_y1

    # pbias trunk
    rect m1 $pbias_trunk $trunk_bottom [expr {$pbias_trunk + $trunk_w}] $pbias_top

    # Stubs on the bottom edge
    set stubs [list vdd $vdd_left $power_w vdd $vdd_right $power_w pbias $pbias_trunk $trunk_w]
    foreach net {inp inm fold_p fold_m tail} {
        lappend stubs $net [dict get $trunk $net] $trunk_w
    }
    foreach {net x width} $stubs {
        set x1 [expr {$x + $width}]
        rect m2 $x $cell_bottom $x1 $stub_top
        via $x $trunk_bottom $x1 $stub_top
        label_on $net m2 $x $cell_bottom $x1 [expr {$cell_bottom + 1.0}]
    }

    select clear
    return $cell
}

# =============================================================================
# core_pair.tcl  DCC input pair, tail source and pbias diode
# =============================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval core_pair {
    namespace import ::draw::*

    # Pair finger, one device and one diffusion island each
    variable finger_w      8.5
    variable finger_l      0.5
    variable gap_min       0.27

    # Tail rows of eleven 10/1 fingers, the pbias finger of the whole family.
    # Each row lists its stripes, left to right: v on vdd, t on tail, p on
    # pbias.  The two pairs of pbias fingers sit at the rows' common centre.
    variable tail_w        10.0
    variable tail_l        1.0
    variable tail_rows {
        {v t v t v t v t v t v t}
        {v t v t v p v t v t v t}
        {t v t v t v p v t v t v}
        {t v t v t v t v t v t v}
    }

    # Tap ring and its clearance to the devices inside.  The ring is 0.41 um
    # wide for 0.12 um of tap on both sides of its contacts (licon.7).
    variable ring_w        0.41
    variable ring_clear    0.7
    variable well_over     0.2

    # Gaps between stacked rows, diffusion top to diffusion bottom
    variable row_gap       1.4
    variable tail_gap      1.6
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

# Ring tie where an m2 line crosses a vertical side of the ring at x0
proc core_pair::ring_tie {x0 line} {
    variable ring_w
    lassign $line y0 y1
    set x1 [expr {$x0 + $ring_w}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.1}] [expr {$x1 - 0.12}] [expr {$y1 - 0.1}]
    via1 $x0 $y0 $x1 $y1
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

    # Trunks as mirror images about the array's centre: each input next to
    # the well, then tail, then its own half's fold line
    set index 0
    foreach left {inp tail_l fold_p} right {inm tail_r fold_m} {
        set trunk($left)  [expr {$well_x0 - 1.2 - $trunk_w - $index * $trunk_pitch}]
        set trunk($right) [expr {$well_x1 + 1.2 + $index * $trunk_pitch}]
        incr index
    }
    foreach net [::array names trunk] {
        set trunk_low($net) ""
        set trunk_top($net) ""
    }
    set tail_low ""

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

        # Lines out to their trunks, inp and fold_p to the left, inm and
        # fold_m to the right, tail to both sides
        set span_x0 [expr {$edge - 0.1}]
        set span_x1 [expr {$inner_x1 + 0.1}]
        foreach net [dict keys $used] {
            switch $net {
                inp - fold_p {
                    set ends [list $net]
                    line $trunk($net) $span_x1 $lines($net)
                }
                inm - fold_m {
                    set ends [list $net]
                    line $span_x0 [expr {$trunk($net) + $trunk_w}] $lines($net)
                }
                tail {
                    set ends {tail_l tail_r}
                    line $trunk(tail_l) [expr {$trunk(tail_r) + $trunk_w}] $lines($net)
                }
            }
            lassign $lines($net) y0 y1
            foreach end $ends {
                via1 $trunk($end) $y0 [expr {$trunk($end) + $trunk_w}] $y1
                if {$trunk_low($end) eq "" || $y0 < $trunk_low($end)} {set trunk_low($end) $y0}
                if {$trunk_top($end) eq "" || $y1 > $trunk_top($end)} {set trunk_top($end) $y1}
            }
        }
        ring_tie 0 $lines(tail)
        ring_tie [expr {$ring_x1 - $ring_w}] $lines(tail)
        if {$tail_low eq ""} {set tail_low [lindex $lines(tail) 0]}
    }

    # Well, its tail ring inside and its vss ring outside, and trunks.  The
    # fold trunks run down to the cell's lower edge, the others only span
    # their lines.
    ring n 0 0 $ring_x1 $ring_y1 0
    set well [list $well_x0 [expr {-$well_over}] $well_x1 [expr {$ring_y1 + $well_over}]]
    rect nwell {*}$well
    guard $well
    foreach net [::array names trunk] {
        if {$trunk_top($net) eq ""} continue
        set low [expr {$net in {fold_p fold_m} ? $trunk_bottom : $trunk_low($net)}]
        rect m1 $trunk($net) $low [expr {$trunk($net) + $trunk_w}] $trunk_top($net)
        if {$net eq "tail_l"} continue
        set name [expr {$net eq "tail_r" ? "tail" : $net}]
        label_on $name m1 $trunk($net) $low [expr {$trunk($net) + $trunk_w}] [expr {$low + 1.0}]
    }

    select clear
    return [dict create ring [list 0 0 $ring_x1 $ring_y1] well $well \
        trunk [::array get trunk] trunk_top [::array get trunk_top] tail_low $tail_low]
}

# vss p+ ring round an n-well, 0.3 um outside it.  It is li only so that
# the trunks can cross it, except along its lower side, which no trunk
# crosses and which takes the stub to vss.
proc core_pair::guard {well} {
    lassign $well x0 y0 x1 y1
    set out 0.71
    set x0 [expr {$x0 - $out}]
    set y0 [expr {$y0 - $out}]
    ring p $x0 $y0 [expr {$x1 + $out}] [expr {$y1 + $out}] 0
    rect m1 $x0 $y0 [expr {$x1 + $out}] [expr {$y0 + 0.41}]
    rect viali [expr {$x0 + 0.6}] [expr {$y0 + 0.12}] [expr {$x1 + $out - 0.6}] [expr {$y0 + 0.29}]
}

# -----------------------------------------------------------------------------
# Pair, tail source and pbias diode
# -----------------------------------------------------------------------------
proc core_pair::draw {{cell core_pair}} {
    variable tail_w
    variable tail_l
    variable tail_rows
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

    # Tail rows right of the fold_m trunk
    set nf [expr {[llength [lindex $tail_rows 0]] - 1}]
    lassign [device $tail_w $tail_l $nf] def diff
    lassign $diff diff_x0 diff_y0 diff_x1 diff_y1
    set edge [expr {$ring_w + $ring_clear}]
    set tail_trunk [expr {[dict get $trunk fold_m] + $trunk_w + 1.0}]
    set well_x0 [expr {$tail_trunk + $trunk_w + 1.2}]
    set ring_x0 [expr {$well_x0 + $well_over}]
    set ring_x1 [expr {$ring_x0 + 2 * $edge + $diff_x1 - $diff_x0}]
    set well_x1 [expr {$ring_x1 + $well_over}]
    set origin_x [expr {$ring_x0 + $edge - $diff_x0}]
    set height [expr {$diff_y1 - $diff_y0}]
    set pitch [expr {$tail_l + 0.29}]
    set first [expr {$origin_x + $diff_x0 + 0.145}]
    set last [expr {$first + $nf * $pitch}]
    set pbias_trunk [expr {$well_x1 + 1.2}]
    set vdd_trunk [expr {$pbias_trunk + $trunk_w + 1.0}]
    set right [expr {$vdd_trunk + $power_w}]

    set vdd_lines {}
    set tail_top ""
    set pbias_top ""
    for {set r 0} {$r < [llength $tail_rows]} {incr r} {
        set bottom [expr {$edge + $r * ($height + $tail_gap)}]
        set top [expr {$bottom + $height}]
        place $def tail_row$r 0 $origin_x [expr {$bottom - $diff_y0}]

        set lines(v) [list [expr {$bottom + 1.0}] [expr {$bottom + 2.3}]]
        set lines(t) [list [expr {$bottom + 4.3}] [expr {$bottom + 5.6}]]
        set lines(p) [list [expr {$bottom + 7.6}] [expr {$bottom + 8.9}]]
        lappend vdd_lines $lines(v)

        set stripes [lindex $tail_rows $r]
        for {set k 0} {$k <= $nf} {incr k} {
            stripe_via [expr {$first + $k * $pitch}] $lines([lindex $stripes $k])
        }
        line [expr {$ring_x0 - 0.1}] $right $lines(v)
        via1 $vdd_trunk [lindex $lines(v) 0] [expr {$vdd_trunk + $power_w}] [lindex $lines(v) 1]
        line $tail_trunk [expr {$last + 0.2}] $lines(t)
        via1 $tail_trunk [lindex $lines(t) 0] [expr {$tail_trunk + $trunk_w}] [lindex $lines(t) 1]
        set tail_top [lindex $lines(t) 1]
        if {"p" in $stripes} {
            line [expr {$first - 0.2}] [expr {$pbias_trunk + $trunk_w}] $lines(p)
            via1 $pbias_trunk [lindex $lines(p) 0] [expr {$pbias_trunk + $trunk_w}] [lindex $lines(p) 1]
        }

        # Gate bar over the top contacts, out to pbias
        set gate_x0 [expr {$first + $pitch / 2.0 - 0.45}]
        rect m1 $gate_x0 [expr {$top + 0.205}] [expr {$pbias_trunk + $trunk_w}] [expr {$top + 0.435}]
        set pbias_top [expr {$top + 0.435}]
    }
    set ring_y1 [expr {$edge + ([llength $tail_rows] - 1) * ($height + $tail_gap) + $height + $top_room + $ring_w}]

    # Tail well, its vdd ring and its vss ring
    ring n $ring_x0 0 $ring_x1 $ring_y1 0
    set well [list $well_x0 [expr {-$well_over}] $well_x1 [expr {$ring_y1 + $well_over}]]
    rect nwell {*}$well
    guard $well
    foreach vdd_line $vdd_lines {
        ring_tie $ring_x0 $vdd_line
        ring_tie [expr {$ring_x1 - $ring_w}] $vdd_line
    }

    # The array's lowest tail line runs on across the fold_m trunk to the
    # tail column's trunk.
    set joint_y0 [dict get $geometry tail_low]
    set joint [list $joint_y0 [expr {$joint_y0 + 1.2}]]
    line [dict get $trunk tail_r] [expr {$tail_trunk + $trunk_w}] $joint
    via1 $tail_trunk [lindex $joint 0] [expr {$tail_trunk + $trunk_w}] [lindex $joint 1]
    rect m1 $tail_trunk $joint_y0 [expr {$tail_trunk + $trunk_w}] $tail_top

    # pbias and vdd trunks
    rect m1 $pbias_trunk $trunk_bottom [expr {$pbias_trunk + $trunk_w}] $pbias_top
    rect m1 $vdd_trunk $trunk_bottom $right [lindex $vdd_lines end 1]

    # Inputs up to the top edge, mirror images about the array
    set top_edge [expr {max([lindex $pair_well 3], [lindex $well 3]) + 1.5}]
    foreach net {inp inm} {
        set x [dict get $trunk $net]
        rect m1 $x [dict get [dict get $geometry trunk_top] $net] [expr {$x + $trunk_w}] $top_edge
    }

    # Stubs on the bottom edge, the vss ones from the guard rings
    set stubs [list vdd $vdd_trunk $power_w pbias $pbias_trunk $trunk_w \
        fold_p [dict get $trunk fold_p] $trunk_w fold_m [dict get $trunk fold_m] $trunk_w]
    foreach {net x width} $stubs {
        set x1 [expr {$x + $width}]
        rect m2 $x $cell_bottom $x1 $stub_top
        via1 $x $trunk_bottom $x1 $stub_top
        label_on $net m2 $x $cell_bottom $x1 [expr {$cell_bottom + 1.0}]
    }
    set ring_low [expr {-$well_over - 0.71}]
    foreach ring_well [list $pair_well $well] {
        set x [expr {([lindex $ring_well 0] + [lindex $ring_well 2]) / 2.0 - 0.5}]
        rect m2 $x $cell_bottom [expr {$x + 1.0}] [expr {$ring_low + 0.41}]
        via1 $x $ring_low [expr {$x + 1.0}] [expr {$ring_low + 0.41}]
        lappend stubs vss $x 1.0
    }

    select clear
    set axis [expr {[lindex [dict get $geometry ring] 2] / 2.0}]
    return [dict create axis $axis top $top_edge right $right \
        left [expr {[dict get $trunk fold_p] - 1.0}] \
        inp [dict get $trunk inp] inm [dict get $trunk inm] \
        tail [list $tail_trunk $joint_y0 [expr {$tail_trunk + $trunk_w}] [expr {$joint_y0 + 1.2}]] \
        stubs [concat {*}[lmap {net x width} $stubs {list $net [expr {$x + $width / 2.0}]}]]]
}

# =============================================================================
# core.tcl  DCC core assembled from its parts
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]
source [file join $here core_pair.tcl]
source [file join $here core_fold.tcl]
source [file join $here core_mirror.tcl]

namespace eval core {
    namespace import ::draw::*

    # NMOS group: its vss ring is the fold cell's edge, and the vdd n+ ring
    # runs round it at this distance
    variable fold_x      1.6
    variable fold_y      1.6
    variable fold_width  128.38
    variable fold_height 57.10
    variable ring_out    1.26

    # Parts above the channel, left to right, with the gap between them
    variable gap         1.0

    # Channel tracks from the top down, net and width.  fold_p and fold_m
    # share one track and leave on opposite edges, so do ibias_n and ibias_p.
    variable tracks {
        vdd       3.0
        vss       1.0
        o1        1.0
        fold      1.0
        pbias     1.0
        mir       1.0
        pcas_gate 1.0
        sink_gate 1.0
        ncas_gate 1.0
        ibias     1.0
    }
    variable spacing     0.8
    variable margin      1.2

    # Fold capacitors in the top corners, a large unit in the corner and a
    # low one beside it on each side, mirrored about the axis. Each is w, l
    # and the lower-left corner of its bottom plate, x measured from the
    # core's outer edge.
    variable cap_corner  {27.4  23.6   0.3   123.6}
    variable cap_arm     {22.5  12.95  30.66 134.25}
    variable cap_drop    {5.0 6.0}
    variable cap_tie     {8.0 9.5}

    # ncas_gate bypass above the bias cell: five 12/4 fingers with their
    # lower-left corner here, and its drop to the channel track
    variable bypass_at   {108.0 101.5}
    variable bypass_drop {127.2 128.0}

    # Ports in the subcircuit's order, and the edges that each leaves by.
    # vdd leaves on its own track, so that the parts draw their current
    # straight from the pin. pbias leaves on both sides, because the DAC
    # takes it on one and the output stage on the other.
    variable ports {
        vdd     right
        vss     bottom
        inp     top
        inm     top
        ibias_n left
        ibias_p right
        o1      left
        fold_p  left
        fold_m  right
        pbias   {right left}
    }
}

proc core::track_of {net} {
    switch $net {
        fold_p - fold_m {return fold}
        ibias_n - ibias_p {return ibias}
        default {return $net}
    }
}

# -----------------------------------------------------------------------------
# Fold capacitors
# -----------------------------------------------------------------------------
# Places one kit MIM with the lower-left corner of its bottom plate at (x, y)
# and gives its cell the core's prefix. The generator's bottom plate reaches
# 1.86 um past the top plate's w, for its contact strip on the right, and
# 0.4 um past l. A flipped unit has the strip on the left.
proc core::mim {name w l x y flip} {
    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w $w
    dict set p l $l
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$p
    set old [instance list celldef $name]
    if {![string match core_* $old]} {
        cellname rename $old core_$name
    }
    if {$flip} {
        select clear
        select cell $name
        sideways
    }
    select clear
    return [list $x $y [expr {$x + $w + 1.86}] [expr {$y + $l + 0.4}]]
}

# Both units of one side, joined on m4 (top plates, the fold) and on m3
# (bottom plates, vss), with the fold dropped on m4 to its channel track and
# vss tied down to the ring of the part below.  sign is 1 on the left and -1
# on the right, where x is mirrored about the core's width.
proc core::fold_caps {side net width fold_track ring_top} {
    variable cap_corner
    variable cap_arm
    variable cap_drop
    variable cap_tie

    set sign [expr {$side eq "left" ? 1 : -1}]
    set edge [expr {$side eq "left" ? 0.0 : $width}]
    set suffix [expr {$net eq "fold_p" ? "p" : "m"}]

    # Units: the corner's strip faces the edge, the arm's faces the axis
    set boxes {}
    foreach unit [list $cap_corner $cap_arm] index {1 2} {
        lassign $unit w l offset y
        set span [expr {$w + 1.86}]
        if {$sign > 0} {
            set x $offset
            set flip [expr {$index == 1}]
        } else {
            set x [expr {$width - $offset - $span}]
            set flip [expr {$index == 2}]
        }
        lappend boxes [mim xfold_cap_${suffix}_$index $w $l $x $y $flip]
    }
    lassign $boxes corner arm

    # Plates joined across the gap between the units
    set gap_left [expr {$sign > 0 ? [lindex $corner 2] : [lindex $arm 2]}]
    set gap_right [expr {$sign > 0 ? [lindex $arm 0] : [lindex $corner 0]}]
    set low [lindex $arm 1]
    set high [lindex $arm 3]
    rect m3 [expr {$gap_left - 0.2}] $low [expr {$gap_right + 0.2}] $high
    rect m4 [expr {$gap_left - 0.6}] [expr {$low + 0.4}] [expr {$gap_right + 0.6}] [expr {$high - 0.8}]

    # Fold down to its track
    set x0 [expr {$edge + $sign * [lindex $cap_drop 0]}]
    set x1 [expr {$edge + $sign * [lindex $cap_drop 1]}]
    lassign [lsort -real [list $x0 $x1]] x0 x1
    lassign $fold_track y0 y1
    rect m4 $x0 $y0 $x1 [expr {[lindex $corner 1] + 0.5}]
    rect m3 $x0 $y0 $x1 $y1
    rect via3 [expr {$x0 + 0.09}] [expr {$y0 + 0.09}] [expr {$x1 - 0.09}] [expr {$y1 - 0.09}]

    # vss onto the ring below.  A via2 box as low as the ring's 0.41 um
    # draws no cut, so it reaches 0.6 um above the ring on m2.
    set x0 [expr {$edge + $sign * [lindex $cap_tie 0]}]
    set x1 [expr {$edge + $sign * [lindex $cap_tie 1]}]
    lassign [lsort -real [list $x0 $x1]] x0 x1
    set ring_low [expr {$ring_top - 0.41}]
    rect m3 $x0 $ring_low $x1 [expr {[lindex $corner 1] + 0.2}]
    via1 $x0 $ring_low $x1 $ring_top
    via2 $x0 $ring_low $x1 [expr {$ring_top + 0.6}]
}

# -----------------------------------------------------------------------------
# ncas_gate bypass
# -----------------------------------------------------------------------------
# NMOS gate capacitance from ncas_gate to vss in its own p+ ring, which is
# tied on m1 to the bias cell's ring below it. The gate row goes up through
# a via stack and down on m4 to the ncas_gate track.
proc core::ncas_bypass {ncas_track bias_ring_top} {
    variable bypass_at
    variable bypass_drop

    lassign $bypass_at x y
    set device [core_fold::fet xncas_cap 12 4 5 top $x $y]
    set stripes [dict get $device stripes]
    lassign [dict get $device pad] pad_low pad_high
    set right [expr {$x + [dict get $device width]}]

    set ring [list [expr {$x - 1.01}] [expr {$y - 1.01}] [expr {$right + 1.01}] [expr {$pad_high + 1.8}]]
    ring p {*}$ring
    foreach stripe $stripes {
        core_fold::extend $stripe [expr {[lindex $ring 1] + 0.2}] [dict get $device bottom]
    }
    foreach tie [list [expr {$x + 2.0}] [expr {$right - 8.0}]] {
        rect m1 $tie [expr {$bias_ring_top - 0.41}] [expr {$tie + 1.0}] [expr {[lindex $ring 1] + 0.41}]
    }

    # Gate row, via stack and drop
    core_fold::gate_row [expr {$x + 0.31}] $right $device
    lassign $bypass_drop x0 x1
    set stack [list $x0 $pad_low $x1 [expr {$pad_low + 0.8}]]
    via1 {*}$stack
    via2 {*}$stack
    rect via3 [expr {$x0 + 0.09}] [expr {$pad_low + 0.09}] [expr {$x1 - 0.09}] [expr {$pad_low + 0.71}]
    lassign $ncas_track y0 y1
    rect m4 $x0 $y0 $x1 [lindex $stack 3]
    rect m3 $x0 $y0 $x1 $y1
    rect via3 [expr {$x0 + 0.09}] [expr {$y0 + 0.09}] [expr {$x1 - 0.09}] [expr {$y1 - 0.09}]
}

# -----------------------------------------------------------------------------
# Assembly
# -----------------------------------------------------------------------------
proc core::draw {} {
    variable fold_x
    variable fold_y
    variable fold_width
    variable fold_height
    variable ring_out
    variable gap
    variable tracks
    variable spacing
    variable margin
    variable ports

    set pair   [core_pair::draw core_pair]
    set fold   [core_fold::draw core_fold]
    set mirror [core_mirror::draw core_mirror]
    set bias   [core_mirror::bias core_bias]

    fresh core
    snap internal

    # Channel height from its tracks
    set channel [expr {2 * $margin - $spacing}]
    foreach {net width} $tracks {
        set channel [expr {$channel + $width + $spacing}]
    }
    set width [expr {2 * $fold_x + $fold_width}]
    set axis [expr {$fold_x + $fold_width / 2.0}]
    set bottom [expr {$fold_y + $fold_height + $ring_out + 0.5}]
    set top [expr {$bottom + $channel}]

    # Parts: the pair on the fold cell's axis, the mirror left of it and the
    # bias right of it
    set pair_x [expr {$axis - [dict get $pair axis]}]
    set pair_y [expr {$top + 3.0}]
    set pair_left [expr {$pair_x + [dict get $pair left]}]
    set mirror_x [expr {$pair_left - $gap - [dict get $mirror width]}]
    set bias_x [expr {$pair_x + [dict get $pair right] + $gap}]
    if {$mirror_x < 0 || $bias_x + [dict get $bias width] > $width} {
        error "core: the parts above the channel do not fit in [format %.2f $width] um"
    }
    box values 0 0 0 0
    foreach {cell x y} [list core_fold $fold_x $fold_y core_pair $pair_x $pair_y \
                             core_mirror $mirror_x $top core_bias $bias_x $top] {
        getcell $cell child 0 0 parent [um $x] [um $y]
        select clear
    }

    # vdd n+ ring round the NMOS group
    set ring [list [expr {$fold_x - $ring_out}] [expr {$fold_y - $ring_out}] \
        [expr {$fold_x + $fold_width + $ring_out}] [expr {$fold_y + $fold_height + $ring_out}]]
    ring n {*}$ring

    # Stubs: net -> list of {x width edge}
    set stubs [dict create]
    foreach {part x0} [list $pair $pair_x $mirror $mirror_x $bias $bias_x] {
        foreach {net x} [dict get $part stubs] {
            if {$net in {pmir1 pmir2}} continue
            set stub_width [expr {$net eq "vdd" ? 3.0 : 1.0}]
            dict lappend stubs $net [list [expr {$x0 + $x}] $stub_width top]
        }
    }
    # Stubs of the fold cell, in its own coordinates
    foreach {net x} {sink_gate 2.20 fold_p 5.30 pbias 44.00 ibias_n 47.15 pcas_gate 50.30
                     o1 54.53 mir 73.85 ncas_gate 77.605 fold_m 123.08} {
        dict lappend stubs $net [list [expr {$fold_x + $x}] 1.0 bottom]
    }
    foreach x {60.19 68.19} {
        dict lappend stubs vss [list [expr {$fold_x + $x}] 1.5 bottom]
    }
    # vdd onto the NMOS group's ring where no stub comes down from above
    dict lappend stubs vdd [list 95.0 3.0 ring]

    # Track centres
    set y [expr {$top - $margin}]
    foreach {name track_width} $tracks {
        dict set centre $name [expr {$y - $track_width / 2.0}]
        dict set thick $name $track_width
        set y [expr {$y - $track_width - $spacing}]
    }

    # A stub from above must end above any stub from below that it overlaps
    foreach {net list} $stubs {
        foreach stub $list {
            lassign $stub x w edge
            if {$edge ne "top"} continue
            foreach {other others} $stubs {
                if {$other eq $net} continue
                foreach below $others {
                    lassign $below bx bw bedge
                    if {$bedge eq "top"} continue
                    if {abs($x - $bx) >= ($w + $bw) / 2.0 + 0.3} continue
                    set low [expr {[dict get $centre [track_of $net]] - [dict get $thick [track_of $net]] / 2.0}]
                    set high [expr {[dict get $centre [track_of $other]] + [dict get $thick [track_of $other]] / 2.0}]
                    if {$low - $high < 0.5} {
                        error "core: stubs of $net and $other meet at x = $x"
                    }
                }
            }
        }
    }

    # Stubs, vias and tracks
    set extent [dict create]
    foreach {net list} $stubs {
        set name [track_of $net]
        set c [dict get $centre $name]
        set t [dict get $thick $name]
        foreach stub $list {
            lassign $stub x w edge
            set x0 [expr {$x - $w / 2.0}]
            set x1 [expr {$x + $w / 2.0}]
            switch $edge {
                top    {rect m2 $x0 [expr {$c - $t / 2.0}] $x1 $top}
                bottom {rect m2 $x0 [expr {$fold_y + $fold_height}] $x1 [expr {$c + $t / 2.0}]}
                ring {
                    set ring_top [lindex $ring 3]
                    rect m2 $x0 [expr {$ring_top - 0.41}] $x1 [expr {$c + $t / 2.0}]
                    via1 $x0 [expr {$ring_top - 0.41}] $x1 $ring_top
                }
            }
            via2 $x0 [expr {$c - $t / 2.0 + 0.05}] $x1 [expr {$c + $t / 2.0 - 0.05}]
            dict lappend extent $net $x0 $x1
        }
    }

    # Ports that leave by a side run their track out to that edge
    foreach {net edges} $ports {
        foreach edge $edges {
            if {$edge eq "left"} {dict lappend extent $net 0.0}
            if {$edge eq "right"} {dict lappend extent $net $width}
        }
    }
    foreach {net xs} $extent {
        set name [track_of $net]
        set c [dict get $centre $name]
        set t [dict get $thick $name]
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        rect m3 $x0 [expr {$c - $t / 2.0}] $x1 [expr {$c + $t / 2.0}]
        dict set span $net [list $x0 $x1]
    }

    # Fold capacitors in the top corners
    set c [dict get $centre fold]
    set fold_track [list [expr {$c - 0.5}] [expr {$c + 0.5}]]
    fold_caps left  fold_p $width $fold_track [expr {$top + [dict get $mirror height]}]
    fold_caps right fold_m $width $fold_track [expr {$top + [dict get $bias height]}]
    set c [dict get $centre ncas_gate]
    ncas_bypass [list [expr {$c - 0.5}] [expr {$c + 0.5}]] [expr {$top + [dict get $bias height]}]

    # Ports in order, each on the cell's edge
    set cell_top [expr {$pair_y + [dict get $pair top]}]
    set index 1
    foreach {net edges} $ports {
        foreach edge $edges {
            switch $edge {
                left - right {
                    set c [dict get $centre [track_of $net]]
                    set t [dict get $thick [track_of $net]]
                    set x0 [expr {$edge eq "left" ? 0.0 : $width - 1.0}]
                    pin $net m3 $x0 [expr {$c - $t / 2.0}] [expr {$x0 + 1.0}] [expr {$c + $t / 2.0}] $index
                }
                top {
                    set x [expr {$pair_x + [dict get $pair $net]}]
                    pin $net m1 $x [expr {$cell_top - 1.0}] [expr {$x + 1.0}] $cell_top $index
                }
                bottom {
                    # vss from the fold cell's ring, across the vdd ring
                    set x 40.0
                    rect m2 $x 0 [expr {$x + 3.0}] [expr {$fold_y + 0.41}]
                    via1 $x $fold_y [expr {$x + 3.0}] [expr {$fold_y + 0.41}]
                    pin $net m2 $x 0 [expr {$x + 3.0}] 1.0 $index
                }
            }
        }
        incr index
    }

    # Inner nets for the benches' probes and strikes
    foreach net {mir sink_gate ncas_gate pcas_gate} {
        set c [dict get $centre $net]
        set x0 [lindex [dict get $span $net] 0]
        pin $net m3 $x0 [expr {$c - 0.4}] [expr {$x0 + 1.0}] [expr {$c + 0.4}]
    }
    foreach net {pmir1 pmir2} {
        set x [expr {$mirror_x + [dict get $mirror stubs $net]}]
        pin $net m2 [expr {$x - 0.5}] $top [expr {$x + 0.5}] [expr {$top + 1.0}]
    }
    lassign [dict get $pair tail] x0 y0 x1 y1
    pin tail m1 [expr {$pair_x + $x0}] [expr {$pair_y + $y0}] [expr {$pair_x + $x1}] [expr {$pair_y + $y1}]
    lassign [dict get $mirror pcas_head] x0 y0 x1 y1
    pin pcas_head m1 [expr {$mirror_x + $x0}] [expr {$top + $y0}] [expr {$mirror_x + $x1}] [expr {$top + $y1}]
    lassign [dict get $fold ncas_foot] x0 y0 x1 y1
    pin ncas_foot m1 [expr {$fold_x + $x0}] [expr {$fold_y + $y0}] [expr {$fold_x + $x1}] [expr {$fold_y + $y1}]
    select clear
}

core::draw
load core
select top cell
expand
save core
gds write core.gds
quit -noprompt

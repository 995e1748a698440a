# =============================================================================
# core_mirror.tcl  PMOS mirror, cascodes and bias of the core
# =============================================================================

source [file join [file dirname [file normalize [info script]]] draw.tcl]

namespace eval core_mirror {
    namespace import ::draw::*

    # Mirror fingers a side (and a row), and their size
    variable mirror_fingers 10
    variable mirror_w       10.0
    variable mirror_l       2.0

    # Vertical m1 lines on the left, with their stubs below them
    variable lines {
        o1    3.2
        pmir2 5.2
        pmir1 7.2
        mir   9.2
    }
    variable line_bottom    2.8

    # Rows: diffusion bottoms, the first device's left edge and the gap
    # between the two mirror rows
    variable row_x          11.0
    variable cascode_edge   6.0
    variable mirror_edge    15.0
    variable mirror_gap     1.6
    variable cascode_step   3.03

    # Straps over the cascodes, from their diffusion bottom
    variable cascode_straps {
        o1    {0.15 1.45}
        mir   {1.95 3.25}
        pmir2 {3.75 5.05}
        pmir1 {5.55 6.85}
    }

    # Straps over the mirror row, from its diffusion bottom
    variable mirror_straps {
        pmir2 {0.8 2.3}
        vdd   {4.25 5.75}
        pmir1 {7.7 9.2}
    }

    # Rings: vss p+ outside the n-well, vdd n+ inside it
    variable well_in        0.71
    variable tap_in         1.01
}

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
# via1 on one 0.23 um stripe, inside a strap
proc core_mirror::stripe_via {x strap} {
    lassign $strap y0 y1
    via1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
}

# via1 from a 1 um line onto a strap that crosses it
proc core_mirror::line_via {x strap} {
    lassign $strap y0 y1
    via1 [expr {$x - 0.4}] [expr {$y0 + 0.1}] [expr {$x + 0.4}] [expr {$y1 - 0.1}]
}

proc core_mirror::strap {x0 x1 strap} {
    lassign $strap y0 y1
    rect m2 $x0 $y0 $x1 $y1
}

proc core_mirror::offset {strap base} {
    lassign $strap y0 y1
    return [list [expr {$base + $y0}] [expr {$base + $y1}]]
}

# Places a pfet with the lower-left corner of its diffusion at (x, y) and
# returns the x of its contact stripes.  The generator's cell reaches 0.18 um
# left of the diffusion, and below it 0.5 um with gate contacts at the bottom
# or 0.31 um without.
proc core_mirror::pfet {name w l nf x y {gates both}} {
    set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set p w     $w
    dict set p l     $l
    dict set p nf    $nf
    dict set p guard 0
    dict set p topc  [expr {$gates ne "bottom"}]
    dict set p botc  [expr {$gates ne "top"}]
    set x0 [expr {$x - 0.18}]
    set y0 [expr {$y - ($gates eq "top" ? 0.31 : 0.5)}]
    box values [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name {*}$p
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$x + 0.145 + $k * ($l + 0.29)}]
    }
    return $stripes
}

proc core_mirror::stub {net x width top} {
    set x0 [expr {$x - $width / 2.0}]
    set x1 [expr {$x + $width / 2.0}]
    rect m2 $x0 0 $x1 $top
    pin $net m2 $x0 0 $x1 [expr {min($top, 1.0)}]
}

# Rings and well of a PMOS cell of the given size
proc core_mirror::frame {width height} {
    variable well_in
    variable tap_in
    ring p 0 0 $width $height
    rect nwell $well_in $well_in [expr {$width - $well_in}] [expr {$height - $well_in}]
    ring n $tap_in $tap_in [expr {$width - $tap_in}] [expr {$height - $tap_in}]
}

# n+ tap bar on li, centred on y
proc core_mirror::tap_bar {x0 x1 y} {
    set y0 [expr {$y - 0.205}]
    set y1 [expr {$y + 0.205}]
    rect nsd $x0 $y0 $x1 $y1
    rect li  $x0 $y0 $x1 $y1
    rect nsc [expr {$x0 + 0.6}] [expr {$y0 + 0.12}] [expr {$x1 - 0.6}] [expr {$y1 - 0.12}]
}

# vss stub on the lower side of the p+ ring
proc core_mirror::vss_stub {x} {
    stub vss $x 1.0 0.41
    via1 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 0.41
}

# vdd strap tied to the n+ ring where it crosses it
proc core_mirror::ring_tie {x strap} {
    lassign $strap y0 y1
    via1 $x [expr {$y0 + 0.1}] [expr {$x + 0.41}] [expr {$y1 - 0.1}]
}

# -----------------------------------------------------------------------------
# Mirror rows
# -----------------------------------------------------------------------------
# One row of N fingers between two single-finger dummies whose terminals are
# all on vdd.  Drains sit on the even stripes, one net each from the given
# list, and gate contacts on the given side.
proc core_mirror::mirror_row {row y gates drains width} {
    variable mirror_fingers
    variable mirror_w
    variable mirror_l
    variable row_x
    variable mirror_straps
    variable lines
    variable tap_in

    foreach net {pmir1 vdd pmir2} {
        set straps($net) [offset [dict get $mirror_straps $net] $y]
    }
    set dummy_w [expr {$mirror_l + 0.58}]
    set main_x [expr {$row_x + $dummy_w + 0.27}]
    set main_w [expr {$mirror_fingers * ($mirror_l + 0.29) + 0.29}]
    set far_x [expr {$main_x + $main_w + 0.27}]

    # Dummies tie their gate contact to their stripes
    set stripes [pfet mirror_$row $mirror_w $mirror_l $mirror_fingers $main_x $y $gates]
    if {$gates eq "top"} {
        set tie [list [expr {$y + $mirror_w - 0.2}] [expr {$y + $mirror_w + 0.435}]]
    } else {
        set tie [list [expr {$y - 0.435}] [expr {$y + 0.2}]]
    }
    foreach name {left right} x [list $row_x $far_x] {
        lassign [pfet dummy_${row}_$name $mirror_w $mirror_l 1 $x $y $gates] left right
        stripe_via $left  $straps(vdd)
        stripe_via $right $straps(vdd)
        rect m1 [expr {$left - 0.115}] [lindex $tie 0] [expr {$right + 0.115}] [lindex $tie 1]
    }

    set index 0
    foreach x $stripes {
        set net [expr {$index % 2 ? "vdd" : [lindex $drains [expr {$index / 2}]]}]
        stripe_via $x $straps($net)
        incr index
    }

    # Straps out to the lines, vdd to the ring on both sides
    foreach net {pmir1 pmir2} {
        strap [expr {[dict get $lines $net] - 0.5}] [expr {[lindex $stripes end] + 0.3}] $straps($net)
        line_via [dict get $lines $net] $straps($net)
    }
    strap $tap_in [expr {$width - $tap_in}] $straps(vdd)
    ring_tie $tap_in $straps(vdd)
    ring_tie [expr {$width - $tap_in - 0.41}] $straps(vdd)
    return [list $main_x [lindex $stripes end] $straps(pmir1) $straps(pmir2)]
}

# Two rows, gate contacts facing across the gap between them.  The drains of
# the lower row alternate between the halves from pmir1, and the upper row
# takes them in the opposite order, so that both halves have N fingers with
# one centroid in x and in y.
proc core_mirror::mirror {width} {
    variable mirror_fingers
    variable mirror_w
    variable mirror_edge
    variable mirror_gap
    variable lines

    if {$mirror_fingers % 2} {
        error "core_mirror: the fingers a side must be even, not $mirror_fingers"
    }
    set drains {}
    for {set index 0} {$index <= $mirror_fingers / 2} {incr index} {
        lappend drains [expr {$index % 2 ? "pmir2" : "pmir1"}]
    }
    set upper [expr {$mirror_edge + $mirror_w + $mirror_gap}]
    lassign [mirror_row lower $mirror_edge top $drains $width] main_x last
    lassign [mirror_row upper $upper bottom [lreverse $drains] $width] - - pmir1 pmir2

    # One gate bar across the gap, lifted to m2 over the dummies and down
    # onto the mir line
    set mir [dict get $lines mir]
    set link [list [expr {$mirror_edge + $mirror_w + 0.205}] [expr {$upper - 0.205}]]
    rect m1 [expr {$main_x + 0.3}] [lindex $link 0] [expr {$last - 0.6}] [lindex $link 1]
    via1 [expr {$main_x + 0.3}] [lindex $link 0] [expr {$main_x + 1.1}] [lindex $link 1]
    via1 [expr {$mir - 0.4}] [lindex $link 0] [expr {$mir + 0.4}] [lindex $link 1]
    strap [expr {$mir - 0.4}] [expr {$main_x + 1.1}] $link
    return [dict create top [expr {$upper + $mirror_w}] \
        mir [lindex $link 1] pmir1 [lindex $pmir1 1] pmir2 [lindex $pmir2 1]]
}

# -----------------------------------------------------------------------------
# PMOS cascodes and the pcas_gate generator
# -----------------------------------------------------------------------------
# ABBAABBA, A = xpcas1 (mir on pmir1), B = xpcas2 (o1 on pmir2), each device
# two 7 um fingers on one drain
proc core_mirror::cascodes {width} {
    variable row_x
    variable cascode_edge
    variable cascode_step
    variable cascode_straps
    variable lines
    variable tap_in

    set y $cascode_edge
    foreach net {o1 mir pmir2 pmir1} {
        set straps($net) [offset [dict get $cascode_straps $net] $y]
    }
    set right [expr {$row_x + 7 * $cascode_step + 2.3}]
    foreach net {o1 mir pmir2 pmir1} {
        strap [expr {[dict get $lines $net] - 0.5}] $right $straps($net)
        line_via [dict get $lines $net] $straps($net)
    }

    set index 0
    foreach side {1 2 2 1 1 2 2 1} {
        set x [expr {$row_x + $index * $cascode_step}]
        lassign [pfet cascode_$index 7 0.5 2 $x $y bottom] left middle far
        set drain  [expr {$side == 1 ? "mir" : "o1"}]
        set source [expr {$side == 1 ? "pmir1" : "pmir2"}]
        stripe_via $left   $straps($source)
        stripe_via $far    $straps($source)
        stripe_via $middle $straps($drain)
        incr index
    }

    # pcas_gate generator: diode on top of a triode head
    set bot_x [expr {$right + 0.8}]
    lassign [pfet pgen_bot 8 0.5 1 $bot_x $y bottom] bot_drain bot_source
    set head_x [expr {$bot_x + 1.08 + 1.2}]
    lassign [pfet pgen_head 4 2 1 $head_x $y bottom] head_drain head_source
    rect m1 [expr {$bot_drain - 0.115}] [expr {$y - 0.3}] [expr {$bot_drain + 0.115}] $y
    set head [list [expr {$bot_source - 0.115}] [expr {$y + 1.4}] [expr {$head_drain + 0.115}] [expr {$y + 2.0}]]
    rect m1 {*}$head
    set vdd_strap [list [expr {$y + 2.6}] [expr {$y + 3.6}]]
    strap [expr {$head_source - 0.3}] [expr {$width - $tap_in}] $vdd_strap
    stripe_via $head_source $vdd_strap
    ring_tie [expr {$width - $tap_in - 0.41}] $vdd_strap

    # pcas_gate strap under the gate contacts, and its drop
    set x0 [expr {$row_x - 0.2}]
    set x1 [expr {$head_x + 2.6}]
    rect m1 $x0 [expr {$y - 1.2}] $x1 [expr {$y - 0.205}]
    set drop [expr {$bot_x + 0.6}]
    return [list $head $drop [expr {$y - 1.0}]]
}

# -----------------------------------------------------------------------------
# Mirror cell
# -----------------------------------------------------------------------------
proc core_mirror::draw {{cell core_mirror}} {
    variable row_x
    variable mirror_fingers
    variable mirror_l
    variable cascode_step
    variable lines
    variable line_bottom
    variable cascode_straps
    variable cascode_edge
    variable mirror_edge
    variable tap_in

    fresh $cell
    snap internal

    # Width from the longer of the two rows, the cascodes with the pcas_gate
    # generator beside them
    set mirror_right [expr {$row_x + 2 * ($mirror_l + 0.85) + $mirror_fingers * ($mirror_l + 0.29) + 0.29}]
    set cascode_right [expr {$row_x + 7 * $cascode_step + 2.3 + 0.8 + 1.08 + 1.2 + 2.87}]
    set width [expr {max($mirror_right, $cascode_right) + 1.2 + $tap_in + 0.41}]

    lassign [cascodes $width] head drop drop_top
    set mirror [mirror $width]
    set height [expr {[dict get $mirror top] + 1.2 + $tap_in + 0.41}]
    frame $width $height

    # The ring alone leaves the middle of the lower mirror row more than
    # 15 um from an n-tap (LU.3), so a tap bar runs from the left ring under
    # the lines, between the cascodes and the mirror.
    tap_bar $tap_in [expr {$row_x + 7 * $cascode_step + 2.3}] [expr {($cascode_edge + 7.0 + $mirror_edge) / 2.0}]

    # Lines up to their highest strap, and stubs on the lower edge
    set tops [dict create \
        o1    [lindex [offset [dict get $cascode_straps o1] $cascode_edge] 1] \
        pmir2 [dict get $mirror pmir2] \
        pmir1 [dict get $mirror pmir1] \
        mir   [dict get $mirror mir]]
    set stubs [dict create]
    foreach {net x} $lines {
        rect m1 [expr {$x - 0.5}] $line_bottom [expr {$x + 0.5}] [dict get $tops $net]
        dict set stubs $net $x
    }
    rect m1 [expr {$drop - 0.5}] $line_bottom [expr {$drop + 0.5}] $drop_top
    dict set stubs pcas_gate $drop
    set stubs [edge_stubs $stubs 20.0 25.0]

    select clear
    return [dict create width $width height $height stubs $stubs pcas_head $head]
}

# Signal stubs with their vias on the lower edge, then the supply stubs onto
# the lower sides of the rings; returns the stubs with vdd and vss added
proc core_mirror::edge_stubs {stubs vdd_x vss_x} {
    variable line_bottom
    variable tap_in
    foreach {net x} $stubs {
        stub $net $x 1.0 [expr {$line_bottom + 1.0}]
        via1 [expr {$x - 0.4}] [expr {$line_bottom + 0.1}] [expr {$x + 0.4}] [expr {$line_bottom + 0.9}]
    }
    stub vdd $vdd_x 3.0 [expr {$tap_in + 0.41}]
    via1 [expr {$vdd_x - 1.4}] $tap_in [expr {$vdd_x + 1.4}] [expr {$tap_in + 0.41}]
    vss_stub $vss_x
    dict set stubs vdd $vdd_x
    dict set stubs vss $vss_x
    return $stubs
}

# -----------------------------------------------------------------------------
# ibias_p diode and its two copies
# -----------------------------------------------------------------------------
# Twelve 10/1 fingers on six drains, ABCCBA, A = xbias_p (ibias_p diode),
# B = xsgen_p (sink_gate), C = xngen_p (ncas_gate), in a cell of their own
proc core_mirror::bias {{cell core_bias}} {
    variable line_bottom
    variable tap_in

    fresh $cell
    snap internal
    set x 3.6
    set y 5.0
    set drops {ibias_p 2.3 sink_gate 20.4 ncas_gate 21.9}
    set straps [dict create \
        vdd       [list [expr {$y + 0.2}] [expr {$y + 3.0}]] \
        sink_gate [list [expr {$y + 3.6}] [expr {$y + 6.4}]] \
        ncas_gate [list [expr {$y + 7.0}] [expr {$y + 9.8}]]]
    set width [expr {[dict get $drops ncas_gate] + 0.5 + 0.8 + $tap_in + 0.41}]
    set height [expr {$y + 10.0 + 1.2 + $tap_in + 0.41}]
    frame $width $height

    set stripes [pfet bias 10 1 12 $x $y bottom]
    set drains {ibias_p sink_gate ncas_gate ncas_gate sink_gate ibias_p}
    set index 0
    foreach stripe $stripes {
        if {$index % 2 == 0} {
            stripe_via $stripe [dict get $straps vdd]
        } else {
            set net [lindex $drains [expr {$index / 2}]]
            if {$net eq "ibias_p"} {
                rect m1 [expr {$stripe - 0.115}] [expr {$y - 0.3}] [expr {$stripe + 0.115}] $y
            } else {
                stripe_via $stripe [dict get $straps $net]
            }
        }
        incr index
    }

    # vdd to the ring on both sides, the gate outputs to their drops
    strap $tap_in [expr {$width - $tap_in}] [dict get $straps vdd]
    ring_tie $tap_in [dict get $straps vdd]
    ring_tie [expr {$width - $tap_in - 0.41}] [dict get $straps vdd]
    foreach net {sink_gate ncas_gate} {
        set drop [dict get $drops $net]
        strap [expr {[lindex $stripes 0] - 0.3}] [expr {$drop + 0.5}] [dict get $straps $net]
        line_via $drop [dict get $straps $net]
        rect m1 [expr {$drop - 0.5}] $line_bottom [expr {$drop + 0.5}] [lindex [dict get $straps $net] 1]
    }

    # ibias_p strap under the gate contacts, out to its drop
    set drop [dict get $drops ibias_p]
    rect m1 [expr {$drop - 0.5}] [expr {$y - 1.2}] [expr {[lindex $stripes end] + 0.3}] [expr {$y - 0.205}]
    rect m1 [expr {$drop - 0.5}] $line_bottom [expr {$drop + 0.5}] [expr {$y - 0.205}]

    set drops [edge_stubs $drops 12.0 16.0]

    select clear
    return [dict create width $width height $height stubs $drops]
}

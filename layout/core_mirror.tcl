# =============================================================================
# core_mirror.tcl  Wide-swing PMOS mirror and PMOS bias of the core
# =============================================================================

namespace eval core_mirror {
    # Cell outline
    variable width         120.5
    variable height        46.5

    # Vertical lines on the left, m1, with their stubs below them
    variable line_o1       4.0
    variable line_pmir2    7.5
    variable line_pmir1    11.0
    variable line_mir      14.5
    variable line_bottom   3.0

    # Drops beside the lower band
    variable drop_pcas     45.0
    variable drop_ibias    71.0
    variable drop_sink     74.5
    variable drop_ncas     78.0

    # Power stubs
    variable stub_vdd      {28.0 95.0}

    # Device centres
    variable mirror_x      67.175
    variable mirror_top    37.5
    variable mirror_bottom 25.0
    variable cascode_x     18.615
    variable cascode_y     10.5
    variable cascode_step  3.03
    variable bias_x        60.065
    variable bias_y        12.0
    variable pgen_bot_x    43.72
    variable pgen_bot_y    11.0
    variable pgen_head_x   47.47
    variable pgen_head_y   9.0

    # Lower band diffusion edge
    variable lower_edge    7.0

    # Tap below the mirror
    variable tap_y         18.5

    # Straps over the lower band
    variable cascode_straps {
        o1        {7.15  8.45}
        mir       {8.95  10.25}
        pmir2     {10.75 12.05}
        pmir1     {12.55 13.85}
    }
    variable bias_straps {
        vdd       {7.2   10.0}
        sink_gate {10.6  13.4}
        ncas_gate {14.0  16.8}
    }
}

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
proc core_mirror::um {value} {
    return [format %.3fum $value]
}

proc core_mirror::rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# The metals are painted 0.05 um past the via on two sides, as the kit's own
# via1 helper does, to meet the wider one-direction enclosure of via1.
proc core_mirror::via {x0 y0 x1 y1} {
    rect m1 [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] $y1
    rect m2 $x0 [expr {$y0 - 0.05}] $x1 [expr {$y1 + 0.05}]
    rect via1 $x0 $y0 $x1 $y1
}

# via1 on one 0.23 um source or drain stripe, inside a strap
proc core_mirror::stripe_via {x strap} {
    lassign $strap y0 y1
    via [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
}

proc core_mirror::strap {x0 x1 strap} {
    lassign $strap y0 y1
    rect m2 $x0 $y0 $x1 $y1
}

# via1 from a 1 um line onto a strap that crosses it
proc core_mirror::line_via {x strap} {
    lassign $strap y0 y1
    via [expr {$x - 0.3}] [expr {$y0 + 0.1}] [expr {$x + 0.3}] [expr {$y1 - 0.1}]
}

# Places a pfet centred on (cx, cy) and returns the x of its contact stripes,
# left to right.  The kit generator spaces its fingers at L + 0.29 um and
# adds 0.18 um of n-well on each side.
proc core_mirror::pfet {name w l nf cx cy} {
    set p [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set p w     $w
    dict set p l     $l
    dict set p nf    $nf
    dict set p guard 0
    set pitch [expr {$l + 0.29}]
    set x0 [expr {$cx - ($nf * $pitch + 0.29 + 0.36) / 2.0}]
    set y0 [expr {$cy - ($w + 1.0) / 2.0}]
    box values [um $x0] [um $y0] [um $x0] [um $y0]
    magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name {*}$p
    set contacts {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend contacts [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    return $contacts
}

proc core_mirror::stub {net x width top} {
    set x0 [expr {$x - $width / 2.0}]
    set x1 [expr {$x + $width / 2.0}]
    rect m2 $x0 0 $x1 $top
    box values [um $x0] 0um [um $x1] 1um
    label $net FreeSans 0 0 0 0 c met2
    port make
}

# -----------------------------------------------------------------------------
# Well and tap ring
# -----------------------------------------------------------------------------
# The ring metal runs out to the cell edge so that the outline is the ring's
# while the n-well stays 1.5 um inside it.
proc core_mirror::ring {} {
    variable width
    variable height
    set w $width
    set h $height

    rect nwell 1.5 1.5 [expr {$w - 1.5}] [expr {$h - 1.5}]

    foreach layer {nsd li} {
        rect $layer 1.8 1.8 [expr {$w - 1.8}] 2.4
        rect $layer 1.8 [expr {$h - 2.4}] [expr {$w - 1.8}] [expr {$h - 1.8}]
        rect $layer 1.8 1.8 2.4 [expr {$h - 1.8}]
        rect $layer [expr {$w - 2.4}] 1.8 [expr {$w - 1.8}] [expr {$h - 1.8}]
    }

    rect m1 0 0 $w 2.4
    rect m1 0 [expr {$h - 2.4}] $w $h
    rect m1 0 0 2.4 $h
    rect m1 [expr {$w - 2.4}] 0 $w $h

    foreach layer {nsc viali} {
        rect $layer 3.0 2.015 [expr {$w - 3.0}] 2.185
        rect $layer 3.0 [expr {$h - 2.185}] [expr {$w - 3.0}] [expr {$h - 2.015}]
        rect $layer 2.015 3.0 2.185 [expr {$h - 3.0}]
        rect $layer [expr {$w - 2.185}] 3.0 [expr {$w - 2.015}] [expr {$h - 3.0}]
    }
}

# The lower mirror row would lie more than 15 um from n-tap (LU.3), so one
# more tap runs below it and joins the ring on the right.
proc core_mirror::tap_strip {} {
    variable width
    variable cascode_x
    variable tap_y
    set y  $tap_y
    set x0 [expr {$cascode_x - 1.115}]
    set x1 [expr {$width - 1.8}]
    foreach layer {nsd li} {
        rect $layer $x0 [expr {$y - 0.3}] $x1 [expr {$y + 0.3}]
    }
    rect m1 $x0 [expr {$y - 0.4}] $width [expr {$y + 0.4}]
    foreach layer {nsc viali} {
        rect $layer [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.9}] [expr {$y + 0.085}]
    }
}

# vdd strap onto the ring
proc core_mirror::vdd_strap {x0 strap sides} {
    variable width
    strap $x0 [expr {$width - 0.9}] $strap
    lassign $strap y0 y1
    if {"left" in $sides} {
        via 1.1 [expr {$y0 + 0.1}] 2.1 [expr {$y1 - 0.1}]
    }
    if {"right" in $sides} {
        via [expr {$width - 2.1}] [expr {$y0 + 0.1}] [expr {$width - 1.1}] [expr {$y1 - 0.1}]
    }
}

# -----------------------------------------------------------------------------
# Mirror rows
# -----------------------------------------------------------------------------
# Each 20/3 device is two 10 um fingers on one drain.  The drains alternate
# between the halves, and the lower row starts on the other half.
proc core_mirror::mirror_row {name cy first second} {
    variable mirror_x
    variable line_pmir1
    variable line_pmir2

    set contacts [pfet $name 10 3 30 $mirror_x $cy]

    set straps [dict create \
        pmir1 [list [expr {$cy + 2.0}] [expr {$cy + 4.8}]] \
        vdd   [list [expr {$cy - 1.4}] [expr {$cy + 1.4}]] \
        pmir2 [list [expr {$cy - 4.8}] [expr {$cy - 2.0}]]]
    set right [expr {[lindex $contacts end] + 0.5}]

    strap [expr {$line_pmir1 - 0.5}] $right [dict get $straps pmir1]
    strap [expr {$line_pmir2 - 0.5}] $right [dict get $straps pmir2]
    vdd_strap 0.9 [dict get $straps vdd] {left right}
    line_via $line_pmir1 [dict get $straps pmir1]
    line_via $line_pmir2 [dict get $straps pmir2]

    set index 0
    foreach x $contacts {
        if {$index % 2 == 0} {
            set net vdd
        } elseif {(($index - 1) / 2) % 2 == 0} {
            set net $first
        } else {
            set net $second
        }
        stripe_via $x [dict get $straps $net]
        incr index
    }
    return $contacts
}

proc core_mirror::mirror {} {
    variable mirror_top
    variable mirror_bottom
    variable line_mir

    set contacts [mirror_row mirror_top $mirror_top pmir1 pmir2]
    mirror_row mirror_bottom $mirror_bottom pmir2 pmir1

    # mir strap between the rows
    # It is doubled in m2 because it carries about 10 pF of mirror gates.
    set y0 [expr {$mirror_bottom + 5.205}]
    set y1 [expr {$mirror_top - 5.205}]
    set x0 [expr {$line_mir - 1.0}]
    set x1 [expr {[lindex $contacts end] + 0.3}]
    rect m1 $x0 $y0 $x1 $y1
    rect m2 $x0 $y0 $x1 $y1
    via [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}

# -----------------------------------------------------------------------------
# PMOS cascodes
# -----------------------------------------------------------------------------
# ABBAABBA, A = xpcas1 (mir on pmir1), B = xpcas2 (o1 on pmir2), each device
# two 7 um fingers on one drain
proc core_mirror::cascodes {} {
    variable cascode_x
    variable cascode_y
    variable cascode_step
    variable lower_edge
    variable line_o1
    variable line_mir
    variable line_pmir1
    variable line_pmir2
    variable pgen_head_x
    variable cascode_straps

    set straps $cascode_straps
    set right [expr {$cascode_x + 7 * $cascode_step + 1.2}]
    strap [expr {$line_o1 - 0.5}]    $right [dict get $straps o1]
    strap [expr {$line_mir - 1.0}]   $right [dict get $straps mir]
    strap [expr {$line_pmir2 - 0.5}] $right [dict get $straps pmir2]
    strap [expr {$line_pmir1 - 0.5}] $right [dict get $straps pmir1]
    line_via $line_o1    [dict get $straps o1]
    line_via $line_mir   [dict get $straps mir]
    line_via $line_pmir2 [dict get $straps pmir2]
    line_via $line_pmir1 [dict get $straps pmir1]

    set index 0
    foreach side {1 2 2 1 1 2 2 1} {
        set cx [expr {$cascode_x + $index * $cascode_step}]
        lassign [pfet cascode_$index 7 0.5 2 $cx $cascode_y] left middle far
        if {$side == 1} {
            set drain mir
            set source pmir1
        } else {
            set drain o1
            set source pmir2
        }
        stripe_via $left   [dict get $straps $source]
        stripe_via $far    [dict get $straps $source]
        stripe_via $middle [dict get $straps $drain]
        incr index
    }

    # pcas_gate strap
    set x0 [expr {$cascode_x - 1.115}]
    set x1 [expr {$pgen_head_x + 1.43}]
    rect m1 $x0 [expr {$lower_edge - 1.2}] $x1 [expr {$lower_edge - 0.205}]
}

# -----------------------------------------------------------------------------
# pcas_gate generator
# -----------------------------------------------------------------------------
proc core_mirror::cascode_bias {vdd_strap} {
    variable pgen_bot_x
    variable pgen_bot_y
    variable pgen_head_x
    variable pgen_head_y
    variable lower_edge
    variable drop_pcas
    variable line_bottom

    lassign [pfet pgen_bot 8 0.5 1 $pgen_bot_x $pgen_bot_y] bot_drain bot_source
    lassign [pfet pgen_head 4 2 1 $pgen_head_x $pgen_head_y] head_drain head_source

    # Diode
    rect m1 [expr {$bot_drain - 0.115}] [expr {$lower_edge - 0.3}] \
        [expr {$bot_drain + 0.115}] $lower_edge

    # pcas_head
    rect m1 [expr {$bot_source - 0.115}] 8.4 [expr {$head_drain + 0.115}] 9.0

    stripe_via $head_source $vdd_strap

    # pcas_gate drop
    rect m1 [expr {$drop_pcas - 0.5}] $line_bottom [expr {$drop_pcas + 0.5}] \
        [expr {$lower_edge - 1.0}]
}

# -----------------------------------------------------------------------------
# ibias_p diode and its two copies
# -----------------------------------------------------------------------------
# Twelve 10/1 fingers on six drains, ABCCBA, A = xbias_p (ibias_p diode),
# B = xsgen_p (sink_gate), C = xngen_p (ncas_gate).
proc core_mirror::bias {} {
    variable bias_x
    variable bias_y
    variable lower_edge
    variable drop_ibias
    variable drop_sink
    variable drop_ncas
    variable line_bottom
    variable pgen_head_x
    variable bias_straps

    set straps $bias_straps
    set contacts [pfet bias 10 1 12 $bias_x $bias_y]
    set left [expr {[lindex $contacts 0] - 0.3}]

    vdd_strap [expr {$pgen_head_x - 1.67}] [dict get $straps vdd] right
    strap $left [expr {$drop_sink + 0.5}] [dict get $straps sink_gate]
    strap $left [expr {$drop_ncas + 0.5}] [dict get $straps ncas_gate]

    set drains {ibias_p sink_gate ncas_gate ncas_gate sink_gate ibias_p}
    set index 0
    foreach x $contacts {
        if {$index % 2 == 0} {
            stripe_via $x [dict get $straps vdd]
        } else {
            set net [lindex $drains [expr {$index / 2}]]
            if {$net eq "ibias_p"} {
                rect m1 [expr {$x - 0.115}] [expr {$lower_edge - 0.3}] \
                    [expr {$x + 0.115}] $lower_edge
            } else {
                stripe_via $x [dict get $straps $net]
            }
        }
        incr index
    }

    # ibias_p strap
    rect m1 $left [expr {$lower_edge - 1.2}] [expr {$drop_ibias + 0.5}] \
        [expr {$lower_edge - 0.205}]

    # Drops
    rect m1 [expr {$drop_ibias - 0.5}] $line_bottom [expr {$drop_ibias + 0.5}] \
        [expr {$lower_edge - 1.0}]
    rect m1 [expr {$drop_sink - 0.5}] $line_bottom [expr {$drop_sink + 0.5}] \
        [lindex [dict get $straps sink_gate] 1]
    rect m1 [expr {$drop_ncas - 0.5}] $line_bottom [expr {$drop_ncas + 0.5}] \
        [lindex [dict get $straps ncas_gate] 1]
    line_via $drop_sink [dict get $straps sink_gate]
    line_via $drop_ncas [dict get $straps ncas_gate]

    return [dict get $straps vdd]
}

# -----------------------------------------------------------------------------
# Lines and stubs
# -----------------------------------------------------------------------------
proc core_mirror::lines {} {
    variable line_o1
    variable line_pmir2
    variable line_pmir1
    variable line_mir
    variable line_bottom
    variable mirror_top
    variable cascode_straps

    rect m1 [expr {$line_o1 - 0.5}]    $line_bottom [expr {$line_o1 + 0.5}] \
        [lindex [dict get $cascode_straps o1] 1]
    rect m1 [expr {$line_pmir2 - 0.5}] $line_bottom [expr {$line_pmir2 + 0.5}] \
        [expr {$mirror_top - 2.0}]
    rect m1 [expr {$line_pmir1 - 0.5}] $line_bottom [expr {$line_pmir1 + 0.5}] \
        [expr {$mirror_top + 4.8}]
    rect m1 [expr {$line_mir - 1.0}]   $line_bottom [expr {$line_mir + 1.0}] \
        [expr {$mirror_top - 5.205}]
}

proc core_mirror::stubs {} {
    variable line_o1
    variable line_pmir2
    variable line_pmir1
    variable line_mir
    variable line_bottom
    variable drop_pcas
    variable drop_ibias
    variable drop_sink
    variable drop_ncas
    variable stub_vdd

    set top [expr {$line_bottom + 1.0}]
    foreach {net x} [list \
        o1        $line_o1 \
        pmir2     $line_pmir2 \
        pmir1     $line_pmir1 \
        mir       $line_mir \
        pcas_gate $drop_pcas \
        ibias_p   $drop_ibias \
        sink_gate $drop_sink \
        ncas_gate $drop_ncas] {
        stub $net $x 1.0 $top
        via [expr {$x - 0.3}] [expr {$line_bottom + 0.2}] \
            [expr {$x + 0.3}] [expr {$top - 0.2}]
    }

    foreach x $stub_vdd {
        stub vdd $x 3.0 2.4
        via [expr {$x - 1.2}] 0.5 [expr {$x + 1.2}] 1.9
    }
}

# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------
proc core_mirror::draw {{cell core_mirror}} {
    set saved_units [units]
    set saved_snap  [snap]
    units internal
    snap internal
    load $cell

    ring
    tap_strip
    mirror
    cascodes
    cascode_bias [bias]
    lines
    stubs

    select clear
    units {*}$saved_units
    snap $saved_snap
}

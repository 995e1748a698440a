# =============================================================================
# navarch_buffer.tcl  Macro: the four drawn blocks and their routes
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

namespace eval macro {
    namespace import ::draw::*

    # Supply trunks at the left edge, metal2
    variable vdd_trunk {2.0 5.0}
    variable vss_trunk {7.0 10.0}

    # Left column of reference and output stage, right-aligned. The output
    # stage is flipped left to right, the reference turned a quarter turn
    # clockwise, so that its channel edge faces the core's ibias pins.
    variable column_left 14.0

    # Channel between the column and the core, and its mirror on the right.
    # Offsets are from the core's edge, outwards.
    variable channel      14.0
    variable fold_track   2.5
    variable pbias_track  4.5
    variable ibias_track  6.5
    variable sink_track   {8.0 11.0}
    variable right_trunk  {9.0 12.0}

    # DAC below the core, on the core's axis
    variable dac_bottom 6.0
    variable dac_gap    9.0

    # Gap above the reference for ibias, vss and vdd
    variable ref_drop   5.0
    variable vss_band   {63.0 66.0}
    variable vdd_band   {67.5 70.5}

    # Ground bus along the bottom, metal2
    variable bus        {1.0 4.0}

    variable track      0.8
    variable strap      3.0

    # Ports in the subcircuit's order
    variable ports {vdd vss inp out en t5 t4 t3 t2 t1 t0}

    variable blocks  {ref core outstage trimdac}
    variable bbox
    variable origin
    variable orientation
    variable found_labels {}
    variable top_cell ""
}

# -----------------------------------------------------------------------------
# Block geometry
# -----------------------------------------------------------------------------
# Magic reports boxes in internal units of 0.005 um.
proc macro::to_um {box} {
    return [lmap value $box {expr {$value * 0.005}}]
}

# Every box of a block's label, in the block's own um
proc macro::labels {cell net} {
    variable found_labels
    variable top_cell
    if {[dict exists $found_labels $cell $net]} {
        return [dict get $found_labels $cell $net]
    }
    load $cell
    set found {}
    for {set n 0} {$n < 8} {incr n} {
        box values 0 0 1 1
        set unmoved [box values]
        if {[catch {findlabel $net $n}]} break
        if {[box values] eq $unmoved} break
        set box [to_um [box values]]
        if {$box in $found} break
        lappend found $box
    }
    if {[llength $found] == 0} {
        error "block $cell has no label $net"
    }
    if {$top_cell ne ""} {
        load $top_cell
    }
    dict set found_labels $cell $net $found
    return $found
}

# A block's box placed in the macro. Magic's 90 turns a cell clockwise, so
# its point (x, y) lands at (y, -x) from the origin.
proc macro::place_box {cell box} {
    variable origin
    variable orientation
    lassign $box x0 y0 x1 y1
    lassign [dict get $origin $cell] ox oy
    switch [dict get $orientation $cell] {
        h  {return [list [expr {$ox - $x1}] [expr {$oy + $y0}] [expr {$ox - $x0}] [expr {$oy + $y1}]]}
        90 {return [list [expr {$ox + $y0}] [expr {$oy - $x1}] [expr {$ox + $y1}] [expr {$oy - $x0}]]}
    }
    return [list [expr {$ox + $x0}] [expr {$oy + $y0}] [expr {$ox + $x1}] [expr {$oy + $y1}]]
}

# A pin's box in the macro; side picks one of several labels
proc macro::pin_at {cell net {side ""}} {
    set boxes [lmap box [labels $cell $net] {place_box $cell $box}]
    set boxes [lsort -real -index 0 $boxes]
    switch $side {
        left    {return [lindex $boxes 0]}
        right   {return [lindex $boxes end]}
        default {
            if {[llength $boxes] != 1} {
                error "block $cell has [llength $boxes] labels $net: $boxes"
            }
            return [lindex $boxes 0]
        }
    }
}

proc macro::extent {cell} {
    variable bbox
    return [place_box $cell [dict get $bbox $cell]]
}

proc macro::mid {a b} {
    return [expr {($a + $b) / 2.0}]
}

# -----------------------------------------------------------------------------
# Floorplan
# -----------------------------------------------------------------------------
# The DAC sits below the core on its axis, so that fold_p and fold_m run
# as a mirrored pair. The reference and the output stage share the left
# column, the reference low and far from the pair at the core's top, its
# bank at the bottom, and the output stage level with o1, its MIM about
# 110 um from the pair's well.
proc macro::floorplan {} {
    variable blocks
    variable bbox
    variable origin
    variable orientation
    variable column_left
    variable channel
    variable dac_bottom
    variable dac_gap
    variable ref_drop

    foreach cell $blocks {
        load $cell
        select top cell
        dict set bbox $cell [to_um [box values]]
        select clear
        dict set orientation $cell [dict get {ref 90 core "" outstage h trimdac ""} $cell]
        dict set origin $cell {0.0 0.0}
    }
    lassign [dict get $bbox core] - - core_width core_height
    lassign [dict get $bbox trimdac] - - dac_width dac_height
    lassign [dict get $bbox ref] ref_x0 ref_y0 - ref_y1
    lassign [dict get $bbox outstage] stage_x0 - stage_x1

    # Column, right-aligned
    set column_width [expr {max($ref_y1 - $ref_y0, $stage_x1 - $stage_x0)}]
    set column_right [expr {$column_left + $column_width}]
    set stage_x [expr {$column_right + $stage_x0}]
    set core_x [expr {$column_right + $channel}]
    set dac_x [expr {$core_x + ($core_width - $dac_width) / 2.0}]
    set core_y [expr {$dac_bottom + $dac_height + $dac_gap}]
    dict set origin core    [list $core_x $core_y]
    dict set origin trimdac [list $dac_x $dac_bottom]

    # Output stage's o1 level with the core's
    dict set origin outstage [list $stage_x 0.0]
    set core_o1 [pin_at core o1]
    set stage_o1 [pin_at outstage o1]
    set stage_y [expr {[mid [lindex $core_o1 1] [lindex $core_o1 3]] - [mid [lindex $stage_o1 1] [lindex $stage_o1 3]]}]
    dict set origin outstage [list $stage_x $stage_y]

    # Reference top below the core's ibias pins
    set ibias_y [lindex [pin_at core ibias_n] 1]
    dict set origin ref [list [expr {$column_right - $ref_y1}] [expr {$ibias_y - $ref_drop + $ref_x0}]]

    variable top_cell navarch_buffer
    load navarch_buffer
    foreach cell $blocks name {xref xcore xout xdac} {
        lassign [dict get $origin $cell] x y
        box values 0 0 1 1
        getcell $cell {*}[dict get $orientation $cell] child 0 0 parent [um $x] [um $y]
        identify $name

        # The placed box must be the one that the routes are drawn from
        set placed [to_um [box values]]
        foreach value $placed expected [extent $cell] {
            if {abs($value - $expected) > 0.01} {
                error "block $cell placed at $placed, routes expect [extent $cell]"
            }
        }
    }
}

# -----------------------------------------------------------------------------
# Route helpers
# -----------------------------------------------------------------------------
# Horizontal m3 track of the given centre
proc macro::h3 {xa xb y {w ""}} {
    variable track
    if {$w eq ""} {set w $track}
    rect m3 [expr {min($xa, $xb)}] [expr {$y - $w / 2.0}] [expr {max($xa, $xb)}] [expr {$y + $w / 2.0}]
}

# Vertical m2 track of the given centre
proc macro::v2 {x ya yb {w ""}} {
    variable track
    if {$w eq ""} {set w $track}
    rect m2 [expr {$x - $w / 2.0}] [expr {min($ya, $yb)}] [expr {$x + $w / 2.0}] [expr {max($ya, $yb)}]
}

# Square via2 on a corner of two tracks
proc macro::corner {x y {w ""}} {
    variable track
    if {$w eq ""} {set w $track}
    via2 [expr {$x - $w / 2.0}] [expr {$y - $w / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $w / 2.0}]
}

# m2 stub from a block's side pin to a via2 just outside it, which the
# channel's m3 meets
proc macro::side_via {pin side} {
    variable track
    lassign $pin x0 y0 x1 y1
    set y [mid $y0 $y1]
    if {$side eq "left"} {
        set x [expr {$x0 - 1.4}]
        rect m2 [expr {$x - $track / 2.0}] $y0 $x1 $y1
    } else {
        set x [expr {$x1 + 1.4}]
        rect m2 $x0 $y0 [expr {$x + $track / 2.0}] $y1
    }
    corner $x $y
    return [list $x $y]
}

# -----------------------------------------------------------------------------
# Signal routes
# -----------------------------------------------------------------------------
proc macro::signals {} {
    variable fold_track
    variable pbias_track
    variable ibias_track
    variable track

    lassign [extent core] core_x0 core_y0 core_x1 core_y1
    set left(fold)  [expr {$core_x0 - $fold_track}]
    set left(pbias) [expr {$core_x0 - $pbias_track}]
    set left(ibias) [expr {$core_x0 - $ibias_track}]
    set right(fold)  [expr {$core_x1 + $fold_track}]
    set right(pbias) [expr {$core_x1 + $pbias_track}]
    set right(ibias) [expr {$core_x1 + $ibias_track}]

    # fold_p and fold_m, mirrored about the core's axis
    foreach net {fold_p fold_m} side {left right} {
        set x [expr {$side eq "left" ? $left(fold) : $right(fold)}]
        set core_pin [pin_at core $net]
        set y_core [mid [lindex $core_pin 1] [lindex $core_pin 3]]
        set edge [expr {$side eq "left" ? [lindex $core_pin 2] : [lindex $core_pin 0]}]
        h3 $x $edge $y_core [expr {[lindex $core_pin 3] - [lindex $core_pin 1]}]
        corner $x $y_core
        lassign [side_via [pin_at trimdac $net] $side] x_dac y_dac
        v2 $x $y_core $y_dac
        corner $x $y_dac
        h3 $x $x_dac $y_dac
    }

    # pbias: the output stage on the left, the DAC on the right
    set core_pin [pin_at core pbias left]
    set y_core [mid [lindex $core_pin 1] [lindex $core_pin 3]]
    h3 $left(pbias) [lindex $core_pin 2] $y_core 1.0
    corner $left(pbias) $y_core
    set stage_pin [pin_at outstage pbias]
    set y_stage [mid [lindex $stage_pin 1] [lindex $stage_pin 3]]
    v2 $left(pbias) $y_core [lindex $stage_pin 3]
    rect m2 [lindex $stage_pin 0] [lindex $stage_pin 1] [expr {$left(pbias) + $track / 2.0}] [lindex $stage_pin 3]

    set core_pin [pin_at core pbias right]
    set y_core [mid [lindex $core_pin 1] [lindex $core_pin 3]]
    h3 [lindex $core_pin 0] $right(pbias) $y_core 1.0
    corner $right(pbias) $y_core
    lassign [side_via [pin_at trimdac pbias] right] x_dac y_dac
    v2 $right(pbias) $y_core $y_dac
    corner $right(pbias) $y_dac
    h3 $x_dac $right(pbias) $y_dac

    # o1 level across the channel, into the output stage on m2
    set core_pin [pin_at core o1]
    set stage_pin [pin_at outstage o1]
    set x_via [expr {[lindex $stage_pin 2] + 1.4}]
    set y_core [mid [lindex $core_pin 1] [lindex $core_pin 3]]
    h3 $x_via [lindex $core_pin 2] $y_core 1.0
    via2 [expr {$x_via - 0.4}] [lindex $stage_pin 1] [expr {$x_via + 0.4}] [lindex $stage_pin 3]
    rect m2 [lindex $stage_pin 0] [lindex $stage_pin 1] [expr {$x_via + 0.4}] [lindex $stage_pin 3]

    # ibias_n up from the reference's edge, then across on m3
    set ref_pin [pin_at ref ibias_n]
    set core_pin [pin_at core ibias_n]
    set x [mid [lindex $ref_pin 0] [lindex $ref_pin 2]]
    set y_core [mid [lindex $core_pin 1] [lindex $core_pin 3]]
    via2 {*}$ref_pin
    v2 $x [lindex $ref_pin 1] $y_core
    corner $x $y_core
    h3 [lindex $ref_pin 0] [lindex $core_pin 2] $y_core 1.0

    # ibias_p across on m3 below ibias_n, down the left channel, under the
    # DAC's top and up the right channel to the core's far side
    set ref_pin [pin_at ref ibias_p]
    set core_pin [pin_at core ibias_p]
    set y_top [mid [lindex $ref_pin 1] [lindex $ref_pin 3]]
    set y_low [expr {$core_y0 - 1.3}]
    set y_core [mid [lindex $core_pin 1] [lindex $core_pin 3]]
    h3 [lindex $ref_pin 0] $left(ibias) $y_top
    corner $left(ibias) $y_top
    v2 $left(ibias) $y_top $y_low
    corner $left(ibias) $y_low
    h3 $left(ibias) $right(ibias) $y_low
    corner $right(ibias) $y_low
    v2 $right(ibias) $y_low $y_core
    corner $right(ibias) $y_core
    h3 [lindex $core_pin 0] $right(ibias) $y_core 1.0

    # inm to fb over the top, inp straight up to the edge
    set core_pin [pin_at core inm]
    set stage_pin [pin_at outstage fb]
    set x [mid [lindex $core_pin 0] [lindex $core_pin 2]]
    set y [expr {$core_y1 + 1.9}]
    rect m1 [lindex $core_pin 0] [lindex $core_pin 1] [lindex $core_pin 2] [expr {$core_y1 + 0.9}]
    via1 [lindex $core_pin 0] [expr {$core_y1 + 0.1}] [lindex $core_pin 2] [expr {$core_y1 + 0.9}]
    v2 $x [expr {$core_y1 + 0.1}] $y
    corner $x $y
    set x_fb [mid [lindex $stage_pin 0] [lindex $stage_pin 2]]
    h3 $x_fb $x $y
    rect m3 [lindex $stage_pin 0] [lindex $stage_pin 1] [lindex $stage_pin 2] [expr {$y + $track / 2.0}]
}

# -----------------------------------------------------------------------------
# Supplies
# -----------------------------------------------------------------------------
proc macro::supplies {top} {
    variable vdd_trunk
    variable vss_trunk
    variable sink_track
    variable right_trunk
    variable vss_band
    variable vdd_band
    variable bus
    variable strap

    lassign [extent core] core_x0 core_y0 core_x1 core_y1
    lassign $vdd_band vdd_y0 vdd_y1
    lassign $vss_band vss_y0 vss_y1
    set vdd_y0 [expr {$core_y0 + $vdd_y0}]
    set vdd_y1 [expr {$core_y0 + $vdd_y1}]
    set vss_y0 [expr {$core_y0 + $vss_y0}]
    set vss_y1 [expr {$core_y0 + $vss_y1}]
    lassign $bus bus_y0 bus_y1
    set trunk_x0 [expr {$core_x1 + [lindex $right_trunk 0]}]
    set trunk_x1 [expr {$core_x1 + [lindex $right_trunk 1]}]

    # Trunks: vdd left from its band to the top edge, vss left from the
    # bottom edge to its band, vdd right from the bottom bus to the top
    rect m2 [lindex $vdd_trunk 0] $vdd_y0 [lindex $vdd_trunk 1] $top
    rect m2 [lindex $vss_trunk 0] 0.0 [lindex $vss_trunk 1] $vss_y1
    rect m2 $trunk_x0 $bus_y0 $trunk_x1 [expr {$core_y1 + 6.5}]

    # Top bus over the core
    set top_y0 [expr {$core_y1 + 3.5}]
    set top_y1 [expr {$core_y1 + 6.5}]
    rect m3 [lindex $vdd_trunk 0] $top_y0 $trunk_x1 $top_y1
    via2 [lindex $vdd_trunk 0] $top_y0 [lindex $vdd_trunk 1] $top_y1
    via2 $trunk_x0 $top_y0 $trunk_x1 $top_y1

    # Left column's bands
    set stage_vdd [pin_at outstage vdd]
    set stage_vss [pin_at outstage vss]
    set ref_vdd [pin_at ref vdd]
    set ref_vss [pin_at ref vss]
    rect m3 [lindex $vdd_trunk 0] $vdd_y0 [lindex $stage_vdd 2] $vdd_y1
    via2 [lindex $vdd_trunk 0] $vdd_y0 [lindex $vdd_trunk 1] $vdd_y1
    rect m3 [lindex $stage_vdd 0] $vdd_y0 [lindex $stage_vdd 2] [lindex $stage_vdd 3]
    set riser [expr {[lindex $ref_vdd 2] + 1.4}]
    rect m2 [lindex $ref_vdd 0] [lindex $ref_vdd 1] [expr {$riser + 1.0}] [lindex $ref_vdd 3]
    rect m2 [expr {$riser - 1.0}] [lindex $ref_vdd 1] [expr {$riser + 1.0}] $vdd_y1
    via2 [expr {$riser - 1.0}] $vdd_y0 [expr {$riser + 1.0}] $vdd_y1
    rect m3 [lindex $stage_vdd 2] $vdd_y0 [expr {$riser + 1.0}] $vdd_y1

    rect m3 [lindex $vss_trunk 0] $vss_y0 [lindex $stage_vss 2] $vss_y1
    via2 [lindex $vss_trunk 0] $vss_y0 [lindex $vss_trunk 1] $vss_y1
    rect m2 [lindex $stage_vss 0] $vss_y0 [lindex $stage_vss 2] [lindex $stage_vss 3]
    via2 [lindex $stage_vss 0] $vss_y0 [lindex $stage_vss 2] $vss_y1

    # Reference's vss across to the trunk, ground bus under the reference
    # and the DAC's left side
    rect m2 [lindex $vss_trunk 0] [lindex $ref_vss 1] [lindex $ref_vss 2] [lindex $ref_vss 3]
    set dac_vss [pin_at trimdac vss]
    rect m2 [lindex $vss_trunk 0] $bus_y0 [lindex $dac_vss 2] $bus_y1
    rect m1 [lindex $dac_vss 0] $bus_y0 [lindex $dac_vss 2] [lindex $dac_vss 3]
    via1 [lindex $dac_vss 0] $bus_y0 [lindex $dac_vss 2] $bus_y1

    # Core's ground down the left channel to the bus
    set core_vss [pin_at core vss]
    set sink_x0 [expr {$core_x0 - [lindex $sink_track 1]}]
    set sink_x1 [expr {$core_x0 - [lindex $sink_track 0]}]
    set sink_y0 [expr {$core_y0 - 6.0}]
    set sink_y1 [expr {$core_y0 - 3.0}]
    rect m2 [lindex $core_vss 0] $sink_y0 [lindex $core_vss 2] [lindex $core_vss 3]
    via2 [lindex $core_vss 0] $sink_y0 [lindex $core_vss 2] $sink_y1
    rect m3 $sink_x0 $sink_y0 [lindex $core_vss 2] $sink_y1
    via2 $sink_x0 $sink_y0 $sink_x1 $sink_y1
    rect m2 $sink_x0 $bus_y0 $sink_x1 $sink_y1

    # Core's vdd across the right channel, DAC's vdd on a bus of its own
    set core_vdd [pin_at core vdd]
    rect m3 [lindex $core_vdd 0] [lindex $core_vdd 1] $trunk_x1 [lindex $core_vdd 3]
    via2 $trunk_x0 [lindex $core_vdd 1] $trunk_x1 [lindex $core_vdd 3]
    set dac_vdd [pin_at trimdac vdd]
    rect m2 [lindex $dac_vdd 0] $bus_y0 $trunk_x1 $bus_y1
    rect m1 [lindex $dac_vdd 0] $bus_y0 [lindex $dac_vdd 2] [lindex $dac_vdd 3]
    via1 [lindex $dac_vdd 0] $bus_y0 [lindex $dac_vdd 2] $bus_y1
}

# -----------------------------------------------------------------------------
# Ports on the macro's edge
# -----------------------------------------------------------------------------
proc macro::edge_ports {top} {
    variable ports
    variable vdd_trunk
    variable vss_trunk

    set index 1
    foreach net $ports {
        switch $net {
            vdd {
                pin vdd m2 [lindex $vdd_trunk 0] [expr {$top - 1.0}] [lindex $vdd_trunk 1] $top $index
                port use power
                port class bidirectional
            }
            vss {
                pin vss m2 [lindex $vss_trunk 0] 0.0 [lindex $vss_trunk 1] 1.0 $index
                port use ground
                port class bidirectional
            }
            inp {
                set core_pin [pin_at core inp]
                lassign [extent core] - - - core_y1
                rect m1 [lindex $core_pin 0] [lindex $core_pin 1] [lindex $core_pin 2] [expr {$core_y1 + 0.9}]
                via1 [lindex $core_pin 0] [expr {$core_y1 + 0.1}] [lindex $core_pin 2] [expr {$core_y1 + 0.9}]
                rect m2 [lindex $core_pin 0] [expr {$core_y1 + 0.1}] [lindex $core_pin 2] $top
                pin inp m2 [lindex $core_pin 0] [expr {$top - 1.0}] [lindex $core_pin 2] $top $index
                port class input
            }
            out {
                set stage_pin [pin_at outstage out]
                rect m3 0.0 [lindex $stage_pin 1] [lindex $stage_pin 2] [lindex $stage_pin 3]
                pin out m3 0.0 [lindex $stage_pin 1] 1.0 [lindex $stage_pin 3] $index
                port class output
            }
            default {
                set dac_pin [pin_at trimdac $net]
                rect m3 [lindex $dac_pin 0] 0.0 [lindex $dac_pin 2] [lindex $dac_pin 3]
                pin $net m3 [lindex $dac_pin 0] 0.0 [lindex $dac_pin 2] 1.0 $index
                port class input
            }
        }
        incr index
    }
}

proc macro::draw {} {
    variable blocks

    foreach cell $blocks {
        gds read ../$cell.gds
    }
    fresh navarch_buffer
    floorplan

    set top [expr {[lindex [extent core] 3] + 8.0}]

    load navarch_buffer
    signals
    supplies $top
    edge_ports $top
    select clear
}

macro::draw
load navarch_buffer
select top cell
expand
save navarch_buffer
gds write navarch_buffer.gds
lef write navarch_buffer.lef -hide
quit -noprompt

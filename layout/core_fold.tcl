# =============================================================================
# core_fold.tcl  NMOS folding sinks, cascodes and bias of the core
# =============================================================================

namespace eval core_fold {
    namespace import ::draw::*

    # Outline, in um from the ring's lower-left corner
    variable ring         0.80
    variable width        128.38
    variable height       57.10
    variable spacing      0.28

    # Rows, as the lower edge of the device cells
    variable lower_sinks  1.15
    variable middle_tap   22.09
    variable upper_sinks  23.26
    variable upper_tap    44.18
    variable top_row      45.33

    # Flank risers
    variable sink_gate_x  2.20
    variable fold_x       5.30
    variable first_sink   7.00

    # Tracks over and above the cascodes
    variable fold_p_track {46.70 47.70}
    variable fold_m_track {49.70 50.70}
    variable o1_track     {53.40 54.20}
    variable mir_track    {54.80 55.60}
}

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
proc core_fold::via {x y} {
    foreach layer {metal1 metal2} {
        rect $layer [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    }
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Metal1 over a source/drain stripe, to carry it beyond its diffusion
proc core_fold::extend {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc core_fold::tap {x1 y1 x2 y2} {
    foreach layer {psd li metal1} {
        rect $layer $x1 $y1 $x2 $y2
    }
    if {$x2 - $x1 > $y2 - $y1} {
        set centre [expr {($y1 + $y2) / 2.0}]
        set cut [list [expr {$x1 + 0.2}] [expr {$centre - 0.085}] [expr {$x2 - 0.2}] [expr {$centre + 0.085}]]
    } else {
        set centre [expr {($x1 + $x2) / 2.0}]
        set cut [list [expr {$centre - 0.085}] [expr {$y1 + 0.2}] [expr {$centre + 0.085}] [expr {$y2 - 0.2}]]
    }
    rect psc {*}$cut
    rect mcon {*}$cut
}

proc core_fold::stub {net x y0 {half 0.5}} {
    variable height
    rect metal2 [expr {$x - $half}] $y0 [expr {$x + $half}] $height
    box [um [expr {$x - $half}]] [um [expr {$height - 0.5}]] [um [expr {$x + $half}]] [um $height]
    label $net c metal2
    port make
}

# Places one kit nfet with the lower-left corner of its cell at (x, y). The
# result gives the x of each source/drain stripe, the diffusion's bottom and
# top, the y range of the gate pads and the cell's width. The offsets are
# those of the kit's generator with one row of gate contacts, and w is the
# width of one finger.
proc core_fold::fet {name w l nf gate x y} {
    set parameters [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set parameters w     $w
    dict set parameters l     $l
    dict set parameters nf    $nf
    dict set parameters guard 0
    dict set parameters topc  [expr {$gate eq "top"}]
    dict set parameters botc  [expr {$gate eq "bottom"}]
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name {*}$parameters

    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$x + 0.145 + $k * ($l + 0.29)}]
    }
    if {$gate eq "bottom"} {
        set bottom [expr {$y + 0.44}]
        set pad    [list [expr {$y + 0.05}] [expr {$y + 0.28}]]
    } else {
        set bottom [expr {$y + 0.13}]
        set pad    [list [expr {$bottom + $w + 0.16}] [expr {$bottom + $w + 0.39}]]
    }
    return [dict create stripes $stripes bottom $bottom top [expr {$bottom + $w}] \
        pad $pad width [expr {$nf * $l + ($nf + 1) * 0.29}]]
}

# Gate pads joined in metal1, from x1 to the last pad of a row ending at right
proc core_fold::gate_row {x1 right device} {
    lassign [dict get $device pad] low high
    rect metal1 $x1 $low [expr {$right - 0.31}] $high
}

# -----------------------------------------------------------------------------
# Sink rows
# -----------------------------------------------------------------------------
# Twelve 40/4 sinks a row, each two 20/4 fingers with the drains outside, and
# one 20/4 half of the sink_gate diode in the middle. The order maps onto
# itself under mirroring with p and m exchanged, and every p drain faces an m
# drain across the minimum diffusion spacing except beside the diode.
proc core_fold::sink_row {order gate y buses names} {
    variable spacing
    variable first_sink
    variable middle_tap
    variable sink_gate_x
    variable fold_x
    variable width

    set x $first_sink
    set drains  [dict create p {} m {}]
    set sources {}
    set diode   {}
    foreach side $order {
        if {$side eq "d"} {
            set device [fet xsgen_n_[dict get $names d] 20 4 1 $gate $x $y]
            dict incr names d
            lassign [dict get $device stripes] drain source
            lappend diode $drain
            lappend sources $source
        } else {
            set device [fet xsink_$side[dict get $names $side] 20 4 2 $gate $x $y]
            dict incr names $side
            lassign [dict get $device stripes] left centre right
            dict lappend drains $side $left $right
            lappend sources $centre
        }
        set x [expr {$x + [dict get $device width] + $spacing}]
    }
    set bottom [dict get $device bottom]
    set top    [dict get $device top]
    lassign [dict get $device pad] pad_low pad_high

    # Sources to the middle tap
    foreach source $sources {
        if {$gate eq "bottom"} {
            extend $source $top $middle_tap
        } else {
            extend $source [expr {$middle_tap + 0.8}] $bottom
        }
    }

    # Gate row and diode
    foreach drain $diode {
        if {$gate eq "bottom"} {
            extend $drain $pad_high $bottom
        } else {
            extend $drain $top $pad_low
        }
    }
    gate_row [expr {$sink_gate_x - 0.18}] [expr {$x - $spacing}] $device
    via $sink_gate_x [expr {($pad_low + $pad_high) / 2.0}]

    # Drain buses, split at the diode: see cross
    lassign $buses low high hop
    set centre [expr {$width / 2.0}]
    set outer [dict create p [expr {$fold_x - 0.5}] m [expr {$width - $fold_x + 0.5}]]
    cross $drains $low $high $centre $hop {0.25 1.25 0.5 1.5 1.75 2.75} $outer
    foreach side {p m} {
        foreach drain [dict get $drains $side] {
            set bus [bus_of $side $drain $centre $low $high]
            via $drain [expr {[lindex $bus 0] + 0.35}]
            via $drain [expr {[lindex $bus 1] - 0.35}]
        }
    }
    return $names
}

# -----------------------------------------------------------------------------
# Fold buses
# -----------------------------------------------------------------------------
# Left of the centre p runs on the low bus and m on the high one, right of it
# the other way round, so that the fold_p and fold_m routes are mirror images
# and both flank risers end on the same low bus.  At the centre the hop net
# crosses the other on a short run of m3.  The offsets, from the centre
# outwards, are the other net's jog (a0, a1), the hop's via on the high bus
# (b0, b1) and its via on the low bus (d0, d1).
proc core_fold::bus_of {side x centre low high} {
    if {($side eq "p") == ($x < $centre)} {
        return $low
    }
    return $high
}

proc core_fold::hrect {layer xa xb y0 y1} {
    rect $layer [expr {min($xa, $xb)}] $y0 [expr {max($xa, $xb)}] $y1
}

proc core_fold::cross {drains low high centre hop offsets outer} {
    lassign $offsets a0 a1 b0 b1 d0 d1
    lassign $low low0 low1
    lassign $high high0 high1
    set stay [expr {$hop eq "m" ? "p" : "m"}]
    set sign [expr {$stay eq "p" ? 1.0 : -1.0}]
    set far [dict create \
        p [expr {[tcl::mathfunc::max {*}[dict get $drains p]] + 0.3}] \
        m [expr {[tcl::mathfunc::min {*}[dict get $drains m]] - 0.3}]]

    # The net that stays on m2 jogs from the low bus to the high one
    hrect metal2 [dict get $outer $stay] [expr {$centre + $sign * $a1}] $low0 $low1
    hrect metal2 [expr {$centre + $sign * $a0}] [expr {$centre + $sign * $a1}] $low0 $high1
    hrect metal2 [expr {$centre + $sign * $a0}] [dict get $far $stay] $high0 $high1

    # The hop net goes from its high bus up to m3 and down onto its low bus
    hrect metal2 [dict get $far $hop] [expr {$centre - $sign * $b0}] $high0 $high1
    set x0 [expr {min($centre - $sign * $b0, $centre - $sign * $b1)}]
    set x1 [expr {max($centre - $sign * $b0, $centre - $sign * $b1)}]
    draw::via2 $x0 $high0 $x1 $high1
    rect metal3 $x0 $low0 $x1 $high1
    set x2 [expr {min($centre + $sign * $d0, $centre + $sign * $d1)}]
    set x3 [expr {max($centre + $sign * $d0, $centre + $sign * $d1)}]
    draw::via2 $x2 $low0 $x3 $low1
    hrect metal3 [expr {$centre - $sign * $b1}] [expr {$centre + $sign * $d1}] $low0 $low1
    hrect metal2 [expr {$centre + $sign * $d0}] [dict get $outer $hop] $low0 $low1
}

# -----------------------------------------------------------------------------
# Cascode row
# -----------------------------------------------------------------------------
# Eight 14/0.5 cascodes, each two 7/0.5 fingers with the drains outside. The
# order has a common centroid and maps onto itself under mirroring with p and
# m exchanged, and o1 faces mir at five of the seven gaps.
proc core_fold::cascode_row {left} {
    variable spacing
    variable top_row
    variable upper_tap
    variable fold_x
    variable width
    variable fold_p_track
    variable fold_m_track
    variable o1_track
    variable mir_track

    set x       $left
    set names   [dict create p 1 m 1]
    set sources [dict create p {} m {}]
    set drains  [dict create p {} m {}]
    foreach side {p m m p m p p m} {
        set device [fet xncas_$side[dict get $names $side] 7 0.5 2 bottom $x $top_row]
        dict incr names $side
        lassign [dict get $device stripes] left_drain centre right_drain
        dict lappend sources $side $centre
        dict lappend drains $side $left_drain $right_drain
        set x [expr {$x + [dict get $device width] + $spacing}]
    }
    set top   [dict get $device top]
    set jog_p [expr {$left - 1.2}]
    set jog_m [expr {$x - $spacing + 1.2}]

    # Sources on split tracks, as the sinks' drains
    set centre [expr {$width / 2.0}]
    set outer [dict create p [expr {$jog_p - 0.5}] m [expr {$jog_m + 0.5}]]
    cross $sources $fold_p_track $fold_m_track $centre m {0.0 0.4 0.3 1.0 0.6 1.3} $outer
    foreach side {p m} {
        foreach source [dict get $sources $side] {
            lassign [bus_of $side $source $centre $fold_p_track $fold_m_track] low high
            via $source [expr {($low + $high) / 2.0}]
        }
    }

    # Fold nodes from the flank risers, over the upper tap
    set channel [expr {$upper_tap + 0.8}]
    rect metal2 [expr {$fold_x - 0.5}] $upper_tap [expr {$jog_p + 0.5}] $channel
    rect metal2 [expr {$jog_m - 0.5}] $upper_tap [expr {$width - $fold_x + 0.5}] $channel
    foreach jog [list $jog_p $jog_m] {
        rect metal2 [expr {$jog - 0.5}] $upper_tap [expr {$jog + 0.5}] [lindex $fold_p_track 1]
    }

    # Drains, lifted over the diffusion
    foreach side {p m} track [list $o1_track $mir_track] {
        lassign $track low high
        set xs [lsort -real [dict get $drains $side]]
        if {$side eq "p"} {
            rect metal2 [expr {$jog_p - 0.5}] $low [expr {[lindex $xs end] + 0.3}] $high
        } else {
            rect metal2 [expr {[lindex $xs 0] - 0.3}] $low [expr {$jog_m + 0.5}] $high
        }
        foreach drain $xs {
            extend $drain $top $high
            via $drain [expr {($low + $high) / 2.0}]
        }
    }
    stub o1  $jog_p [lindex $o1_track 0]
    stub mir $jog_m [lindex $mir_track 0]
}

# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------
proc core_fold::draw {{cell core_fold}} {
    variable ring
    variable width
    variable height
    variable spacing
    variable lower_sinks
    variable middle_tap
    variable upper_sinks
    variable upper_tap
    variable top_row
    variable sink_gate_x
    variable fold_x

    draw::fresh $cell
    set centre   [expr {$width / 2.0}]
    set top_ring [expr {$height - $ring}]

    # Guard ring and inner taps
    # Each 20 um sink row has a tap on both long sides, so no diffusion lies
    # more than about 10 um from a tap.
    tap 0 0 $width $ring
    tap 0 $top_ring $width $height
    tap 0 0 $ring $height
    tap [expr {$width - $ring}] 0 $width $height
    tap 0 $middle_tap $width [expr {$middle_tap + 0.8}]
    tap 0 $upper_tap $width [expr {$upper_tap + 0.8}]

    # Sinks
    # The rows exchange p and m, so the pair has a common centroid in both
    # directions.  They cross their buses in opposite senses, so that each
    # fold net takes one hop on m3.
    set names [dict create p 1 m 1 d 1]
    set names [sink_row {p m p m p m d p m p m p m} bottom $lower_sinks \
        {{6.00 7.50} {14.00 15.50} m} $names]
    set names [sink_row {m p m p m p d m p m p m p} top $upper_sinks \
        {{29.48 30.98} {37.48 38.98} p} $names]
    stub sink_gate $sink_gate_x $lower_sinks
    stub fold_p    $fold_x 6.00
    stub fold_m    [expr {$width - $fold_x}] 6.00

    # Cascodes
    set row [expr {8 * 1.87 + 7 * $spacing}]
    cascode_row [expr {$centre - $row / 2.0}]

    # ibias_n mirror
    # Each 10/1 device is two 5/1 fingers, with the diode between its copies.
    set first 42.565
    set x $first
    foreach name {xpgen_n xbias_n xpgen_feed} net {pbias ibias_n pcas_gate} {
        set device [fet $name 5 1 2 bottom $x $top_row]
        lassign [dict get $device stripes] left source right
        set bar [expr {[dict get $device bottom] + 1.73}]
        extend $source [dict get $device top] $top_ring
        rect metal2 [expr {$left - 0.18}] $bar [expr {$right + 0.18}] [expr {$bar + 0.8}]
        via $left  [expr {$bar + 0.4}]
        via $right [expr {$bar + 0.4}]
        if {$net eq "ibias_n"} {
            lassign [dict get $device pad] pad_low pad_high
            extend $left  $pad_high [dict get $device bottom]
            extend $right $pad_high [dict get $device bottom]
        }
        stub $net $source $bar
        set x [expr {$x + [dict get $device width] + $spacing}]
    }
    gate_row [expr {$first + 0.31}] [expr {$x - $spacing}] $device

    # ncas_gate diode and its triode foot
    set x 77.46
    set head [fet xngen_top 8 0.5 1 bottom $x $top_row]
    set x [expr {$x + [dict get $head width] + $spacing}]
    set foot [fet xngen_foot 2 2 1 bottom $x $top_row]
    set x [expr {$x + [dict get $foot width]}]
    lassign [dict get $head stripes] gate_drain head_source
    lassign [dict get $foot stripes] foot_drain foot_source
    lassign [dict get $head pad] pad_low pad_high
    set bottom [dict get $foot bottom]
    extend $gate_drain $pad_high $bottom
    set foot_node [list [expr {$head_source - 0.115}] [expr {$bottom + 0.6}] \
        [expr {$foot_drain + 0.115}] [expr {$bottom + 1.4}]]
    rect metal1 {*}$foot_node
    extend $foot_source [dict get $foot top] $top_ring
    via $gate_drain [expr {$bottom + 4.43}]
    stub ncas_gate $gate_drain [expr {$bottom + 4.13}]
    gate_row [expr {$centre - $row / 2.0 + 0.31}] $x $foot

    # Supply stubs on the top ring
    foreach x [list [expr {$centre - 4.0}] [expr {$centre + 4.0}]] {
        stub vss $x $top_ring 1.5
        foreach offset {-1.0 0.0 1.0} {
            via [expr {$x + $offset}] [expr {$top_ring + 0.4}]
        }
    }

    box values 0 0 0 0
    return [dict create ncas_foot $foot_node]
}

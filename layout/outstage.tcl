# =============================================================================
# outstage.tcl  Output stage, Miller network and feedback divider
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

namespace eval outstage {
    namespace import ::draw::*

    # NMOS drive, eight 10/1 fingers in one row inside its vss ring, under
    # the Miller capacitor
    variable drive_x      38.0
    variable drive_y      1.8
    variable drive_ring   {36.0 0.0 50.22 13.85}

    # PMOS load, four rows of twenty 10/1 fingers in an n-well, with an n+
    # tap bar between each two rows
    variable load_y       2.8
    variable load_x       3.6
    variable load_rows    4
    variable load_fingers 20
    variable load_pitch   11.6
    variable load_width   32.31
    variable load_height  50.62

    # Nulling resistor, 1.41/7.5
    variable null_x       53.0
    variable null_y       1.0

    # Miller capacitor, 2 x 2 units of 18 um square, lower-left of the plates
    variable miller_x     36.0
    variable miller_y     15.2
    variable miller_unit  18.0

    # Divider row: ring's left edge, unit pitch and the units' lower edge
    variable divider_x    78.5
    variable divider_y    3.6
    variable divider_pitch 2.4
    variable divider_l    42.5

    # Units left to right: d dummy, t top string, b bottom part
    variable divider_order {d t t t t b b t b b t t t t d}

    # Vertical tracks
    variable out_x        {33.0 34.0}
    variable vdd_x        {24.0 27.0}

    # Horizontal tracks along the lower edge
    variable vss_track    {0.0 0.8}
    variable out_track    {1.0 2.0}
    variable o1_track     {1.6 2.2}

    # Ports in the subcircuit's order
    variable ports {vdd vss o1 pbias out fb}
}

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
# Places a kit device with its cell's lower-left corner at (x, y) and gives
# its cell the block's prefix
proc outstage::device {kind name parameters x y} {
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$kind $name {*}$parameters
    set old [instance list celldef $name]
    if {![string match outstage_* $old]} {
        cellname rename $old outstage_$name
    }
}

proc outstage::via3 {x0 y0 x1 y1} {
    rect m3 $x0 $y0 $x1 $y1
    rect m4 $x0 $y0 $x1 $y1
    rect via3 [expr {$x0 + 0.09}] [expr {$y0 + 0.09}] [expr {$x1 - 0.09}] [expr {$y1 - 0.09}]
}

# via1 on one 0.23 um stripe, inside a strap
proc outstage::stripe_via {x strap} {
    lassign $strap y0 y1
    via1 [expr {$x - 0.13}] [expr {$y0 + 0.1}] [expr {$x + 0.13}] [expr {$y1 - 0.1}]
}

proc outstage::stripes {x l nf} {
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend result [expr {$x + 0.145 + $k * ($l + 0.29)}]
    }
    return $result
}

proc outstage::mos {kind w l nf} {
    set p [sky130::${kind}_defaults]
    dict set p w     $w
    dict set p l     $l
    dict set p nf    $nf
    dict set p guard 0
    dict set p topc  0
    dict set p botc  1
    return $p
}

# -----------------------------------------------------------------------------
# NMOS drive
# -----------------------------------------------------------------------------
# Drains (out) on the odd stripes, each shared by two fingers, sources (vss)
# on the even ones. Gate contacts below the row.
proc outstage::drive {} {
    variable drive_x
    variable drive_y
    variable drive_ring
    variable o1_track
    variable out_track

    set nf 8
    device sky130_fd_pr__nfet_01v8 drive [mos sky130_fd_pr__nfet_01v8 10 1 $nf] $drive_x $drive_y
    set stripes [stripes $drive_x 1 $nf]
    set bottom [expr {$drive_y + 0.44}]
    ring p {*}$drive_ring
    lassign $drive_ring left - right

    # Gate bar out to the o1 via
    set pad [list [expr {$drive_y + 0.05}] [expr {$drive_y + 0.28}]]
    set gate_x [expr {$left + 0.9}]
    rect m1 $gate_x {*}[lindex $pad 0] [expr {[lindex $stripes end] - 0.16}] [lindex $pad 1]
    lassign $o1_track y0 y1
    rect m1 $gate_x $y0 [expr {$gate_x + 0.6}] $y1
    via1 $gate_x $y0 [expr {$gate_x + 0.6}] $y1

    # Straps: vss low to the ring, out high through the ring and down to
    # the out track on m3
    set vss_strap [list [expr {$bottom + 0.8}] [expr {$bottom + 2.0}]]
    set out_strap [list [expr {$bottom + 6.8}] [expr {$bottom + 8.0}]]
    set riser [list [expr {$right + 0.58}] [expr {$right + 1.38}]]
    rect m2 $left {*}[lindex $vss_strap 0] [expr {[lindex $stripes end] + 0.3}] [lindex $vss_strap 1]
    via1 $left [expr {[lindex $vss_strap 0] + 0.1}] [expr {$left + 0.41}] [expr {[lindex $vss_strap 1] - 0.1}]
    rect m2 [expr {[lindex $stripes 1] - 0.3}] [lindex $out_strap 0] [lindex $riser 1] [lindex $out_strap 1]
    via2 [lindex $riser 0] {*}[lindex $out_strap 0] [lindex $riser 1] [lindex $out_strap 1]
    rect m3 [lindex $riser 0] [lindex $out_track 0] [lindex $riser 1] [lindex $out_strap 1]
    set index 0
    foreach x $stripes {
        stripe_via $x [expr {$index % 2 ? $out_strap : $vss_strap}]
        incr index
    }
}

# -----------------------------------------------------------------------------
# PMOS load
# -----------------------------------------------------------------------------
# Every row has vdd on the even stripes and out on the odd ones. The gate
# bars meet a pbias line inside the left side of the n+ ring.
proc outstage::load {} {
    variable load_x
    variable load_y
    variable load_rows
    variable load_fingers
    variable load_pitch
    variable load_width
    variable load_height
    variable out_x

    set y0 $load_y
    set x1 $load_width
    set y1 [expr {$load_y + $load_height}]
    ring p 0 $y0 $x1 $y1
    rect nwell 0.71 [expr {$y0 + 0.71}] [expr {$x1 - 0.71}] [expr {$y1 - 0.71}]
    ring n 1.01 [expr {$y0 + 1.01}] [expr {$x1 - 1.01}] [expr {$y1 - 1.01}]

    set line {1.9 2.7}
    for {set row 0} {$row < $load_rows} {incr row} {
        set y [expr {$load_y + 3.2 + $row * $load_pitch}]
        device sky130_fd_pr__pfet_01v8 load_$row \
            [mos sky130_fd_pr__pfet_01v8 10 1 $load_fingers] [expr {$load_x - 0.18}] [expr {$y - 0.5}]
        set stripes [stripes $load_x 1 $load_fingers]
        set last [lindex $stripes end]

        rect m1 [lindex $line 0] [expr {$y - 0.435}] [expr {$last - 0.16}] [expr {$y - 0.205}]

        set vdd_strap [list [expr {$y + 0.8}] [expr {$y + 2.3}]]
        set out_strap [list [expr {$y + 7.7}] [expr {$y + 9.2}]]
        rect m2 1.01 [lindex $vdd_strap 0] [expr {$x1 - 1.01}] [lindex $vdd_strap 1]
        foreach x [list 1.01 [expr {$x1 - 1.42}]] {
            via1 $x [expr {[lindex $vdd_strap 0] + 0.1}] [expr {$x + 0.41}] [expr {[lindex $vdd_strap 1] - 0.1}]
        }
        rect m2 [expr {[lindex $stripes 1] - 0.3}] [lindex $out_strap 0] [lindex $out_x 1] [lindex $out_strap 1]
        via2 [lindex $out_x 0] {*}[lindex $out_strap 0] [lindex $out_x 1] [lindex $out_strap 1]
        set index 0
        foreach x $stripes {
            stripe_via $x [expr {$index % 2 ? $out_strap : $vdd_strap}]
            incr index
        }
        set top_strap [lindex $out_strap 1]
    }

    # n+ tap bars between the rows, on li into the ring's sides, so that no
    # load finger is more than about 6 um from an n-tap
    for {set row 1} {$row < $load_rows} {incr row} {
        set bar [expr {$load_y + 3.2 + $row * $load_pitch - 1.25}]
        rect nsd 1.01 $bar [expr {$x1 - 1.01}] [expr {$bar + 0.41}]
        rect li  1.01 $bar [expr {$x1 - 1.01}] [expr {$bar + 0.41}]
        rect nsc 1.61 [expr {$bar + 0.12}] [expr {$x1 - 1.61}] [expr {$bar + 0.29}]
    }

    # pbias line and its exit through the rings on m2
    set exit [list [expr {$y0 + 1.9}] [expr {$y0 + 2.5}]]
    rect m1 {*}[lindex $line 0] [lindex $exit 0] [lindex $line 1] [expr {$y - 0.205}]
    via1 [lindex $line 0] [lindex $exit 0] [lindex $line 1] [lindex $exit 1]
    rect m2 0.0 [lindex $exit 0] [lindex $line 1] [lindex $exit 1]
    return [list $exit $top_strap]
}

# -----------------------------------------------------------------------------
# Miller network
# -----------------------------------------------------------------------------
# The generator joins each column's top plates and bottom plates on m4.
# The two columns' bottom plates are joined on m3 between them, and their
# top plates by an m4 bar below the array, clear of the bottom plates' m4.
# The bar lies over the drive's ring and meets the nulling resistor's pad.
proc outstage::miller {} {
    variable miller_x
    variable miller_y
    variable miller_unit
    variable null_x
    variable null_y
    variable out_track

    set p [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set p w  $miller_unit
    dict set p l  $miller_unit
    dict set p nx 2
    dict set p ny 2
    set cx [expr {$miller_x + 20.46}]
    set cy [expr {$miller_y + 19.0}]
    device sky130_fd_pr__cap_mim_m3_1 miller $p [expr {$cx + 0.6}] [expr {$cy + 0.6}]
    rect m3 [expr {$cx - 0.6}] $miller_y [expr {$cx + 0.6}] [expr {$miller_y + 38.0}]

    set bar [list [expr {$cy - 19.6 - 1.3}] [expr {$cy - 19.6 - 0.3}]]
    foreach offset {-11.52 9.54} {
        rect m4 [expr {$cx + $offset}] [lindex $bar 0] [expr {$cx + $offset + 0.52}] [expr {$cy - 19.6 + 0.1}]
    }
    rect m4 [expr {$cx - 11.52}] {*}[lindex $bar 0] [expr {$cx + 10.06}] [lindex $bar 1]

    # Bottom plates onto the out track
    rect m3 [expr {$miller_x + 1.0}] [lindex $out_track 0] [expr {$miller_x + 3.0}] [expr {$miller_y + 1.0}]

    # Nulling resistor: o1 below, miller above
    set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    dict set p l     7.5
    dict set p guard 0
    device sky130_fd_pr__res_high_po_1p41 null $p $null_x $null_y
    set top [expr {$null_y + 11.66}]
    set stack [list [expr {$null_x + 0.3}] [expr {$top - 1.6}] [expr {$null_x + 1.1}] [expr {$top - 0.4}]]
    via1 {*}$stack
    via2 {*}$stack
    via3 {*}$stack
    rect m4 [lindex $stack 0] [lindex $stack 1] [lindex $stack 2] [lindex $bar 1]
    pin miller m4 {*}$stack
    return [expr {$null_y + 0.03}]
}

# -----------------------------------------------------------------------------
# Feedback divider
# -----------------------------------------------------------------------------
# Nine top units in series from out to fb, and two series pairs from fb to
# vss at the centre.  Each end of a unit is listed with its net; an end
# shared with the next unit along the string is joined on m1 at the pad,
# and the two ends that skip over the bottom pair (tap4, tap5) jump on m2.
proc outstage::divider {} {
    variable divider_x
    variable divider_y
    variable divider_pitch
    variable divider_l
    variable divider_order
    variable vss_track
    variable out_track

    set count [llength $divider_order]
    set left [expr {$divider_x + 1.61}]
    set width [expr {1.61 + ($count - 1) * $divider_pitch + 1.41 + 1.61}]
    set bottom [expr {$divider_y + 0.03}]
    set top [expr {$divider_y + $divider_l + 4.13}]
    set ring [list $divider_x 0.0 [expr {$divider_x + $width}] [expr {$top + 3.81}]]
    ring p {*}$ring

    set p [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    dict set p l     $divider_l
    dict set p guard 0
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$left + $k * $divider_pitch}]
        device sky130_fd_pr__res_high_po_1p41 divider_$k $p $x $divider_y
        lappend centres [expr {$x + 0.705}]
    }

    # Ends of the units: position, side and net
    set ends {
        0 top vss   0 bottom vss   14 top vss   14 bottom vss
        1 bottom out    1 top tap1     2 top tap1     2 bottom tap2
        3 bottom tap2   3 top tap3     4 top tap3     4 bottom tap4
        7 bottom tap4   7 top tap5     10 top tap5    10 bottom tap6
        11 bottom tap6  11 top tap7    12 top tap7    12 bottom tap8
        13 bottom tap8  13 top fb
        5 top fb        5 bottom mid_a 6 bottom mid_a 6 top vss
        8 top fb        8 bottom mid_b 9 bottom mid_b 9 top vss
    }
    foreach {k side net} $ends {
        dict lappend nets $net [list $k $side]
    }

    # Pads, from the pad's inner edge outwards
    foreach {net list} $nets {
        set xs {}
        foreach end $list {
            lassign $end k side
            set c [lindex $centres $k]
            lappend xs $c
            dict set sides $net $side
        }
        set side [dict get $sides $net]
        set sign [expr {$side eq "top" ? 1 : -1}]
        set edge [expr {$side eq "top" ? $top : $bottom}]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.655}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.655}]
        switch $net {
            vss {
                foreach end $list {
                    lassign $end k end_side
                    set c [lindex $centres $k]
                    if {$end_side eq "top"} {
                        extension $c $top [expr {[lindex $ring 3] - 0.2}]
                    } else {
                        extension $c $bottom 0.2
                    }
                }
            }
            out {
                set c [lindex $xs 0]
                extension $c $edge [lindex $out_track 0]
                via1 [expr {$c - 0.3}] [expr {[lindex $out_track 0] + 0.2}] [expr {$c + 0.3}] [expr {[lindex $out_track 1] - 0.2}]
                via2 [expr {$c - 0.3}] [expr {[lindex $out_track 0] + 0.2}] [expr {$c + 0.3}] [expr {[lindex $out_track 1] - 0.2}]
            }
            tap4 - tap5 {
                set y0 [expr {$edge + $sign * 0.6}]
                set y1 [expr {$edge + $sign * 1.4}]
                foreach c $xs {
                    extension $c $edge $y1
                    via1 [expr {$c - 0.3}] [expr {min($y0, $y1)}] [expr {$c + 0.3}] [expr {max($y0, $y1)}]
                }
                rect m2 [expr {[lindex $xs 0] - 0.3}] [expr {min($y0, $y1)}] [expr {[lindex $xs end] + 0.3}] [expr {max($y0, $y1)}]
                pin $net m2 [expr {[lindex $xs 0] - 0.3}] [expr {min($y0, $y1)}] [expr {[lindex $xs 0] + 0.3}] [expr {max($y0, $y1)}]
            }
            fb {
                set y0 [expr {$top + 2.0}]
                set y1 [expr {$top + 2.8}]
                foreach c $xs {
                    extension $c $top $y1
                    via1 [expr {$c - 0.3}] $y0 [expr {$c + 0.3}] $y1
                    via2 [expr {$c - 0.3}] $y0 [expr {$c + 0.3}] $y1
                }
                set xs [lsort -real $xs]
                rect m3 [expr {[lindex $xs 0] - 0.3}] $y0 [expr {[lindex $xs end] + 0.3}] $y1
            }
            default {
                set y0 [expr {$edge - $sign * 1.6}]
                set y1 [expr {$edge - $sign * 0.4}]
                rect m1 $x0 [expr {min($y0, $y1)}] $x1 [expr {max($y0, $y1)}]
                pin $net m1 $x0 [expr {min($y0, $y1)}] $x1 [expr {max($y0, $y1)}]
            }
        }
    }

    # vss track onto the ring's lower side
    via1 [expr {$divider_x + 0.6}] 0.0 [expr {$divider_x + 1.4}] 0.41
    rect m2 [expr {$divider_x + 0.6}] [lindex $vss_track 0] [expr {$divider_x + 1.4}] [lindex $vss_track 1]
    return [list $ring [lindex $centres 13] [expr {$top + 2.0}]]
}

# m1 from a pad's edge out to y, 0.6 um wide
proc outstage::extension {x edge y} {
    rect m1 [expr {$x - 0.3}] [expr {min($edge, $y) - ($y > $edge ? 0.5 : 0.0)}] \
        [expr {$x + 0.3}] [expr {max($edge, $y) + ($y < $edge ? 0.5 : 0.0)}]
}

# -----------------------------------------------------------------------------
# Assembly
# -----------------------------------------------------------------------------
proc outstage::draw {} {
    variable load_y
    variable load_height
    variable drive_ring
    variable out_x
    variable out_track
    variable vss_track
    variable o1_track
    variable vdd_x
    variable null_x
    variable divider_x

    fresh outstage
    snap internal

    drive
    lassign [load] pbias_exit top_strap
    set null_bottom [miller]
    lassign [divider] ring fb_x fb_y
    set width [lindex $ring 2]
    set height [expr {max($load_y + $load_height, [lindex $ring 3])}]

    # o1 along the lower edge past the drive's gate to the nulling
    # resistor's lower pad
    lassign $o1_track y0 y1
    rect m2 0.0 $y0 [expr {$null_x + 1.1}] $y1
    via1 [expr {$null_x + 0.3}] $y0 [expr {$null_x + 1.1}] $y1

    # out line and track, right to the cell's edge
    rect m3 [lindex $out_x 0] [lindex $out_track 0] [lindex $out_x 1] $top_strap
    rect m3 [lindex $out_x 0] {*}[lindex $out_track 0] $width [lindex $out_track 1]

    # vss track along the lower edge, onto the drive's ring and down from
    # the load's ring on m1
    set drive_x0 [lindex $drive_ring 0]
    rect m2 0.0 {*}[lindex $vss_track 0] [expr {$divider_x + 1.4}] [lindex $vss_track 1]
    via1 [expr {$drive_x0 + 3.0}] 0.0 [expr {$drive_x0 + 5.0}] 0.41
    rect m1 5.0 0.0 7.0 [expr {$load_y + 0.41}]
    via1 5.0 0.0 7.0 0.41

    # vdd from the load's n+ ring down to the lower edge, m3 over the
    # o1 and vss tracks
    lassign $vdd_x x0 x1
    set low [expr {[lindex $o1_track 1] + 0.2}]
    rect m2 $x0 $low $x1 [expr {$load_y + 1.42}]
    via1 $x0 [expr {$load_y + 1.01}] $x1 [expr {$load_y + 1.42}]
    via2 $x0 $low $x1 [expr {$low + 0.6}]
    rect m3 $x0 0.0 $x1 [expr {$low + 0.6}]

    # fb up to the upper edge
    rect m3 [expr {$fb_x - 0.4}] $fb_y [expr {$fb_x + 0.4}] $height

    # Ports in order
    pin vdd   m3 $x0 0.0 $x1 1.0 1
    pin vss   m2 8.0 {*}[lindex $vss_track 0] 10.0 [lindex $vss_track 1] 2
    pin o1    m2 0.0 $y0 1.0 $y1 3
    pin pbias m2 0.0 [lindex $pbias_exit 0] 1.0 [lindex $pbias_exit 1] 4
    pin out   m3 [expr {$width - 1.0}] {*}[lindex $out_track 0] $width [lindex $out_track 1] 5
    pin fb    m3 [expr {$fb_x - 0.4}] [expr {$height - 1.0}] [expr {$fb_x + 0.4}] $height 6
    select clear
}

outstage::draw
load outstage
select top cell
expand
save outstage
gds write outstage.gds
quit -noprompt

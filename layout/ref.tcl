# =============================================================================
# ref.tcl  Beta-multiplier reference with its resistors and start-up
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

namespace eval ref {
    namespace import ::draw::*

    # Gate net of the start-up's pull-up stack
    variable pullup_gate vss

    # Channel of m3 columns on the left, one a net, in this order
    variable columns {ibias_n ibias_p sense pout ncascode pgate ngate total ctat wide sink_drain pout_drain}
    variable column_x     1.8
    variable column_pitch 1.4
    variable column_width 0.8

    # Rows of devices start right of the channel. The pfet cells abut,
    # because each already keeps 0.18 um round its diffusion.
    variable row_x        19.5
    variable gap          {nfet 0.4 pfet 0.0}
    variable track_pitch  1.2
    variable track_width  0.6

    # Resistor bank, right of the NMOS rows
    variable bank_y       3.2
    variable narrow_pitch 1.6
    variable wide_pitch   2.4

    # Ports in the subcircuit's order
    variable ports {vdd vss ibias_n ibias_p}

    # Heights of the via2 cuts on each column, filled in as rows are drawn
    variable column_ys [dict create]
}

# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
proc ref::column_of {net} {
    variable columns
    variable column_x
    variable column_pitch
    set index [lsearch -exact $columns $net]
    if {$index < 0} {return ""}
    return [expr {$column_x + $index * $column_pitch}]
}

# via1 with 0.36 um metal pads, centred
proc ref::pad {x y} {
    rect m1 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect m2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# One kit MOS of one finger, gate contact below, lower-left corner of its
# cell at (x, y).  Offsets are those of the generator with guard 0.
proc ref::mos {name kind w l x y} {
    set parameters [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set parameters w     $w
    dict set parameters l     $l
    dict set parameters nf    1
    dict set parameters guard 0
    dict set parameters topc  0
    dict set parameters botc  1
    box values [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name {*}$parameters
    if {$kind eq "nfet"} {
        set edge 0.0
        set bottom 0.44
        set pad {0.05 0.28}
    } else {
        set edge 0.18
        set bottom 0.5
        set pad {0.065 0.295}
    }
    lassign $pad pad_low pad_high
    return [dict create \
        left   [expr {$x + $edge + 0.145}] \
        right  [expr {$x + $edge + $l + 0.435}] \
        bottom [expr {$y + $bottom}] \
        top    [expr {$y + $bottom + $w}] \
        pad    [list [expr {$x + $edge + 0.31}] [expr {$y + $pad_low}] \
                     [expr {$x + $edge + $l + 0.27}] [expr {$y + $pad_high}]] \
        width  [expr {$l + 0.58 + 2 * $edge}]]
}

# m2 track at height y from x0 to x1, with via2 onto the net's column
proc ref::track {net y x0 x1} {
    variable track_width
    variable column_width
    variable column_ys
    set half [expr {$track_width / 2.0}]
    set column [column_of $net]
    if {$column ne ""} {
        set x0 [expr {min($x0, $column)}]
        via2 $column [expr {$y - $half}] [expr {$column + $column_width}] [expr {$y + $half}]
        dict lappend column_ys $net $y
    }
    rect m2 $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# Supply track run out to a ring side whose m1 starts at ring_x
proc ref::supply_track {y ring_x x1} {
    variable track_width
    set half [expr {$track_width / 2.0}]
    rect m2 $ring_x [expr {$y - $half}] $x1 [expr {$y + $half}]
    via1 $ring_x [expr {$y - $half}] [expr {$ring_x + 0.41}] [expr {$y + $half}]
}

# Tap bar on li from the ring at x0, contacts along it
proc ref::tap_bar {kind x0 x1 y} {
    set implant [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $implant $x0 $y $x1 [expr {$y + 0.41}]
    rect li $x0 $y $x1 [expr {$y + 0.41}]
    rect $contact [expr {$x0 + 2.0}] [expr {$y + 0.12}] [expr {$x1 - 0.6}] [expr {$y + 0.29}]
}

proc ref::tracks_for {net y xs supply} {
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
    if {[dict exists $supply $net]} {
        supply_track $y [dict get $supply $net] $x1
    } elseif {[column_of $net] ne ""} {
        track $net $y $x1 $x1
    } else {
        track $net $y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] $x1
    }
}

# -----------------------------------------------------------------------------
# Device rows
# -----------------------------------------------------------------------------
# A row is a list of {name w l gate left right}.  Gate "tie" marks a dummy,
# whose gate is strapped to its stripes.  Gate tracks run below the row,
# stripe tracks above it, in the orders given.  Returns the height reached
# and the row's right end.
proc ref::row {kind y devices gates nets supply} {
    variable row_x
    variable gap
    variable track_pitch
    set device_y [expr {$y + [llength $gates] * $track_pitch + 0.3}]

    # Devices
    set x $row_x
    set placed {}
    set top 0.0
    foreach device $devices {
        lassign $device name w l gate left right
        set result [mos $name $kind $w $l $x $device_y]
        dict set result gate $gate
        dict set result nets [list $left $right]
        lappend placed $result
        set top [expr {max($top, [dict get $result top])}]
        set x [expr {$x + [dict get $result width] + [dict get $gap $kind]}]
    }
    set right_end [expr {$x - [dict get $gap $kind]}]

    # Dummy ties and gate bars, one bar a run of equal gates
    set run {}
    set gate_span [dict create]
    foreach result [concat $placed [list {gate end}]] {
        set gate [dict get $result gate]
        if {[llength $run] && $gate ne [dict get [lindex $run 0] gate]} {
            set first [lindex [dict get [lindex $run 0] pad] 0]
            lassign [dict get [lindex $run end] pad] - low last high
            rect m1 $first $low $last $high
            set net [dict get [lindex $run 0] gate]
            set drop [expr {$first + 0.3}]
            set index [lsearch -exact $gates $net]
            set gate_y [expr {$device_y - 0.6 - $index * $track_pitch}]
            rect m1 [expr {$drop - 0.18}] $gate_y [expr {$drop + 0.18}] $high
            pad $drop $gate_y
            dict lappend gate_span $net $drop
            set run {}
        }
        if {$gate eq "end"} break
        if {$gate eq "tie"} {
            lassign [dict get $result pad] - low
            rect m1 [expr {[dict get $result left] - 0.115}] $low \
                [expr {[dict get $result right] + 0.115}] [expr {[dict get $result bottom] + 0.1}]
        } else {
            lappend run $result
        }
    }

    # Stripes up to their tracks
    set track_y [dict create]
    set first_track [expr {$top + 0.9}]
    foreach net $nets {
        dict set track_y $net [expr {$first_track + [lsearch -exact $nets $net] * $track_pitch}]
    }
    set span [dict create]
    foreach result $placed {
        foreach x [list [dict get $result left] [dict get $result right]] \
                net [dict get $result nets] {
            set y [dict get $track_y $net]
            rect m1 [expr {$x - 0.115}] [dict get $result top] [expr {$x + 0.115}] $y
            pad $x $y
            dict lappend span $net $x
        }
    }

    # Tracks: supplies to the ring, the rest to their columns
    foreach {net xs} $span {
        tracks_for $net [dict get $track_y $net] $xs $supply
    }
    foreach {net xs} $gate_span {
        set y [expr {$device_y - 0.6 - [lsearch -exact $gates $net] * $track_pitch}]
        tracks_for $net $y $xs $supply
    }

    set last [expr {$first_track + ([llength $nets] - 1) * $track_pitch}]
    return [dict create top [expr {$last + 0.3}] right $right_end tracks $track_y span $span]
}

# -----------------------------------------------------------------------------
# Resistor units
# -----------------------------------------------------------------------------
# The kit's generator clamps the width of each res_high_po family, so the
# 1 um units are drawn by the 1.41 um family's draw procedure into a cell of
# their own.
proc ref::resistor_cell {cell family w l} {
    draw::fresh $cell
    set parameters [sky130::sky130_fd_pr__res_high_po_${family}_defaults]
    dict set parameters w     $w
    dict set parameters l     $l
    dict set parameters guard 0
    dict set parameters nx    1
    dict set parameters m     1
    box values 0 0 0 0
    sky130::sky130_fd_pr__res_high_po_${family}_draw $parameters
}

# Unit k of a chain joins unit k+1 at the top when k is odd and at the
# bottom when k is even, so the chain enters and leaves at the bottom.
proc ref::bank {x y} {
    variable narrow_pitch
    variable wide_pitch
    set units {}
    foreach {cell pitch half height count prefix} [list \
            ref_rctat_unit $narrow_pitch 0.125 64.16 16 xrctat \
            ref_rref_unit  $wide_pitch   0.45  59.16 4  xrref] {
        set names [list dummy]
        for {set k 1} {$k <= $count} {incr k} {lappend names $prefix$k}
        lappend names dummy
        set k 0
        foreach name $names {
            set centre [expr {$x + $pitch / 2.0}]
            box values 0 0 0 0
            getcell $cell child 0 0 parent [um $centre] [um [expr {$y + $height / 2.0}]]
            select clear
            lappend units [list $name $centre $half [expr {$y + $height}]]
            set x [expr {$x + $pitch}]
        }
        set x [expr {$x + 0.4}]
    }
    return $units
}

# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------
proc ref::draw {} {
    variable pullup_gate
    variable columns
    variable column_width
    variable column_ys
    variable row_x
    variable bank_y
    variable ports

    resistor_cell ref_rctat_unit 0p35 0.35 60
    resistor_cell ref_rref_unit  1p41 1.0  55
    fresh ref

    # NMOS rows
    set dummy_n {5 4 tie vss vss}
    set row1 [list [list xdummy_n1 {*}$dummy_n] {xsense1 5 4 ngate vss sense}]
    foreach k {1 2 3 4} {lappend row1 [list xnwide$k 5 4 ngate rtop wide]}
    lappend row1 {xndiode 5 4 ngate vss ngate}
    foreach k {5 6 7 8} {lappend row1 [list xnwide$k 5 4 ngate wide rtop]}
    lappend row1 {xsense2 5 4 ngate sense vss} [list xdummy_n2 {*}$dummy_n]

    set row2 [list [list xdummy_n3 {*}$dummy_n] \
        {xnsubtract1 5 4 ctat vss total} {xctat_diode 5 4 ctat vss ctat} \
        {xnsubtract2 5 4 ctat total vss} [list xdummy_n4 {*}$dummy_n]]
    foreach k {1 2 3} {lappend row2 [list xsink$k 5 4 total vss sink_drain]}
    lappend row2 {xtotal_diode 5 4 total vss total} {xpout_sink 5 4 total pout_drain vss}
    foreach k {4 5 6} {lappend row2 [list xsink$k 5 4 total sink_drain vss]}
    lappend row2 [list xdummy_n5 {*}$dummy_n]

    set row3 {
        {xncascode_cap1  10   10 ncascode vss        vss}
        {xncascode_cap2  10   10 ncascode vss        vss}
        {xncascode1      10   2  ncascode wide       pgate}
        {xncascode2      10   2  ncascode pgate      wide}
        {xpout_cascode   10   2  ncascode pout_drain pout}
        {xsink_cascode1  10   2  ncascode sink_drain ibias_p}
        {xsink_cascode2  10   2  ncascode ibias_p    sink_drain}
        {xncascode_diode 0.42 8  ncascode vss        ncascode}
        {xncascode_cap3  10   10 ncascode vss        vss}
        {xncascode_cap4  10   10 ncascode vss        vss}
        {xstart          1    1  sense    vss        pgate}
    }

    set supply {vss 0.0}
    set y 0.6
    set right 0.0
    set taps {}
    set results {}
    foreach devices [list $row1 $row2 $row3] gates {{ngate} {ctat total} {ncascode sense}} \
            nets {{vss sense rtop wide ngate} {vss total ctat sink_drain pout_drain}
                  {vss pgate wide pout pout_drain ibias_p sink_drain ncascode}} {
        set result [row nfet $y $devices $gates $nets $supply]
        lappend results $result
        set right [expr {max($right, [dict get $result right])}]
        set y [expr {[dict get $result top] + 0.3}]
        lappend taps $y
        set y [expr {$y + 0.8}]
    }
    lassign $results row1 row2 row3
    set nmos_taps $taps

    # Resistor bank right of the rows, and the routes of rtop and ctat
    set rtop_x [expr {$right + 1.5}]
    set ctat_x [expr {$rtop_x + 1.5}]
    set units [bank [expr {$ctat_x + 1.5}] $bank_y]
    set width [expr {[lindex $units end 1] + 2.5}]
    set height [expr {$bank_y + 64.16 + 1.6}]
    set rows_top [expr {[lindex $taps end] + 0.41}]

    # Chains: straps between heads, vss ends to the ring's lower side
    set bottom_strap [list [expr {$bank_y + 0.5}] [expr {$bank_y + 1.5}]]
    set previous {}
    foreach unit $units {
        lassign $unit name x half top
        if {$name eq "dummy"} {
            pad $x [expr {$bank_y + 1.0}]
            pad $x [expr {$top - 1.0}]
            rect m2 [expr {$x - 0.18}] [expr {$bank_y + 1.0}] [expr {$x + 0.18}] [expr {$top - 1.0}]
            rect m1 [expr {$x - 0.125}] [expr {$top - 1.0}] [expr {$x + 0.125}] [expr {$height - 0.2}]
            set previous {}
            continue
        }
        regexp {[0-9]+$} $name k
        if {$previous ne ""} {
            lassign $previous px phalf
            if {$k % 2 == 1} {
                rect m1 [expr {$px - $phalf}] {*}[lindex $bottom_strap 0] [expr {$x + $half}] [lindex $bottom_strap 1]
            } else {
                rect m1 [expr {$px - $phalf}] [expr {$top - 1.5}] [expr {$x + $half}] [expr {$top - 0.5}]
            }
        }
        set previous [list $x $half]
        dict set unit_x $name $x
        dict set unit_half $name $half
    }
    foreach name {xrctat16 xrref4} {
        set x [dict get $unit_x $name]
        set half [dict get $unit_half $name]
        rect m1 [expr {$x - $half}] 0.2 [expr {$x + $half}] [expr {$bank_y + 1.0}]
    }

    # ctat: track of row 2 out to a riser, then m1 under the bank
    set ctat_y [dict get $row2 tracks ctat]
    set low [expr {$bank_y - 1.8}]
    rect m2 [expr {$row_x + 1.0}] [expr {$ctat_y - 0.3}] [expr {$ctat_x + 0.18}] [expr {$ctat_y + 0.3}]
    rect m2 [expr {$ctat_x - 0.18}] $low [expr {$ctat_x + 0.18}] $ctat_y
    pad $ctat_x $low
    set first [dict get $unit_x xrctat1]
    rect m1 $ctat_x [expr {$low - 0.2}] $first [expr {$low + 0.2}]
    rect m1 [expr {$first - 0.125}] [expr {$low - 0.2}] [expr {$first + 0.125}] [expr {$bank_y + 1.0}]

    # rtop: track of row 1 out to a riser, then m3 under the bank
    set rtop_y [dict get $row1 tracks rtop]
    set middle [expr {$bank_y - 0.9}]
    rect m2 [expr {$row_x + 1.0}] [expr {$rtop_y - 0.3}] [expr {$rtop_x + 0.4}] [expr {$rtop_y + 0.3}]
    rect m2 [expr {$rtop_x - 0.4}] [expr {$middle - 0.4}] [expr {$rtop_x + 0.4}] $rtop_y
    via2 [expr {$rtop_x - 0.4}] [expr {$middle - 0.4}] [expr {$rtop_x + 0.4}] [expr {$middle + 0.4}]
    set first [dict get $unit_x xrref1]
    rect m3 $rtop_x [expr {$middle - 0.4}] $first [expr {$middle + 0.4}]
    via2 [expr {$first - 0.4}] [expr {$middle - 0.4}] [expr {$first + 0.4}] [expr {$middle + 0.4}]
    rect m2 [expr {$first - 0.4}] $middle [expr {$first + 0.4}] [expr {$bank_y + 1.2}]
    pad $first [expr {$bank_y + 1.0}]
    pin rtop m2 [expr {$rtop_x - 0.4}] $middle [expr {$rtop_x + 0.4}] [expr {$middle + 1.0}]

    # PMOS rows in an n-well with a vdd n+ ring and a vss p+ ring round it
    set dummy_p {10 4 tie vdd vdd}
    set row4 [list [list xdummy_p1 {*}$dummy_p]]
    set index 0
    foreach {name net} {xptotal total xpctat ctat xpcore ngate xpdiode pgate xptotal total
                        xpcascode ncascode xptotal total xptotal total xpdiode pgate
                        xpcore ngate xpctat ctat xptotal total} {
        dict incr count $name
        set device [list $name[dict get $count $name] 10 4 pgate vdd $net]
        if {[incr index] > 6} {
            set device [list $name[dict get $count $name] 10 4 pgate $net vdd]
        }
        lappend row4 $device
    }
    lappend row4 [list xdummy_p2 {*}$dummy_p]
    set row5 [list [list xdummy_p3 {*}$dummy_p]]
    foreach k {1 2 3} {lappend row5 [list xsource$k 10 4 pout vdd ibias_n]}
    lappend row5 {xpout_diode 10 4 pout vdd pout}
    foreach k {4 5 6} {lappend row5 [list xsource$k 10 4 pout ibias_n vdd]}
    lappend row5 [list xdummy_p4 {*}$dummy_p]

    # The stack's gates come down on one track, run out to the ring of the
    # net named by pullup_gate.
    set row6 [list \
        [list xpullup1 0.5 20 $pullup_gate vdd     pullup1] \
        [list xpullup2 0.5 20 $pullup_gate pullup1 pullup2] \
        [list xpullup3 0.5 20 $pullup_gate pullup2 sense]]

    set frame [expr {$rows_top - 0.41}]
    set y [expr {$frame + 1.92}]
    set supply {vdd 1.01 vss 0.0}
    set taps {}
    set wide 0.0
    foreach devices [list $row4 $row5 $row6] gates [list pgate pout $pullup_gate] \
            nets {{vdd total ctat ngate pgate ncascode} {vdd ibias_n pout} {vdd pullup1 pullup2 sense}} {
        set result [row pfet $y $devices $gates $nets $supply]
        set wide [expr {max($wide, [dict get $result right])}]
        set y [expr {[dict get $result top] + 0.3}]
        lappend taps $y
        set y [expr {$y + 0.8}]
    }
    set stack $result
    set frame_width [expr {$wide + 2.5}]
    set top [expr {[lindex $taps end] + 1.92}]

    # The bank's ring shares its left side with the rows' rings, so the PMOS
    # rings sit on the NMOS rows rather than on the taller bank. rtop and
    # ctat cross that side on m2.
    set side [expr {$frame_width - 0.41}]
    if {$side < $right + 0.3 || $frame_width > $ctat_x - 0.32 || $top < $height} {
        error "ref: PMOS ring ends at $frame_width, rows at $right, ctat riser at $ctat_x"
    }
    ring p 0 0 $frame_width $rows_top
    ring p $side 0 $width $height
    foreach tap [lrange $nmos_taps 0 end-1] {
        tap_bar p 0 [expr {$rtop_x - 1.0}] $tap
    }
    ring p 0 $frame $frame_width $top
    rect nwell 0.71 [expr {$frame + 0.71}] [expr {$frame_width - 0.71}] [expr {$top - 0.71}]
    ring n 1.01 [expr {$frame + 1.01}] [expr {$frame_width - 1.01}] [expr {$top - 1.01}]
    foreach tap [lrange $taps 0 end-1] {
        tap_bar n 1.01 [expr {$frame_width - 1.01}] $tap
    }

    # Columns, ibias_n and ibias_p up to the top edge
    foreach net $columns {
        set ys [dict get $column_ys $net]
        set x [column_of $net]
        set y0 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set y1 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        if {$net in $ports} {
            set y1 $top
        }
        rect m3 $x $y0 [expr {$x + $column_width}] $y1
        if {$net ni $ports} {
            pin $net m3 $x $y0 [expr {$x + $column_width}] [expr {$y0 + 0.6}]
        }
    }

    # Local nets of the pull-up stack
    foreach net {pullup1 pullup2} {
        set x [tcl::mathfunc::min {*}[dict get $stack span $net]]
        set y [dict get $stack tracks $net]
        pin $net m2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    }

    # Ports in order: vdd off the n+ ring and vss off the lower p+ ring
    set ring_top [expr {$top - 1.42}]
    rect m2 30.0 $ring_top 32.0 $top
    via1 30.0 $ring_top 32.0 [expr {$ring_top + 0.41}]
    pin vdd m2 30.0 [expr {$top - 1.0}] 32.0 $top 1
    rect m2 30.0 0.0 32.0 1.0
    via1 30.0 0.0 32.0 0.41
    pin vss m2 30.0 0.0 32.0 1.0 2
    foreach net {ibias_n ibias_p} index {3 4} {
        set x [column_of $net]
        pin $net m3 $x [expr {$top - 0.8}] [expr {$x + $column_width}] $top $index
    }
    select clear

    # Generated cells renamed into the block's own namespace
    foreach cell [cellname list allcells] {
        if {[string match sky130_fd_pr__* $cell]} {
            cellname rename $cell ref_$cell
        }
    }
}

ref::draw
load ref
select top cell
expand
save ref
gds write ref.gds
quit -noprompt

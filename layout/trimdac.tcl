# =============================================================================
# trimdac.tcl  Six-bit offset trim DAC
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here draw.tcl]

namespace eval trimdac {
    namespace import ::draw::*

    # Splitter array, top row first: x dummy, 0 to 5 the bit, d the dump
    # unit.  Bit 5 is a checkerboard, every other bit is point-symmetric
    # about the centre, and bit 0 and the dump unit share the centre.
    variable map {
        {x x x x x x x x x x}
        {x 4 5 4 5 4 5 4 5 x}
        {x 5 4 5 4 5 4 5 4 x}
        {x 3 5 2 5 1 5 3 5 x}
        {x 5 3 5 d 5 2 5 3 x}
        {x 3 5 2 5 0 5 3 5 x}
        {x 5 3 5 1 5 2 5 3 x}
        {x 4 5 4 5 4 5 4 5 x}
        {x 5 4 5 4 5 4 5 4 x}
        {x x x x x x x x x x}
    }

    # n+ tap strips above these rows (bottom row 0), because the middle rows
    # lie more than 15 um from the ring (LU.3)
    variable tap_rows    {2 6}

    # Code pins and the bit whose drivers each one feeds
    variable codes       {t5 5 t4 4 t3 3 t2 2 t1 1 t0 0}

    variable ports       {vdd vss pbias fold_p fold_m en t5 t4 t3 t2 t1 t0}

    variable ring_w      0.41
    variable edge        1.11
    variable column_gap  0.52
    variable row_gap     1.0
    variable tap_gap     2.6
    variable line_h      0.6
    variable line_pitch  0.8
    variable trunk_w     0.6
    variable trunk_pitch 1.4
    variable track_h     0.5
    variable track_pitch 0.9
    variable slot        1.6
    variable group       6.4
    variable axis        59.45
}

# -----------------------------------------------------------------------------
# Devices
# -----------------------------------------------------------------------------
# Generates one device cell under its own name and returns the boxes of its
# diffusion and gate contact in um
proc trimdac::device {kind w l name gate} {
    set p [sky130::sky130_fd_pr__${kind}_01v8_defaults]
    dict set p w     $w
    dict set p l     $l
    dict set p nf    1
    dict set p guard 0
    dict set p topc  [expr {$gate eq "top"}]
    dict set p botc  [expr {$gate eq "bottom"}]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 trimdac_scratch {*}$p
    select clear
    select cell trimdac_scratch
    set def [lindex [what -list] 2 0 1]
    delete
    cellname rename $def trimdac_$name

    load trimdac_$name
    set scale [cif scale out]
    set result [dict create cell trimdac_$name]
    foreach {key layers} {diff pdiff,pdiffc,pfet,ndiff,ndiffc,nfet gate polycont} {
        box values -1000000 -1000000 1000000 1000000
        select area $layers
        dict set result $key [lmap value [select bbox] {expr {$value * $scale}}]
        select clear
    }
    load trimdac
    return $result
}

proc trimdac::place {device name x y} {
    select clear
    getcell [dict get $device cell] child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

proc trimdac::strap {x y0 y1} {
    rect m1 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
}

proc trimdac::cut1 {x track} {
    lassign $track y0 y1
    via1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

proc trimdac::cut2 {x track} {
    lassign $track y0 y1
    via2 [expr {$x - 0.25}] $y0 [expr {$x + 0.25}] $y1
}

# Tie of an li ring side to an m2 line crossing it
proc trimdac::ring_tie {x0 line} {
    variable ring_w
    lassign $line y0 y1
    set x1 [expr {$x0 + $ring_w}]
    rect mcon [expr {$x0 + 0.12}] [expr {$y0 + 0.1}] [expr {$x1 - 0.12}] [expr {$y1 - 0.1}]
    via1 $x0 $y0 $x1 $y1
}

# n+ tap strip joining both sides of a ring
proc trimdac::tap_strip {x0 y0 x1 y1} {
    rect nsd $x0 $y0 $x1 $y1
    rect li $x0 $y0 $x1 $y1
    rect nsc [expr {$x0 + 0.6}] [expr {$y0 + 0.12}] [expr {$x1 - 0.6}] [expr {$y1 - 0.12}]
}

# Segments of m2 on a track, one a net, from the points noted on it
proc trimdac::note {track net x half} {
    variable segments
    dict lappend segments [list $track $net] [list $x $half]
}

proc trimdac::segments {tracks} {
    variable segments
    dict for {key points} $segments {
        lassign $key track net
        set x0 [tcl::mathfunc::min {*}[lmap p $points {expr {[lindex $p 0] - [lindex $p 1]}}]]
        set x1 [tcl::mathfunc::max {*}[lmap p $points {expr {[lindex $p 0] + [lindex $p 1]}}]]
        lassign [dict get $tracks $track] y0 y1
        rect m2 $x0 $y0 $x1 $y1
    }
    set segments [dict create]
}

# -----------------------------------------------------------------------------
# Splitter array
# -----------------------------------------------------------------------------
# Returns the ring, the trunks' x and the y of every line by net
proc trimdac::splitter {unit x0 y0 trunk_x vss_x} {
    variable map
    variable tap_rows
    variable ring_w
    variable edge
    variable column_gap
    variable row_gap
    variable tap_gap
    variable line_h
    variable line_pitch
    variable trunk_w
    variable trunk_pitch

    lassign [dict get $unit diff] dx0 dy0 dx1 dy1
    lassign [dict get $unit gate] gx0 gy0 gx1 gy1
    set width [expr {$dx1 - $dx0}]
    set height [expr {$dy1 - $dy0}]
    set rows [lreverse $map]
    set columns [llength [lindex $rows 0]]

    # Ring and rows
    set ring_x1 [expr {$x0 + 2 * $edge + $columns * $width + ($columns - 1) * $column_gap}]
    set bottoms {}
    set y [expr {$y0 + $edge}]
    for {set r 0} {$r < [llength $rows]} {incr r} {
        lappend bottoms $y
        set y [expr {$y + $height + ($r in $tap_rows ? $tap_gap : $row_gap)}]
    }
    set ring_y1 [expr {[lindex $bottoms end] + $height + 1.2 + $ring_w}]
    ring n $x0 $y0 $ring_x1 $ring_y1 0
    rect nwell [expr {$x0 - 0.25}] [expr {$y0 - 0.25}] [expr {$ring_x1 + 0.25}] [expr {$ring_y1 + 0.25}]
    foreach r $tap_rows {
        set strip_y [expr {[lindex $bottoms $r] + $height + 1.04}]
        tap_strip $x0 $strip_y $ring_x1 [expr {$strip_y + 0.41}]
    }

    set trunk [dict create]
    for {set k 0} {$k <= 6} {incr k} {
        set net [expr {$k < 6 ? "bit$k" : "common"}]
        dict set trunk $net [expr {$trunk_x + $k * $trunk_pitch}]
    }
    set lines [dict create]
    set bars {}

    for {set r 0} {$r < [llength $rows]} {incr r} {
        set row [lindex $rows $r]
        set bottom [lindex $bottoms $r]
        set origin_y [expr {$bottom - $dy0}]

        # Lines over the row: common first, then the drains in order
        set nets {common}
        foreach code $row {
            if {[string is integer $code] && "bit$code" ni $nets} {lappend nets bit$code}
        }
        set slot [dict create]
        set i 0
        foreach net $nets {
            set ly0 [expr {$bottom + 0.15 + $i * $line_pitch}]
            dict set slot $net [list $ly0 [expr {$ly0 + $line_h}]]
            incr i
        }
        set first [dict create]

        for {set c 0} {$c < $columns} {incr c} {
            set code [lindex $row $c]
            set x [expr {$x0 + $edge - $dx0 + $c * ($width + $column_gap)}]
            set name [expr {$code eq "x" ? "dummy" : "unit"}]_r${r}c${c}
            place $unit $name $x $origin_y
            set source [expr {$x + $dx0 + 0.145}]
            set drain [expr {$x + $dx1 - 0.145}]
            cut1 $source [dict get $slot common]
            switch $code {
                x {cut1 $drain [dict get $slot common]}
                d {strap $drain [expr {$bottom + $height - 0.3}] [expr {$origin_y + $gy1 + 0.03}]}
                default {
                    cut1 $drain [dict get $slot bit$code]
                    if {![dict exists $first bit$code]} {dict set first bit$code $drain}
                }
            }
        }

        # Lines out to the trunks, common tied to the ring on both sides
        foreach net $nets {
            lassign [dict get $slot $net] ly0 ly1
            set start [expr {$net eq "common" ? $x0 : [dict get $first $net] - 0.2}]
            rect m2 $start $ly0 [expr {[dict get $trunk $net] + $trunk_w}] $ly1
            via1 [dict get $trunk $net] $ly0 [expr {[dict get $trunk $net] + $trunk_w}] $ly1
            dict lappend lines $net $ly0 $ly1
        }
        ring_tie $x0 [dict get $slot common]
        ring_tie [expr {$ring_x1 - $ring_w}] [dict get $slot common]

        # Gate bar on vss, out to the vss trunk on the left
        set bar [list [expr {$origin_y + $gy0 - 0.03}] [expr {$origin_y + $gy1 + 0.03}]]
        set last [expr {$x0 + $edge - $dx0 + ($columns - 1) * ($width + $column_gap) + $gx1 + 0.03}]
        rect m1 $vss_x [lindex $bar 0] $last [lindex $bar 1]
        lappend bars $bar
    }
    return [dict create ring [list $x0 $y0 $ring_x1 $ring_y1] trunk $trunk lines $lines bars $bars]
}

# -----------------------------------------------------------------------------
# Whole block
# -----------------------------------------------------------------------------
proc trimdac::draw {} {
    variable codes
    variable ports
    variable ring_w
    variable edge
    variable trunk_w
    variable track_h
    variable track_pitch
    variable slot
    variable group
    variable axis
    variable segments [dict create]

    fresh trimdac
    snap internal
    set unit   [device pfet 4 8 unit top]
    set source [device pfet 10 1 source top]
    set switch [device nfet 0.42 0.15 switch bottom]
    set upper  [device pfet 0.42 0.15 logic_p bottom]
    set lower  [device nfet 0.42 0.15 logic_n top]

    set A $axis
    set vss_x 0.3
    set vss_trunk [list $vss_x [expr {$vss_x + 1.0}]]

    # Driver slots: per bit an inverter and the fold_p gate on the left of
    # the axis, the fold_m gate at the mirror place, the enable inverter on
    # the axis
    for {set k 0} {$k < 6} {incr k} {
        set s1 [expr {$A - 5.6 - $k * $group}]
        dict set slots $k [list $s1 [expr {$s1 + $slot}] [expr {$s1 + 2 * $slot}]]
    }

    # Tracks from the bottom up
    set y 2.0
    foreach name {vss nlocal} {
        dict set tracks $name [list $y [expr {$y + $track_h}]]
        set y [expr {$y + $track_pitch}]
    }
    lassign [dict get $lower diff] ldx0 ldy0 ldx1 ldy1
    lassign [dict get $lower gate] lgx0 lgy0 lgx1 lgy1
    set lower_y [expr {$y + 0.6 - $ldy0}]
    set y [expr {$lower_y + $lgy1 + 0.6}]
    foreach name {mlocal en_n t0 t1 t2 t3 t4 t5} {
        dict set tracks $name [list $y [expr {$y + $track_h}]]
        set y [expr {$y + $track_pitch}]
    }
    set well_ring_y0 [expr {$y - 0.1}]
    lassign [dict get $upper diff] udx0 udy0 udx1 udy1
    lassign [dict get $upper gate] ugx0 ugy0 ugx1 ugy1
    set upper_y [expr {$well_ring_y0 + $ring_w + 1.0 - $udy0}]
    set y [expr {$upper_y + $udy1 + 0.7}]
    foreach name {l1 l2 vdd} {
        dict set tracks $name [list $y [expr {$y + $track_h}]]
        set y [expr {$y + $track_pitch}]
    }
    set well_ring_y1 [expr {$y + 0.2}]

    # Drivers: slot, gate net, left and right stripe nets
    set uppers {}
    set lowers {}
    for {set k 0} {$k < 6} {incr k} {
        lassign [dict get $slots $k] s1 s2 s3
        set m2 [expr {2 * $A - $s2}]
        set m3 [expr {2 * $A - $s3}]
        lappend uppers inv_p$k $s1 t$k vdd t${k}_n \
                       nor_pa$k $s2 t${k}_n vdd stack_p$k \
                       nor_pb$k $s3 en_n stack_p$k steer_p$k \
                       nor_ma$k $m2 t$k stack_m$k vdd \
                       nor_mb$k $m3 en_n steer_m$k stack_m$k
        lappend lowers inv_n$k $s1 t$k vss t${k}_n \
                       nor_pc$k $s2 t${k}_n vss steer_p$k \
                       nor_pd$k $s3 en_n vss steer_p$k \
                       nor_mc$k $m2 t$k steer_m$k vss \
                       nor_md$k $m3 en_n steer_m$k vss
    }
    lappend uppers en_p $A en vdd en_n
    lappend lowers en_n $A en vss en_n

    set gate_track [dict create]
    foreach {name x gate left right} $uppers {
        set origin [expr {$x - ($ugx0 + $ugx1) / 2.0}]
        place $upper $name $origin $upper_y
        foreach net [list $left $right] stripe [list [expr {$origin + $udx0 + 0.145}] [expr {$origin + $udx1 - 0.145}]] {
            set track [expr {$net eq "vdd" ? "vdd" : ([string match stack* $net] ? "l1" : "l2")}]
            strap $stripe [expr {$upper_y + ($udy0 + $udy1) / 2.0}] [lindex [dict get $tracks $track] 1]
            cut1 $stripe [dict get $tracks $track]
            note $track $net $stripe 0.18
        }
        dict set gate_track $x top [expr {$upper_y + $ugy0}]
        dict set gate_track $x net $gate
    }
    foreach {name x gate left right} $lowers {
        set origin [expr {$x - ($lgx0 + $lgx1) / 2.0}]
        place $lower $name $origin $lower_y
        foreach net [list $left $right] stripe [list [expr {$origin + $ldx0 + 0.145}] [expr {$origin + $ldx1 - 0.145}]] {
            set track [expr {$net eq "vss" ? "vss" : "nlocal"}]
            strap $stripe [expr {$lower_y + ($ldy0 + $ldy1) / 2.0}] [lindex [dict get $tracks $track] 0]
            cut1 $stripe [dict get $tracks $track]
            note $track $net $stripe 0.18
        }
        dict set gate_track $x bottom [expr {$lower_y + $lgy1}]
    }

    # Gate columns, each joining an upper and a lower gate
    dict for {x info} $gate_track {
        set net [dict get $info net]
        strap $x [dict get $info bottom] [dict get $info top]
        set track [expr {[regexp {^t[0-5]$} $net] ? $net : ($net eq "en_n" ? "en_n" : "mlocal")}]
        cut1 $x [dict get $tracks $track]
        note $track $net $x 0.18
    }

    # Columns of m3: outputs between the rows, steering lines up to the
    # switches, code and enable pins down to the lower edge
    set columns [dict create]
    for {set k 0} {$k < 6} {incr k} {
        lassign [dict get $slots $k] s1 s2 s3
        dict set columns t${k}_n [list [expr {$s1 + 0.8}] {l2 mlocal nlocal}]
        dict set columns steer_p$k [list [expr {$s3 + 0.8}] {l2 nlocal}]
        dict set columns steer_m$k [list [expr {2 * $A - $s3 - 0.8}] {l2 nlocal}]
        dict set columns t$k [list [expr {$s1 - 0.8}] t$k]
    }
    dict set columns en_n [list [expr {$A + 0.8}] {l2 en_n nlocal}]
    dict set columns en [list [expr {$A - 0.8}] mlocal]
    dict for {net column} $columns {
        lassign $column x names
        set ys {}
        foreach name $names {
            cut2 $x [dict get $tracks $name]
            note $name $net $x 0.25
            lappend ys {*}[dict get $tracks $name]
        }
        if {[regexp {^(t[0-5]|en)$} $net]} {lappend ys 0.0}
        dict set column_span $net [list $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }

    # Switches above the drivers, fold_p on the left of the axis and fold_m
    # at the mirror place, their drains on one bus split at the axis
    lassign [dict get $switch diff] sdx0 sdy0 sdx1 sdy1
    lassign [dict get $switch gate] sgx0 sgy0 sgx1 sgy1
    set switch_y [expr {$well_ring_y1 + 0.25 + 2.4 - $sdy0}]
    set switch_top [expr {$switch_y + $sdy1}]
    set bus [list [expr {$switch_top + 0.7}] [expr {$switch_top + 1.2}]]
    for {set k 0} {$k < 6} {incr k} {
        dict set tracks bit$k [list [expr {$switch_top + 1.6 + $k * $track_pitch}] \
            [expr {$switch_top + 1.6 + $k * $track_pitch + $track_h}]]
    }
    set band_top [expr {$switch_top + 0.7}]
    for {set k 0} {$k < 6} {incr k} {
        foreach side {p m} {
            set net steer_$side$k
            lassign [dict get $column_span $net] x low high
            set origin [expr {$x - ($sgx0 + $sgx1) / 2.0}]
            place $switch switch_$side$k $origin $switch_y
            set left [expr {$origin + $sdx0 + 0.145}]
            set right [expr {$origin + $sdx1 - 0.145}]
            set drain [expr {$side eq "p" ? $left : $right}]
            set feed [expr {$side eq "p" ? $right : $left}]
            strap $drain [expr {$switch_y + ($sdy0 + $sdy1) / 2.0}] [lindex $bus 1]
            cut1 $drain $bus
            strap $feed [expr {$switch_y + ($sdy0 + $sdy1) / 2.0}] [lindex [dict get $tracks bit$k] 1]
            cut1 $feed [dict get $tracks bit$k]

            # Gate down to its steering column
            set pad [expr {$switch_y + $sgy0 - 0.6}]
            strap $x $pad [expr {$switch_y + $sgy1}]
            via1 [expr {$x - 0.13}] $pad [expr {$x + 0.13}] [expr {$pad + 0.5}]
            rect m2 [expr {$x - 0.25}] [expr {$pad - 0.6}] [expr {$x + 0.25}] [expr {$pad + 0.5}]
            via2 [expr {$x - 0.25}] [expr {$pad - 0.6}] [expr {$x + 0.25}] [expr {$pad - 0.1}]
            dict set column_span $net [list $x $low [expr {$pad - 0.1}]]
        }
    }
    dict for {net span} $column_span {
        lassign $span x low high
        rect m3 [expr {$x - 0.25}] $low [expr {$x + 0.25}] $high
    }

    # Splitter well, trunks and sources under one vss guard ring
    set guard_y0 [expr {[lindex [dict get $tracks bit5] 1] + 1.0}]
    set guard_x0 2.0
    set out [expr {0.25 + 0.71}]
    set splitter_x0 [expr {$guard_x0 + $out}]
    set splitter_y0 [expr {$guard_y0 + $out}]
    lassign [dict get $unit diff] dx0 dy0 dx1 dy1
    set array_width [expr {2 * $edge + 10 * ($dx1 - $dx0) + 9 * 0.52}]
    set trunk_x [expr {$splitter_x0 + $array_width + 1.6}]
    set array [splitter $unit $splitter_x0 $splitter_y0 $trunk_x $vss_x]
    lassign [dict get $array ring] rx0 ry0 rx1 ry1
    set trunk [dict get $array trunk]

    # Sources, in a vdd well right of the trunks
    lassign [dict get $source diff] cdx0 cdy0 cdx1 cdy1
    lassign [dict get $source gate] cgx0 cgy0 cgx1 cgy1
    set src_x0 [expr {[dict get $trunk common] + $trunk_w + 2.0}]
    set src_y0 [expr {($ry0 + $ry1) / 2.0 - 6.0}]
    set src_x1 [expr {$src_x0 + 2 * $edge + 2 * ($cdx1 - $cdx0) + 1.0}]
    set src_bottom [expr {$src_y0 + $edge}]
    set src_y1 [expr {$src_bottom + ($cdy1 - $cdy0) + 1.2 + $ring_w}]
    ring n $src_x0 $src_y0 $src_x1 $src_y1 0
    rect nwell [expr {$src_x0 - 0.25}] [expr {$src_y0 - 0.25}] [expr {$src_x1 + 0.25}] [expr {$src_y1 + 0.25}]
    set vdd_line [list [expr {$src_bottom + 6.0}] [expr {$src_bottom + 7.2}]]
    set common_line [list [expr {$src_bottom + 2.0}] [expr {$src_bottom + 3.2}]]
    set guard_x1 [expr {$src_x1 + $out}]
    set guard_y1 [expr {$ry1 + $out}]
    set pbias_x [expr {$guard_x1 + 0.6}]
    set vdd_trunk [expr {$pbias_x + 1.4}]
    set width [expr {$vdd_trunk + 1.3}]
    for {set i 0} {$i < 2} {incr i} {
        set origin [expr {$src_x0 + $edge - $cdx0 + $i * ($cdx1 - $cdx0 + 1.0)}]
        place $source source$i $origin [expr {$src_bottom - $cdy0}]
        cut1 [expr {$origin + $cdx0 + 0.145}] $vdd_line
        cut1 [expr {$origin + $cdx1 - 0.145}] $common_line
    }
    set gate_y0 [expr {$src_bottom - $cdy0 + $cgy0 - 0.03}]
    set gate_y1 [expr {$src_bottom - $cdy0 + $cgy1 + 0.03}]
    rect m1 [expr {$src_x0 + $edge - $cdx0 + $cgx0 - 0.03}] $gate_y0 [expr {$pbias_x + 0.6}] $gate_y1
    rect m1 $pbias_x $gate_y0 [expr {$pbias_x + 0.6}] [expr {$gate_y0 + 0.6}]
    via1 $pbias_x $gate_y0 [expr {$pbias_x + 0.6}] [expr {$gate_y0 + 0.6}]
    rect m2 $pbias_x $gate_y0 $width [expr {$gate_y0 + 0.6}]
    rect m2 $src_x0 [lindex $vdd_line 0] [expr {$vdd_trunk + 1.0}] [lindex $vdd_line 1]
    ring_tie $src_x0 $vdd_line
    ring_tie [expr {$src_x1 - $ring_w}] $vdd_line
    via1 $vdd_trunk [lindex $vdd_line 0] [expr {$vdd_trunk + 1.0}] [lindex $vdd_line 1]
    set common_x [dict get $trunk common]
    rect m2 $common_x [lindex $common_line 0] [expr {$src_x1 - $edge}] [lindex $common_line 1]
    via1 $common_x [lindex $common_line 0] [expr {$common_x + $trunk_w}] [lindex $common_line 1]

    # Guard ring, tied where the gate bars cross it
    ring p $guard_x0 $guard_y0 $guard_x1 $guard_y1 0
    foreach bar [dict get $array bars] {
        lassign $bar y0 y1
        rect mcon [expr {$guard_x0 + 0.12}] [expr {$y0 + 0.03}] [expr {$guard_x0 + 0.29}] [expr {$y1 - 0.03}]
    }

    # Trunks: bits down to their lines above the switches, common up to the
    # sources.  Each bit line reaches as far left of the axis as right of
    # it, so that it couples to both halves of the fold bus alike.
    set lines [dict get $array lines]
    for {set k 0} {$k < 6} {incr k} {
        set x [dict get $trunk bit$k]
        set top [tcl::mathfunc::max {*}[dict get $lines bit$k]]
        lassign [dict get $tracks bit$k] y0 y1
        rect m1 $x $y0 [expr {$x + $trunk_w}] $top
        via1 $x $y0 [expr {$x + $trunk_w}] $y1
        rect m2 [expr {2 * $A - $x - $trunk_w}] $y0 [expr {$x + $trunk_w}] $y1
        pin bit$k m1 $x [expr {$guard_y0 - 1.0}] [expr {$x + $trunk_w}] $guard_y0
    }
    set common_ys [concat [dict get $lines common] $common_line]
    rect m1 $common_x [tcl::mathfunc::min {*}$common_ys] [expr {$common_x + $trunk_w}] [tcl::mathfunc::max {*}$common_ys]
    pin common m1 $common_x [lindex $common_line 0] [expr {$common_x + $trunk_w}] [lindex $common_line 1]

    # Bus, split at the axis
    rect m2 0 [lindex $bus 0] [expr {$A - 1.0}] [lindex $bus 1]
    rect m2 [expr {$A + 1.0}] [lindex $bus 0] $width [lindex $bus 1]

    # Driver wells and rings: vdd n+ ring round the upper row, one vss p+
    # ring round the switches and both driver rows
    set xs [lmap {name x gate left right} $uppers {set x}]
    set well_x0 [expr {[tcl::mathfunc::min {*}$xs] - 1.6 - $ring_w}]
    set well_x1 [expr {[tcl::mathfunc::max {*}$xs] + 1.6 + $ring_w}]
    ring n $well_x0 $well_ring_y0 $well_x1 $well_ring_y1 0
    rect nwell [expr {$well_x0 - 0.25}] [expr {$well_ring_y0 - 0.25}] [expr {$well_x1 + 0.25}] [expr {$well_ring_y1 + 0.25}]
    set band_x0 [expr {$well_x0 - $out - $ring_w}]
    set band_x1 [expr {$well_x1 + $out + $ring_w}]
    ring p $band_x0 1.0 $band_x1 [expr {$band_top + $ring_w}] 0
    foreach x [list $well_x0 [expr {$well_x1 - $ring_w}]] {
        ring_tie $x [dict get $tracks vdd]
        note vdd vdd [expr {$x + 0.2}] 0.3
    }
    foreach x [list $band_x0 [expr {$band_x1 - $ring_w}]] {
        ring_tie $x [dict get $tracks vss]
        note vss vss [expr {$x + 0.2}] 0.3
    }
    note vdd vdd [expr {$vdd_trunk + 0.5}] 0.5
    note vss vss [expr {$vss_x + 0.5}] 0.5
    via1 $vdd_trunk [lindex [dict get $tracks vdd] 0] [expr {$vdd_trunk + 1.0}] [lindex [dict get $tracks vdd] 1]
    via1 $vss_x [lindex [dict get $tracks vss] 0] [expr {$vss_x + 1.0}] [lindex [dict get $tracks vss] 1]
    segments $tracks

    # Supply trunks on the edges
    set bar_top [tcl::mathfunc::max {*}[concat {*}[dict get $array bars]]]
    rect m1 $vss_x 0 [expr {$vss_x + 1.0}] $bar_top
    rect m1 $vdd_trunk 0 [expr {$vdd_trunk + 1.0}] [lindex $vdd_line 1]

    # Ports in the subcircuit's order
    set index 1
    foreach net $ports {
        switch -glob $net {
            vdd {pin vdd m1 $vdd_trunk 0 [expr {$vdd_trunk + 1.0}] 1.0 $index}
            vss {pin vss m1 $vss_x 0 [expr {$vss_x + 1.0}] 1.0 $index}
            pbias {pin pbias m2 [expr {$width - 1.0}] $gate_y0 $width [expr {$gate_y0 + 0.6}] $index}
            fold_p {pin fold_p m2 0 [lindex $bus 0] 1.0 [lindex $bus 1] $index}
            fold_m {pin fold_m m2 [expr {$width - 1.0}] [lindex $bus 0] $width [lindex $bus 1] $index}
            en {
                set x [lindex [dict get $column_span en] 0]
                pin en m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 1.0 $index
            }
            t* {
                set bit [dict get $codes $net]
                set x [lindex [dict get $column_span t$bit] 0]
                pin $net m3 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 1.0 $index
            }
        }
        incr index
    }

    # Inner nets for the benches' probes and strikes
    foreach net [dict keys $column_span] {
        if {[regexp {^(t[0-5]|en)$} $net]} continue
        lassign [dict get $column_span $net] x low high
        set y [lindex [dict get $tracks mlocal] 1]
        pin $net m3 [expr {$x - 0.25}] [expr {$y + 0.1}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    }
    select clear
}

trimdac::draw
load trimdac
select top cell
expand
save trimdac
gds write trimdac.gds
quit -noprompt

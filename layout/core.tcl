# =============================================================================
# core.tcl  DCC core assembled from its three parts
# =============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here core_pair.tcl]
source [file join $here core_fold.tcl]
source [file join $here core_mirror.tcl]

namespace eval core {
    # Placement: the NMOS part below, the pair and the mirror above a
    # channel of metal3 tracks. The pair's outline starts 9.98 um left of
    # and 3 um below its own origin.
    variable fold_x      24.0
    variable channel     21.0
    variable pair_x      9.98
    variable pair_y      3.0
    variable mirror_x    55.46

    # Stub x positions in each part's own coordinates
    variable pair_stubs {
        vdd    {-8.48 40.98}
        inp    {-1.70}
        inm    {11.75}
        fold_p {14.75}
        fold_m {17.75}
        tail   {20.75}
        pbias  {36.98}
    }
    variable fold_stubs {
        sink_gate {2.20}
        fold_p    {5.30}
        pbias     {44.00}
        ibias_n   {47.15}
        pcas_gate {50.30}
        o1        {54.53}
        vss       {60.19 68.19}
        mir       {73.85}
        ncas_gate {77.605}
        fold_m    {123.08}
    }
    variable mirror_stubs {
        o1        {4.0}
        pmir2     {7.5}
        pmir1     {11.0}
        mir       {14.5}
        vdd       {28.0 95.0}
        pcas_gate {45.0}
        ibias_p   {71.0}
        sink_gate {74.5}
        ncas_gate {78.0}
    }

    # Channel tracks from the top down: net and width. fold_p and fold_m are
    # neighbours of equal width and length, and so are o1 and mir.
    variable tracks {
        vdd       3.0
        pbias     1.0
        fold_p    1.0
        fold_m    1.0
        o1        1.0
        mir       1.0
        pcas_gate 1.0
        sink_gate 1.0
        ncas_gate 1.0
    }
    variable spacing     0.8
    variable margin      1.2

    # Ports in the subcircuit's order, then the inner nets that the benches
    # probe or strike
    variable ports  {vdd vss inp inm ibias_n ibias_p o1 fold_p fold_m pbias}
    variable probes {tail mir pmir1 pmir2}
}

# -----------------------------------------------------------------------------
# Drawing helpers
# -----------------------------------------------------------------------------
proc core::um {value} {
    return [format %.3fum $value]
}

proc core::rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# via2 between a vertical metal2 stub and a horizontal metal3 track
proc core::via2 {x y width} {
    set half [expr {$width / 2.0 - ($width > 1.0 ? 0.1 : 0.05)}]
    rect m2 [expr {$x - $width / 2.0}] [expr {$y - $half - 0.1}] [expr {$x + $width / 2.0}] [expr {$y + $half + 0.1}]
    rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc core::label_at {net layer x0 y0 x1 y1 {port ""}} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $net c $layer
    if {$port ne ""} {
        port make $port
    }
}

# -----------------------------------------------------------------------------
# Assembly
# -----------------------------------------------------------------------------
proc core::draw {} {
    variable fold_x
    variable channel
    variable pair_x
    variable pair_y
    variable mirror_x
    variable pair_stubs
    variable fold_stubs
    variable mirror_stubs
    variable tracks
    variable spacing
    variable margin
    variable ports
    variable probes

    core_pair::draw core_pair
    core_fold::draw core_fold
    core_mirror::draw core_mirror

    load core -silent
    snap internal
    set bottom 57.10
    set top [expr {$bottom + $channel}]

    box values 0 0 0 0
    getcell core_fold child 0 0 parent [um $fold_x] 0um
    select clear
    getcell core_pair child 0 0 parent [um $pair_x] [um [expr {$top + $pair_y}]]
    select clear
    getcell core_mirror child 0 0 parent [um $mirror_x] [um $top]
    select clear

    # stubs in core coordinates: net -> list of {x width edge}
    set stubs [dict create]
    foreach {part offset edge} [list $pair_stubs $pair_x top $fold_stubs $fold_x bottom \
                                     $mirror_stubs $mirror_x top] {
        foreach {net places} $part {
            foreach x $places {
                set width [expr {$net in {vdd vss} ? 3.0 : 1.0}]
                dict lappend stubs $net [list [expr {$x + $offset}] $width $edge]
            }
        }
    }

    # Tracks, each from its leftmost to its rightmost stub; fold_p runs on
    # to the end of fold_m so that both folds carry the same metal.
    set y [expr {$top - $margin}]
    set centres [dict create]
    foreach {net width} $tracks {
        set centre [expr {$y - $width / 2.0}]
        dict set centres $net $centre
        set xs [lmap stub [dict get $stubs $net] {lindex $stub 0}]
        set x0 [expr {[tcl::mathfunc::min {*}$xs] - 0.5}]
        set x1 [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]
        if {$net in {fold_p fold_m}} {
            set folds [concat [lmap stub [dict get $stubs fold_p] {lindex $stub 0}] \
                              [lmap stub [dict get $stubs fold_m] {lindex $stub 0}]]
            set x0 [expr {[tcl::mathfunc::min {*}$folds] - 0.5}]
            set x1 [expr {[tcl::mathfunc::max {*}$folds] + 0.5}]
        }
        rect m3 $x0 [expr {$centre - $width / 2.0}] $x1 [expr {$centre + $width / 2.0}]
        set y [expr {$y - $width - $spacing}]
    }
    if {$y < $bottom + $margin - $spacing} {
        error "core: the tracks do not fit in the channel"
    }

    # Stubs into the channel, down from the top parts and up from the fold
    foreach {net width} $tracks {
        set centre [dict get $centres $net]
        foreach stub [dict get $stubs $net] {
            lassign $stub x stubWidth edge
            set x0 [expr {$x - $stubWidth / 2.0}]
            set x1 [expr {$x + $stubWidth / 2.0}]
            if {$edge eq "top"} {
                rect m2 $x0 [expr {$centre - $width / 2.0}] $x1 $top
            } else {
                rect m2 $x0 $bottom $x1 [expr {$centre + $width / 2.0}]
            }
            via2 $x $centre $stubWidth
        }
    }

    # Labels: ports in order on their tracks or stubs, then the probed nets
    set index 1
    foreach net [concat $ports $probes] {
        if {[dict exists $centres $net]} {
            set centre [dict get $centres $net]
            set x [lindex [dict get $stubs $net] 0 0]
            label_at $net m3 [expr {$x - 0.5}] [expr {$centre - 0.4}] [expr {$x + 0.5}] [expr {$centre + 0.4}] \
                [expr {$net in $ports ? $index : ""}]
        } else {
            lassign [lindex [dict get $stubs $net] 0] x stubWidth edge
            set y0 [expr {$edge eq "top" ? $top : $bottom - 1.0}]
            set x0 [expr {$x - $stubWidth / 2.0}]
            set x1 [expr {$x + $stubWidth / 2.0}]
            rect m2 $x0 $y0 $x1 [expr {$y0 + 1.0}]
            label_at $net m2 $x0 $y0 $x1 [expr {$y0 + 1.0}] [expr {$net in $ports ? $index : ""}]
        }
        if {$net in $ports} {
            incr index
        }
    }
    select clear
}

core::draw
load core
select top cell
expand
save core
gds write core.gds
quit -noprompt

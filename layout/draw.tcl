# =============================================================================
# draw.tcl  Rectangles, vias, rings and labels for the core
# =============================================================================

namespace eval draw {
    namespace export um rect via1 via2 ring pin fresh
}

proc draw::um {value} {
    return "[format %.3f [expr {round($value / 0.005) * 0.005}]]um"
}

proc draw::rect {layer x0 y0 x1 y1} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}

# via1 with its metals, the box being the metals' overlap.  Magic's via1 is
# at least 0.26 um, so it is drawn 0.03 um inside the box only where the box
# is wide enough.
proc draw::via1 {x0 y0 x1 y1} {
    rect m1 $x0 $y0 $x1 $y1
    rect m2 $x0 $y0 $x1 $y1
    set dx [expr {$x1 - $x0 >= 0.32 ? 0.03 : 0.0}]
    set dy [expr {$y1 - $y0 >= 0.32 ? 0.03 : 0.0}]
    rect via1 [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 - $dx}] [expr {$y1 - $dy}]
}

# via2 likewise, 0.085 um inside
proc draw::via2 {x0 y0 x1 y1} {
    rect m2 $x0 $y0 $x1 $y1
    rect m3 $x0 $y0 $x1 $y1
    rect via2 [expr {$x0 + 0.085}] [expr {$y0 + 0.085}] [expr {$x1 - 0.085}] [expr {$y1 - 0.085}]
}

# Tap ring of width w, outer box given, with li over its whole length and
# m1 too when metal is set.  kind p is a p+ ring in the substrate, kind n an
# n+ ring in an n-well of its own.
proc draw::ring {kind x0 y0 x1 y1 {metal 1} {w 0.41}} {
    set sides [list \
        [list $x0 $y0 $x1 [expr {$y0 + $w}]] \
        [list $x0 [expr {$y1 - $w}] $x1 $y1] \
        [list $x0 $y0 [expr {$x0 + $w}] $y1] \
        [list [expr {$x1 - $w}] $y0 $x1 $y1]]
    set implant [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    foreach side $sides {
        foreach layer [list $implant li] {
            rect $layer {*}$side
        }
        if {$metal} {
            rect m1 {*}$side
        }
    }
    if {$kind eq "n"} {
        set over 0.25
        foreach side $sides {
            lassign $side a b c d
            rect nwell [expr {$a - $over}] [expr {$b - $over}] [expr {$c + $over}] [expr {$d + $over}]
        }
    }

    # Cuts stop short of the corners
    set inset [expr {($w - 0.17) / 2.0}]
    set end 0.6
    set cuts [list \
        [list [expr {$x0 + $end}] [expr {$y0 + $inset}] [expr {$x1 - $end}] [expr {$y0 + $w - $inset}]] \
        [list [expr {$x0 + $end}] [expr {$y1 - $w + $inset}] [expr {$x1 - $end}] [expr {$y1 - $inset}]] \
        [list [expr {$x0 + $inset}] [expr {$y0 + $end}] [expr {$x0 + $w - $inset}] [expr {$y1 - $end}]] \
        [list [expr {$x1 - $w + $inset}] [expr {$y0 + $end}] [expr {$x1 - $inset}] [expr {$y1 - $end}]]]
    foreach cut $cuts {
        rect $contact {*}$cut
        if {$metal} {
            rect viali {*}$cut
        }
    }
}

# Label on a layer, made a port when an index is given
proc draw::pin {net layer x0 y0 x1 y1 {index ""}} {
    box values [um $x0] [um $y0] [um $x1] [um $y1]
    label $net FreeSans 0 0 0 0 c $layer
    if {$index ne ""} {
        port make $index
    }
}

# Loads a cell and clears it, so that a cell saved by an earlier build is
# drawn afresh
proc draw::fresh {cell} {
    load $cell -silent
    box values -1000000 -1000000 1000000 1000000
    select area
    delete
    select clear
}

# =============================================================================
# range_cases.tcl  Known DC transfers for the output range tests
# =============================================================================
# Each transfer is sampled as the range bench sweeps it, 5 mV to 180 mV in
# 2.5 mV steps, and passes 0.9 V at 90 mV.

# anchor is the index of the sample at 90 mV
namespace eval range_cases {
    variable anchor 34
}

proc range_cases::inputs {} {
    set result {}
    for {set index 0} {$index <= 70} {incr index} {
        lappend result [expr {0.005 + $index * 0.0025}]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Cubic transfers
# -----------------------------------------------------------------------------
# out = 0.9 + sign (10 u - c u^3) with u = inp - 0.09. The gain's relative
# deviation is 0.3 c u^2, which reaches 0.1 % at u = edge when
# c = 1e-3 / (0.3 edge^2). A negative bend makes the gain rise away from the
# middle instead of falling.
proc range_cases::coefficient {edge bend} {
    return [expr {$bend * 1e-3 / (0.3 * $edge * $edge)}]
}

proc range_cases::cubic_out {u low high sign bend} {
    set edge [expr {$u < 0 ? $low : $high}]
    set c [coefficient $edge $bend]
    return [expr {0.9 + $sign * (10.0 * $u - $c * $u * $u * $u)}]
}

proc range_cases::cubic {low high {sign 1} {bend 1}} {
    set outputs [lmap input [inputs] {cubic_out [expr {$input - 0.09}] $low $high $sign $bend}]
    return [list [inputs] $outputs]
}

# Output at each edge, the low input's edge first
proc range_cases::cubic_edges {low high {sign 1} {bend 1}} {
    return [list [cubic_out $low $low $high $sign $bend] [cubic_out $high $low $high $sign $bend]]
}

# -----------------------------------------------------------------------------
# Flat gain with glitches
# -----------------------------------------------------------------------------
# Gain 10 except on the intervals that start at the given inputs, where it
# is 10 (1 - size). The output is built up from 0.9 V at 90 mV.
proc range_cases::glitched {glitches} {
    set inputs [inputs]
    set gains {}
    foreach i0 [lrange $inputs 0 end-1] {
        set gain 10.0
        foreach {start size} $glitches {
            if {abs($i0 - $start) < 1e-9} {
                set gain [expr {10.0 * (1.0 - $size)}]
            }
        }
        lappend gains $gain
    }
    variable anchor
    set outputs [lrepeat [llength $inputs] 0.0]
    lset outputs $anchor 0.9
    for {set index [expr {$anchor + 1}]} {$index < [llength $inputs]} {incr index} {
        set previous [expr {$index - 1}]
        lset outputs $index [expr {[lindex $outputs $previous] + [lindex $gains $previous] * 0.0025}]
    }
    for {set index [expr {$anchor - 1}]} {$index >= 0} {incr index -1} {
        lset outputs $index [expr {[lindex $outputs [expr {$index + 1}]] - [lindex $gains $index] * 0.0025}]
    }
    return [list $inputs $outputs]
}

# -----------------------------------------------------------------------------
# Tables as the bench writes them
# -----------------------------------------------------------------------------
proc range_cases::table {inputs outputs {reference {}}} {
    if {$reference eq ""} {
        set reference [lrepeat [llength $inputs] 0.078]
    }
    set lines [list " v-sweep v(inp) v(out) reference"]
    foreach input $inputs output $outputs value $reference {
        lappend lines [format " %.10e %.10e %.12e %.10e" $input $input $output $value]
    }
    return [join $lines \n]\n
}

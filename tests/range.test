# =============================================================================
# range.test  Unit tests of the output range measurement
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches lib waveform.tcl]
source [file join $root benches lib measure.tcl]
source [file join $here cases range_cases.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc figures {text} {
    set result [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict lappend result $name $value
    }
    return $result
}

# The post run in its own process on a folder that holds range.txt
proc post {folder} {
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    try {
        return [exec [info nameofexecutable] [file join $::root benches post range.tcl] 2>@1]
    } finally {
        if {$saved eq ""} {
            unset ::env(SIGNOFF_DIR)
        } else {
            set ::env(SIGNOFF_DIR) $saved
        }
    }
}

proc folder {name text} {
    set path [makeDirectory $name]
    makeFile $text range.txt $path
    return $path
}

proc range {inputs outputs} {
    set result [measure::linear_range $inputs $outputs 0.9 1e-3]
    return [list [dict get $result gain] [dict get $result low] [dict get $result high]]
}

# -----------------------------------------------------------------------------
# Known transfers
# -----------------------------------------------------------------------------
# The 0.1 % edges lie 50 mV below and 60 mV above 90 mV at the input, which
# puts them near 0.4 V and 1.5 V at the output. Twice the tolerance would
# move them to about 0.19 V and 1.75 V. The sampled slope at 0.9 V reads
# about 1e-6 of the gain away from 10, so the gain is held to 1e-4.
test range-cubic {the edges of a falling gain lie where it leaves 0.1 %} -body {
    lassign [range {*}[range_cases::cubic -0.05 0.06]] gain low high
    lassign [range_cases::cubic_edges -0.05 0.06] lowEdge highEdge
    list [near $gain 10.0 1e-4] [near $low $lowEdge 2e-3] [near $high $highEdge 2e-3] \
         [format %.3f $lowEdge] [format %.3f $highEdge]
} -result {1 1 1 0.400 1.500}

test range-sides {edges at other distances follow their own side} -body {
    lassign [range {*}[range_cases::cubic -0.07 0.03]] gain low high
    lassign [range_cases::cubic_edges -0.07 0.03] lowEdge highEdge
    list [near $low $lowEdge 2e-3] [near $high $highEdge 2e-3] [format %.2f $lowEdge] [format %.2f $highEdge]
} -result {1 1 0.20 1.20}

test range-rising {a gain that rises away from the middle gives the same edges} -body {
    lassign [range {*}[range_cases::cubic -0.05 0.06 1 -1]] gain low high
    lassign [range_cases::cubic_edges -0.05 0.06 1 -1] lowEdge highEdge
    list [near $gain 10.0 1e-4] [near $low $lowEdge 2e-3] [near $high $highEdge 2e-3]
} -result {1 1 1}

test range-inverting {an inverting transfer gives a negative gain and its edges in order} -body {
    lassign [range {*}[range_cases::cubic -0.05 0.06 -1]] gain low high
    lassign [range_cases::cubic_edges -0.05 0.06 -1] highEdge lowEdge
    list [near $gain -10.0 1e-4] [near $low $lowEdge 2e-3] [near $high $highEdge 2e-3] \
         [format %.3f $lowEdge] [format %.3f $highEdge]
} -result {1 1 1 0.300 1.400}

test range-tolerance {a tolerance twice as wide moves each edge by the square root of 2} -body {
    lassign [range_cases::cubic -0.05 0.06] inputs outputs
    set result [measure::linear_range $inputs $outputs 0.9 2e-3]
    list [near [dict get $result low] [expr {0.9 - 0.5 * sqrt(2)}] 3e-3] \
         [near [dict get $result high] [expr {0.9 + 0.6 * sqrt(2)}] 3e-3]
} -result {1 1}

# -----------------------------------------------------------------------------
# The nearest exit
# -----------------------------------------------------------------------------
# A glitch on the interval from 67.5 mV to 70 mV centres near 0.69 V, one
# from 42.5 mV to 45 mV near 0.44 V. The edge is the nearer glitch whichever
# of the two is the larger.
test range-near-small {a small glitch nearer the middle sets the edge before a large one} -body {
    lassign [range {*}[range_cases::glitched {0.0675 0.002 0.0425 0.02}]] gain low high
    list [expr {$low > 0.6875 && $low < 0.7125}] [near $gain 10.0 1e-9]
} -result {1 1}

test range-near-large {a large glitch nearer the middle sets the edge before a small one} -body {
    lassign [range {*}[range_cases::glitched {0.0675 0.02 0.0425 0.002}]] gain low high
    expr {$low > 0.6875 && $low < 0.7125}
} -result 1

test range-near-high {a glitch above the middle sets the high edge alone} -body {
    lassign [range {*}[range_cases::glitched {0.115 0.002 0.14 0.02}]] gain low high
    list [expr {$high > 1.1375 && $high < 1.1625}] [expr {$low < 0.07}]
} -result {1 1}

test range-bound {a gain inside the band to both ends returns the ends as bounds} -body {
    lassign [range_cases::glitched {}] inputs outputs
    set result [measure::linear_range $inputs $outputs 0.9 1e-3]
    list [format %.5f [dict get $result low]] [format %.5f [dict get $result high]] \
         [dict get $result low_bound] [dict get $result high_bound]
} -result {0.06250 1.78750 1 1}

# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------
test range-never {an output that never reaches 0.9 V fails} -body {
    lassign [range_cases::cubic -0.05 0.06] inputs outputs
    range $inputs [lmap output $outputs {expr {$output * 0.5}}]
} -returnCodes error -match glob -result {*never crosses 0.9*}

test range-backwards {an input that does not rise fails} -body {
    range {0.08 0.09 0.09 0.1} {0.8 0.9 0.9 1.0}
} -returnCodes error -match glob -result {*does not rise*}

test range-short {a transfer of two points fails} -body {
    range {0.08 0.1} {0.8 1.0}
} -returnCodes error -match glob -result {*three or more points*}

# -----------------------------------------------------------------------------
# The post on the bench's table
# -----------------------------------------------------------------------------
test post-figures {the post prints the gain and both edges once} -body {
    set found [figures [post [folder figures [range_cases::table {*}[range_cases::cubic -0.05 0.06]]]]]
    list [lsort [dict keys $found]] [format %.4f [dict get $found gain_mid]] \
         [near [dict get $found output_range_low] 0.40017 2e-3] \
         [near [dict get $found output_range_high] 1.4998 2e-3]
} -result {{gain_mid output_range_high output_range_low} 10.0000 1 1}

test post-bound {an edge beyond the sweep is printed with a note} -body {
    set text [post [folder bound [range_cases::table {*}[range_cases::cubic -0.09 0.06]]]]
    list [regexp -line {^note: .* output_range_low is a bound$} $text] \
         [regexp -line {^note: .* output_range_high} $text]
} -result {1 0}

test post-reference {a point where the reference is off fails} -body {
    lassign [range_cases::cubic -0.05 0.06] inputs outputs
    set reference [lrepeat [llength $inputs] 0.078]
    lset reference 50 1e-4
    post [folder reference [range_cases::table $inputs $outputs $reference]]
} -returnCodes error -match glob -result {*reference is off at an input of 0.13*}

test post-missing {a run that wrote no table fails} -body {
    post [makeDirectory missing]
} -returnCodes error -match glob -result {*no file*}

test post-garbled {a table with a garbled line fails} -body {
    set path [makeDirectory garbled]
    file copy -force [file join $here cases range_garbled.txt] [file join $path range.txt]
    post $path
} -returnCodes error -match glob -result {*not a number: 0.0999x*}

cleanupTests

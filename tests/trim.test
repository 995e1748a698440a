# =============================================================================
# trim.test  Unit tests of the tester's trim search
# =============================================================================

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tester trim.tcl]

# -----------------------------------------------------------------------------
# Amplifier stand-in
# -----------------------------------------------------------------------------
# out = gain * (vin + offset + direction * (code - 31.5) * step)
proc amplifier {gain offset step direction code vin} {
    return [expr {$gain * ($vin + $offset + $direction * ($code - 31.5) * $step)}]
}

proc expected {offset step direction} {
    # Code whose intercept is nearest zero, by brute force.
    set best 0
    set bestSize inf
    for {set code 0} {$code < 64} {incr code} {
        set size [expr {abs($offset + $direction * ($code - 31.5) * $step)}]
        if {$size < $bestSize - 1e-12} {
            set best $code
            set bestSize $size
        }
    }
    return $best
}

set step 0.22e-3

# -----------------------------------------------------------------------------
# Known offsets
# -----------------------------------------------------------------------------
test known-positive {a positive offset is nulled to the nearest code} -body {
    set result [trim::search [list amplifier 10.0 2.1e-3 $step 1]]
    list [dict get $result code] [expr {abs([dict get $result intercept]) <= $step / 2}]
} -result [list [expected 2.1e-3 $step 1] 1]

test known-negative {a negative offset moves the code the other way} -body {
    set result [trim::search [list amplifier 10.0 -3.25e-3 $step 1]]
    list [dict get $result code] [expr {abs([dict get $result intercept]) <= $step / 2}]
} -result [list [expected -3.25e-3 $step 1] 1]

test known-value {the code for 2.1 mV is exactly 22} -body {
    # x = 2.1 mV + (code - 31.5) 0.22 mV is nearest zero at code 22 (+0.01 mV)
    dict get [trim::search [list amplifier 10.0 2.1e-3 $step 1]] code
} -result 22

test reversed-dac {a DAC of the other sense is searched as well} -body {
    dict get [trim::search [list amplifier 10.0 2.1e-3 $step -1]] code
} -result 41

test intercept-value {the intercept is referred to the input} -body {
    set result [trim::search [list amplifier 10.0 2.1e-3 $step 1]]
    format %.3f [expr {[dict get $result intercept] * 1e3}]
} -result 0.010

test bisection-count {bisection reads far fewer codes than a sweep} -body {
    expr {[dict get [trim::search [list amplifier 10.0 1.0e-3 $step 1]] codes_read] <= 10}
} -result 1

# -----------------------------------------------------------------------------
# Ties, in both orders
# -----------------------------------------------------------------------------
test tie-rising {codes 31 and 32 tie, the lower is kept} -body {
    dict get [trim::search [list amplifier 10.0 0.0 $step 1]] code
} -result 31

test tie-falling {the same tie with the DAC of the other sense} -body {
    dict get [trim::search [list amplifier 10.0 0.0 $step -1]] code
} -result 31

test tie-shifted {a tie between 40 and 41 keeps 40} -body {
    # x = offset + (code - 31.5) step is -0.5 step at 40 and +0.5 step at 41
    dict get [trim::search [list amplifier 10.0 [expr {-9 * $step}] $step 1]] code
} -result 40

# -----------------------------------------------------------------------------
# Gain error of the divider
# -----------------------------------------------------------------------------
test gain-error {a 1 % gain error leaves the code of a known offset unchanged} -body {
    set exact [trim::search [list amplifier 10.0 1.7e-3 $step 1]]
    set off [trim::search [list amplifier 10.1 1.7e-3 $step 1]]
    list [dict get $off code] [expr {[dict get $off code] == [dict get $exact code]}] \
        [format %.3f [dict get $off slope]]
} -result [list [expected 1.7e-3 $step 1] 1 10.100]

# An amplifier whose gain grows by 0.2 % a code: the slope returned must be
# that of the chosen code, not of an end code or the last code read.
proc sloped {offset step code vin} {
    return [amplifier [expr {10.0 * (1.0 + 0.002 * $code)}] $offset $step 1 $code $vin]
}

test gain-of-code {the slope is that of the code kept} -body {
    set result [trim::search [list sloped 1.7e-3 $step]]
    set code [dict get $result code]
    list $code [format %.4f [dict get $result slope]] [format %.4f [expr {10.0 * (1.0 + 0.002 * $code)}]]
} -result [list 24 10.4800 10.4800]

test gain-error-single-point {a one-point reading would pick another code} -body {
    # out - 10 vin at 60 mV with gain 10.1 reads 0.6 mV more, about 0.27 steps
    set gain 10.1
    set best 0
    set bestSize inf
    for {set code 0} {$code < 64} {incr code} {
        set size [expr {abs([amplifier $gain 1.7e-3 $step 1 $code 0.06] - 10.0 * 0.06)}]
        if {$size < $bestSize} {
            set best $code
            set bestSize $size
        }
    }
    expr {$best != [expected 1.7e-3 $step 1]}
} -result 1

# -----------------------------------------------------------------------------
# Offsets beyond the range
# -----------------------------------------------------------------------------
test beyond-range {an offset beyond the range keeps the end code and says so} -body {
    set result [trim::search [list amplifier 10.0 20e-3 $step 1]]
    list [dict get $result code] [dict get $result in_range]
} -result {0 0}

# -----------------------------------------------------------------------------
# Bad readings
# -----------------------------------------------------------------------------
proc missing {code vin} { return "" }
proc garbled {code vin} { return "0.9O1" }
proc notanumber {code vin} { return "nan" }
proc broken {code vin} { error "no answer from the instrument" }
proc flat {code vin} { return 0.9 }

test missing-reading {an empty reading fails} -body {
    trim::search missing
} -returnCodes error -match glob -result {*not a number*}

test garbled-reading {a garbled reading fails} -body {
    trim::search garbled
} -returnCodes error -match glob -result {*not a number*}

test nan-reading {a nan reading fails} -body {
    trim::search notanumber
} -returnCodes error -match glob -result {*not a number*}

test failed-reading {a reader error fails} -body {
    trim::search broken
} -returnCodes error -match glob -result {*failed*}

test flat-reading {an output that does not follow the input fails} -body {
    trim::search flat
} -returnCodes error -match glob -result {*slope*}

cleanupTests

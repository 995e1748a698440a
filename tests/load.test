# =============================================================================
# load.test  Unit tests of the settling-against-load post
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here cases load_cases.tcl]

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

# The post run in its own process on a folder, as signoff runs it
proc post {folder} {
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    try {
        return [exec [info nameofexecutable] [file join $::root benches post settle_load.tcl] 2>@1]
    } finally {
        if {$saved eq ""} {
            unset ::env(SIGNOFF_DIR)
        } else {
            set ::env(SIGNOFF_DIR) $saved
        }
    }
}

proc case {name outTaus holdTaus capacitance cload args} {
    set folder [makeDirectory $name]
    load_cases::write $folder $outTaus $holdTaus $capacitance $cload {*}$args
    return $folder
}

set ln1000 [expr {log(1000.0)}]

# -----------------------------------------------------------------------------
# Settling times
# -----------------------------------------------------------------------------
test load-edges {each node and edge is timed from its own time constant} -body {
    set found [figures [post [case edges {40e-9 20e-9} {60e-9 25e-9} 3e-12 3e-12]]]
    list [near [dict get $found out_rise_ns] [expr {40 * $ln1000}] 1] \
         [near [dict get $found out_fall_ns] [expr {20 * $ln1000}] 1] \
         [near [dict get $found hold_rise_ns] [expr {60 * $ln1000}] 1] \
         [near [dict get $found hold_fall_ns] [expr {25 * $ln1000}] 1]
} -result {1 1 1 1}

test load-worst-hold {the capacitor's slow rise is the worst} -body {
    set found [figures [post [case hold {40e-9 20e-9} {60e-9 25e-9} 3e-12 3e-12]]]
    near [dict get $found settle_ns] [expr {60 * $ln1000}] 1
} -result 1

test load-worst-out {with the times swapped the output's slow fall is the worst} -body {
    set found [figures [post [case out {25e-9 60e-9} {20e-9 40e-9} 3e-12 3e-12]]]
    near [dict get $found settle_ns] [expr {60 * $ln1000}] 1
} -result 1

test load-count {every figure is printed once} -body {
    set found [figures [post [case count {40e-9 20e-9} {60e-9 25e-9} 3e-12 3e-12]]]
    list [lsort [dict keys $found]] [lsort -unique [lmap name [dict keys $found] {llength [dict get $found $name]}]]
} -result {{hold_fall_ns hold_pf hold_rise_ns out_fall_ns out_rise_ns settle_ns} 1}

# -----------------------------------------------------------------------------
# Capacitance
# -----------------------------------------------------------------------------
test load-capacitance {the charge over the capacitor's step gives its value} -body {
    set found [figures [post [case capacitance {40e-9 20e-9} {60e-9 25e-9} 3e-12 3e-12]]]
    near [dict get $found hold_pf] 3.0 0.01
} -result 1

test load-corner {a capacitor 12 % high, as at a slow corner, passes} -body {
    set found [figures [post [case corner {40e-9 20e-9} {60e-9 25e-9} 1.12e-12 1e-12]]]
    near [dict get $found hold_pf] 1.12 0.01
} -result 1

test load-half {a capacitor of half the asked value fails} -body {
    post [case half {40e-9 20e-9} {60e-9 25e-9} 1.5e-12 3e-12]
} -returnCodes error -match glob -result {*holds 1.5 pF, not 3 pF*}

test load-double {a capacitor of twice the asked value fails} -body {
    post [case double {40e-9 20e-9} {60e-9 25e-9} 4e-12 2e-12]
} -returnCodes error -match glob -result {*holds 4 pF, not 2 pF*}

# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------
test load-input {an input that moves by half the step fails} -body {
    post [case input {40e-9 20e-9} {60e-9 25e-9} 3e-12 3e-12 0.04]
} -returnCodes error -match glob -result {*input step*}

test load-missing {a run that wrote no waveform fails} -body {
    set folder [case missing {40e-9 20e-9} {60e-9 25e-9} 3e-12 3e-12]
    file delete [file join $folder settle_load.txt]
    post $folder
} -returnCodes error -match glob -result {*no file*}

test load-garbled {a parameter file without cload fails} -body {
    set folder [case garbled {40e-9 20e-9} {60e-9 25e-9} 3e-12 3e-12]
    makeFile "rise_at 5e-07\nfall_at 3.5e-06\nstop 6.5e-06" settle_load.params $folder
    post $folder
} -returnCodes error -match glob -result {*does not give cload*}

test load-garbled-line {a waveform line that is not a number fails} -body {
    set folder [case line {40e-9 20e-9} {60e-9 25e-9} 3e-12 3e-12]
    set channel [open [file join $folder settle_load.txt] a]
    puts $channel "6.5e-06 0.05 0.5 0.5 0.0q"
    close $channel
    post $folder
} -returnCodes error -match glob -result {*not a number*}

cleanupTests

# =============================================================================
# startup.test  Unit tests of the start-up bench's script
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Figures printed by a post script, name to values in printed order.
proc figures {text} {
    set result [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $text] {
        dict lappend result $name $value
    }
    return $result
}

# The post script in its own process on a folder, as signoff runs it.
proc post {folder} {
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    try {
        return [exec [info nameofexecutable] [file join $::root benches post startup.tcl] 2>@1]
    } finally {
        if {$saved eq ""} {
            unset ::env(SIGNOFF_DIR)
        } else {
            set ::env(SIGNOFF_DIR) $saved
        }
    }
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# -----------------------------------------------------------------------------
# Synthetic start-up
# -----------------------------------------------------------------------------
# Supply from 0 V to 1.8 V in 10 us, so it passes 1.62 V at 9 us. Each part
# is a first-order rise that starts there with its own time constant (0 is
# on from the start). A first-order rise enters a 1 % band after tau ln 100.
set params {
    target        0.08
    target_ctat   0.5
    target_pbias  0.8
    target_sink   0.7
    replica_amps  1e-6
    replica_volts 0.08
    tramp         1e-05
}

proc startup_folder {name taus {override {}}} {
    set folder [makeDirectory $name]
    set values [dict merge $::params $override]
    write [file join $folder startup.params] \
        [join [lmap {key value} $values {list $key $value}] \n]\n

    set targets [list [dict get $values target] [dict get $values target_ctat] \
                     [dict get $values target_pbias] [dict get $values target_sink]]
    set lines [list " time v(vdd) reference ctat pbias sink_gate"]
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * 10e-9}]
        set supply [expr {min(1.8, 1.8 * $time / 10e-6)}]
        set row [list $time $supply]
        foreach target $targets tau $taus {
            if {$tau == 0} {
                lappend row $target
            } elseif {$time <= 9e-6} {
                lappend row 0.0
            } else {
                lappend row [expr {$target * (1.0 - exp(-($time - 9e-6) / $tau))}]
            }
        }
        lappend lines [join [lmap field $row {format %.9e $field}] " "]
    }
    write [file join $folder startup.txt] [join $lines \n]\n
    return $folder
}

set ln100 [expr {log(100.0)}]

# -----------------------------------------------------------------------------
# Core bias
# -----------------------------------------------------------------------------
test bias-known {pbias and sink_gate are timed from 1.62 V in their own order} -body {
    set found [figures [post [startup_folder known {0 0 4e-6 1e-6}]]]
    lassign [dict get $found bias_t99_us] pbias sink
    list [near $pbias [expr {4 * $ln100}] 0.05] [near $sink [expr {1 * $ln100}] 0.05] \
         [dict get $found t99_us]
} -result {1 1 {0 0}}

test bias-swapped {a slow sink_gate and a fast pbias swap the figures} -body {
    set found [figures [post [startup_folder swapped {0 0 1e-6 4e-6}]]]
    lassign [dict get $found bias_t99_us] pbias sink
    list [near $pbias [expr {1 * $ln100}] 0.05] [near $sink [expr {4 * $ln100}] 0.05]
} -result {1 1}

test bias-reference {a fast core bias beside a slow reference leaves t99_us to the reference} -body {
    set found [figures [post [startup_folder reference {2e-6 0 0 0}]]]
    list [near [lindex [dict get $found t99_us] 0] [expr {2 * $ln100}] 0.05] \
         [dict get $found bias_t99_us]
} -result {1 {0 0}}

test bias-wrong-level {a sink_gate settling 5 % off its target runs to the end} -body {
    set folder [startup_folder level_off {0 0 0 1e-6}]
    write [file join $folder startup.params] \
        [join [lmap {key value} [dict replace $params target_sink 0.735] {list $key $value}] \n]\n
    set found [figures [post $folder]]
    near [lindex [dict get $found bias_t99_us] 1] 31.0 0.05
} -result 1

test bias-off {a target run with the core off fails} -body {
    post [startup_folder off {0 0 0 0} {target_pbias 0.01}]
} -returnCodes error -match glob -result {*pbias*the core is off*}

test bias-no-target {a parameter file without the sink_gate target fails} -body {
    set folder [startup_folder no_target {0 0 0 0}]
    write [file join $folder startup.params] [join [lmap {key value} [dict remove $params target_sink] {list $key $value}] \n]\n
    post $folder
} -returnCodes error -match glob -result {*target_sink*}

test bias-no-column {a waveform without pbias fails} -body {
    set folder [startup_folder no_column {0 0 0 0}]
    set channel [open [file join $folder startup.txt] r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    write [file join $folder startup.txt] \
        [join [lmap line $lines {join [lreplace [regexp -all -inline {\S+} $line] 4 4] " "}] \n]\n
    post $folder
} -returnCodes error -match glob -result {*no vector pbias*}

test bias-garbled {a waveform with a word among its numbers fails} -body {
    set folder [startup_folder garbled {0 0 0 0}]
    set channel [open [file join $folder startup.txt] a]
    puts $channel "4.001e-05 1.8 0.08 0.5 high 0.7"
    close $channel
    post $folder
} -returnCodes error -match glob -result {*not a number*}

cleanupTests

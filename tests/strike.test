# =============================================================================
# strike.test  Strike and split-strike posts on known waveforms
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]

proc post {script folder args} {
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    try {
        return [exec [info nameofexecutable] [file join $::root benches post $script] {*}$args 2>@1]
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

# out at level, jumping by height at 1 us and decaying with tau, back within
# 2 mV after tau ln(|height| / 2 mV)
proc wave {path level height tau {stop 3e-6}} {
    set lines [list " time v(out)"]
    for {set index 0} {$index <= round($stop / 1e-9)} {incr index} {
        set time [expr {$index * 1e-9}]
        set value [expr {$time < 1e-6 ? $level : $level + $height * exp(-($time - 1e-6) / $tau)}]
        lappend lines [format "%.9e %.12e" $time $value]
    }
    write $path [join $lines \n]\n
}

proc strike_folder {name outSet level {junctions {pair_p 0.1 100e-9 o1_n -0.2 300e-9}}} {
    set folder [makeDirectory $name]
    set params "strike_at 1e-06\nstop 3e-06\nout_set $outSet\n"
    set index 1
    foreach {junction height tau} $junctions {
        wave [file join $folder strike_$junction.txt] $level $height $tau
        append params "$junction $index\n"
        incr index
    }
    write [file join $folder strike.params] $params
    return $folder
}

proc dcc_folder {name outSet level} {
    set folder [makeDirectory $name]
    write [file join $folder dcc.params] "strike_at 1e-06\nout_set $outSet\n"
    foreach {run height} {single_p 0.2 split_p 0.05 single_m -0.1 split_m 0.04} {
        wave [file join $folder dcc_$run.txt] $level $height 100e-9
    }
    return $folder
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# -----------------------------------------------------------------------------
# Strike
# -----------------------------------------------------------------------------
test strike-known {recovery and peak of each junction} -body {
    set text [post strike.tcl [strike_folder good 1.3 1.3] 2]
    set recovery [regexp -all -inline -line {^recovery_ns = (\S+)} $text]
    list [near [lindex $recovery 1] [expr {100 * log(50.0)}] 1] \
         [near [lindex $recovery 3] [expr {300 * log(100.0)}] 1]
} -result {1 1}

test strike-dead {a flat out at 0 V fails} -body {
    post strike.tcl [strike_folder dead 0.9 0.0 {pair_p 0 100e-9 o1_n 0 100e-9}] 2
} -returnCodes error -match glob -result {*out sits at 0.0000 V before the strike, not at the deck's 0.9000 V*}

test strike-low {out at 0.8 V against a deck at 1.3 V fails} -body {
    post strike.tcl [strike_folder low 1.3 0.8 {pair_p 0 100e-9 o1_n 0 100e-9}] 2
} -returnCodes error -match glob -result {*out sits at 0.8000 V*}

test strike-near {out 40 mV from the deck's level passes} -body {
    regexp {recovery_ns} [post strike.tcl [strike_folder near 1.3 1.26] 2]
} -result 1

test strike-no-level {a parameter file without the deck's level fails} -body {
    set folder [strike_folder bare 1.3 1.3]
    write [file join $folder strike.params] "strike_at 1e-06\nstop 3e-06\npair_p 1\no1_n 2\n"
    post strike.tcl $folder 2
} -returnCodes error -match glob -result {*does not give out_set*}

test strike-missing {a junction without its waveform fails} -body {
    set folder [strike_folder missing 1.3 1.3]
    file delete [file join $folder strike_o1_n.txt]
    post strike.tcl $folder 2
} -returnCodes error -match glob -result {*no file*strike_o1_n.txt*}

test strike-count {a deck that strikes fewer junctions than named fails} -body {
    post strike.tcl [strike_folder short 1.3 1.3] 12
} -returnCodes error -match glob -result {*2 junctions were struck, not 12*}

# -----------------------------------------------------------------------------
# Split strike
# -----------------------------------------------------------------------------
test dcc-known {each side's split peak over its single peak} -body {
    set text [post dcc.tcl [dcc_folder good 0.9 0.9]]
    lmap {-> value} [regexp -all -inline -line {^peak_ratio_pct = (\S+)} $text] {format %.1f $value}
} -result {25.0 40.0}

test dcc-dead {a flat out at 0 V fails} -body {
    set folder [dcc_folder dead 0.9 0.0]
    foreach run {single_p split_p single_m split_m} {
        wave [file join $folder dcc_$run.txt] 0.0 0.0 100e-9
    }
    post dcc.tcl $folder
} -returnCodes error -match glob -result {*out sits at 0.0000 V*}

test dcc-away {out at 0.8 V against a deck at 1.3 V fails} -body {
    post dcc.tcl [dcc_folder away 1.3 0.8]
} -returnCodes error -match glob -result {*out sits at 0.8000 V*}

cleanupTests

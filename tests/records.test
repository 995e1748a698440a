# =============================================================================
# records.test  Unit tests of the record benches' scripts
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

# A post script run in its own process on a folder, as signoff runs it.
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

# -----------------------------------------------------------------------------
# Settling across the output range
# -----------------------------------------------------------------------------
# Step from vfrom to vto at 0.5 us and back at 3.5 us, each node a first-order
# approach that starts on the input edge. Time constants are given for the
# first and the second edge. A first-order step settles to 0.1 % in 6.908 tau.
proc range_folder {name vfrom vto outTaus holdTaus {inputScale 0.1}} {
    set folder [makeDirectory $name]
    set stepAt 0.5e-6
    set backAt 3.5e-6
    set stop 6.5e-6
    set lines [list " time v(inp) v(out) v(hold)"]
    for {set index 0} {$index <= 6500} {incr index} {
        set time [expr {$index * 1e-9}]
        if {$time <= $stepAt} {
            set level $vfrom
            set values [list $vfrom $vfrom]
        } elseif {$time <= $backAt} {
            set level $vto
            set values {}
            foreach tau [list [lindex $outTaus 0] [lindex $holdTaus 0]] {
                lappend values [expr {$vto + ($vfrom - $vto) * exp(-($time - $stepAt) / $tau)}]
            }
        } else {
            set level $vfrom
            set values {}
            foreach tau [list [lindex $outTaus 1] [lindex $holdTaus 1]] {
                lappend values [expr {$vfrom + ($vto - $vfrom) * exp(-($time - $backAt) / $tau)}]
            }
        }
        lappend lines [format "%.9e %.12e %.12e %.12e" $time [expr {$level * $inputScale}] {*}$values]
    }
    write [file join $folder settle_range.txt] [join $lines \n]\n
    write [file join $folder settle_range.params] \
        "step_at $stepAt\nback_at $backAt\nstop $stop\nvfrom $vfrom\nvto $vto\n"
    return $folder
}

set ln1000 [expr {log(1000.0)}]

test range-up {a step up to mid-scale names its first edge rise and times both nodes} -body {
    set found [figures [post settle_range.tcl [range_folder up 0.5 0.9 {40e-9 20e-9} {60e-9 25e-9}]]]
    list [near [dict get $found out_rise_ns] [expr {40 * $ln1000}] 1] \
         [near [dict get $found hold_rise_ns] [expr {60 * $ln1000}] 1] \
         [near [dict get $found lag_rise_ns] [expr {20 * $ln1000}] 1] \
         [near [dict get $found out_fall_ns] [expr {20 * $ln1000}] 1] \
         [near [dict get $found hold_fall_ns] [expr {25 * $ln1000}] 1] \
         [near [dict get $found lag_fall_ns] [expr {5 * $ln1000}] 1]
} -result {1 1 1 1 1 1}

test range-down {a step down to mid-scale names its first edge fall} -body {
    set found [figures [post settle_range.tcl [range_folder down 1.3 0.9 {40e-9 20e-9} {60e-9 25e-9}]]]
    list [near [dict get $found out_fall_ns] [expr {40 * $ln1000}] 1] \
         [near [dict get $found hold_fall_ns] [expr {60 * $ln1000}] 1] \
         [near [dict get $found out_rise_ns] [expr {20 * $ln1000}] 1] \
         [near [dict get $found hold_rise_ns] [expr {25 * $ln1000}] 1]
} -result {1 1 1 1}

test range-lead {a capacitor that settles first gives a negative lag} -body {
    set found [figures [post settle_range.tcl [range_folder lead 0.5 1.3 {40e-9 40e-9} {30e-9 40e-9}]]]
    list [near [dict get $found lag_rise_ns] [expr {-10 * $ln1000}] 1] \
         [near [dict get $found lag_fall_ns] 0 1]
} -result {1 1}

test range-small {a 10 mV step is judged against 10 uV} -body {
    set found [figures [post settle_range.tcl [range_folder small 0.895 0.905 {50e-9 50e-9} {50e-9 50e-9}]]]
    near [dict get $found out_rise_ns] [expr {50 * $ln1000}] 1
} -result 1

test range-count {every figure is printed once} -body {
    set found [figures [post settle_range.tcl [range_folder count 0.5 0.9 {40e-9 20e-9} {60e-9 25e-9}]]]
    lsort [dict keys [dict filter $found script {name values} {expr {[llength $values] == 1}}]]
} -result {hold_fall_ns hold_rise_ns lag_fall_ns lag_rise_ns out_fall_ns out_rise_ns}

test range-input {an input that moves by half the step asked for fails} -body {
    post settle_range.tcl [range_folder half 0.5 0.9 {40e-9 20e-9} {60e-9 25e-9} 0.05]
} -returnCodes error -match glob -result {*input step*}

test range-no-step {a step from a level to itself fails} -body {
    post settle_range.tcl [range_folder flat 0.9 0.9 {40e-9 20e-9} {60e-9 25e-9}]
} -returnCodes error -match glob -result {*input step*}

test range-missing {a run that wrote no waveform fails} -body {
    set folder [range_folder missing 0.5 0.9 {40e-9 20e-9} {60e-9 25e-9}]
    file delete [file join $folder settle_range.txt]
    post settle_range.tcl $folder
} -returnCodes error -match glob -result {*no file*}

test range-garbled {a parameter file without vto fails} -body {
    set folder [range_folder garbled 0.5 0.9 {40e-9 20e-9} {60e-9 25e-9}]
    write [file join $folder settle_range.params] "step_at 5e-07\nback_at 3.5e-06\nstop 6.5e-06\nvfrom 0.5\n"
    post settle_range.tcl $folder
} -returnCodes error -match glob -result {*does not give vto*}

# -----------------------------------------------------------------------------
# Strike sweep
# -----------------------------------------------------------------------------
# Each case is {junction charge height tau}: out sits at 0.5 V and jumps by
# height at 1 us, then decays with tau. Back within 2 mV after tau ln(|height|
# / 2 mV).
proc sweep_folder {name cases {stop 5e-6} {outSet 0.5}} {
    set folder [makeDirectory $name]
    set params "strike_at 1e-06\nstop $stop\nout_set $outSet\n"
    foreach one $cases {
        lassign $one junction charge height tau
        set lines [list " time v(out)"]
        for {set index 0} {$index <= round($stop / 1e-9)} {incr index} {
            set time [expr {$index * 1e-9}]
            set value [expr {$time < 1e-6 ? 0.5 : 0.5 + $height * exp(-($time - 1e-6) / $tau)}]
            lappend lines [format "%.9e %.12e" $time $value]
        }
        write [file join $folder strike_sweep_${junction}_$charge.txt] [join $lines \n]\n
        append params "${junction}_$charge $charge\n"
    }
    write [file join $folder strike_sweep.params] $params
    return $folder
}

set sweep {
    {pair_p 14.1e-15   0.010  50e-9}
    {pair_p 201.8e-15  0.100 100e-9}
    {o1_n   14.1e-15  -0.040 200e-9}
    {o1_n   201.8e-15 -0.200 300e-9}
}

test sweep-figures {recovery and peak follow their junction and charge} -body {
    set found [figures [post strike_sweep.tcl [sweep_folder sweep $sweep] 2 2]]
    set small [dict get $found recovery_14fc_ns]
    set large [dict get $found recovery_202fc_ns]
    list [near [lindex $small 0] [expr {50 * log(5.0)}] 1] \
         [near [lindex $small 1] [expr {200 * log(20.0)}] 1] \
         [near [lindex $large 0] [expr {100 * log(50.0)}] 1] \
         [near [lindex $large 1] [expr {300 * log(100.0)}] 1] \
         [lmap value [dict get $found peak_14fc_mv] {format %.2f $value}] \
         [lmap value [dict get $found peak_202fc_mv] {format %.2f $value}]
} -result {1 1 1 1 {10.00 40.00} {100.00 200.00}}

test sweep-order {cases written in the other order give the same figures} -body {
    set found [figures [post strike_sweep.tcl [sweep_folder reversed [lreverse $sweep]] 2 2]]
    set small [dict get $found recovery_14fc_ns]
    set large [dict get $found recovery_202fc_ns]
    list [near [lindex $small 0] [expr {200 * log(20.0)}] 1] \
         [near [lindex $small 1] [expr {50 * log(5.0)}] 1] \
         [near [lindex $large 0] [expr {300 * log(100.0)}] 1] \
         [near [lindex $large 1] [expr {100 * log(50.0)}] 1]
} -result {1 1 1 1}

test sweep-lines {each case's line names its junction and charge} -body {
    set text [post strike_sweep.tcl [sweep_folder lines $sweep] 2 2]
    regexp -inline -line {^junction o1_n +charge +201.8 fC.*$} $text
} -match regexp -result {peak +200.00 mV +back after +1381.[0-9] ns}

test sweep-open {a level still outside at the end of the run is marked} -body {
    set text [post strike_sweep.tcl [sweep_folder open {{pair_p 538.2e-15 0.5 10e-6}}] 1 1]
    list [dict get [figures $text] recovery_538fc_ns] [regexp {still outside} $text]
} -result {4000 1}

test sweep-count {a junction short of a charge fails} -body {
    post strike_sweep.tcl [sweep_folder short [lrange $sweep 0 2]] 2 2
} -returnCodes error -match glob -result {*took 1 charges, not 2*}

test sweep-junctions {fewer junctions than the deck strikes fail} -body {
    post strike_sweep.tcl [sweep_folder few [lrange $sweep 0 1]] 2 2
} -returnCodes error -match glob -result {*1 junctions were struck, not 2*}

test sweep-missing {a case without its waveform fails} -body {
    set folder [sweep_folder lost $sweep]
    file delete [file join $folder strike_sweep_o1_n_14.1e-15.txt]
    post strike_sweep.tcl $folder 2 2
} -returnCodes error -match glob -result {*no file*}

test sweep-garbled {a case that names no charge fails} -body {
    set folder [sweep_folder garbled $sweep]
    write [file join $folder strike_sweep.params] "strike_at 1e-06\nstop 5e-06\nout_set 0.5\npair_p 14.1e-15\n"
    post strike_sweep.tcl $folder 1 1
} -returnCodes error -match glob -result {*does not name a junction and its charge*}

test sweep-level {out away from the deck's level before the strike fails} -body {
    post strike_sweep.tcl [sweep_folder away $sweep 5e-6 0.9] 2 2
} -returnCodes error -match glob -result {*out sits at 0.5000 V before the strike, not at the deck's 0.9000 V*}

test sweep-arguments {a post without the deck's counts fails} -body {
    post strike_sweep.tcl [sweep_folder bare $sweep]
} -returnCodes error -match glob -result {*give the number*}

# -----------------------------------------------------------------------------
# Inner nodes under the dcc strikes
# -----------------------------------------------------------------------------
# Every node flat at its level, and a triangle 2 ns wide at its base on out
# and on the tail, of the given heights and delays after the strike at 1 us.
set nodeLevels {out 0.9 tail 1.0 fold_p 0.22 fold_m 0.22 mir 0.6 o1 0.68 inp 0.09 fb 0.09}

proc nodes_folder {name runs {params "strike_at 1e-06\ntailcap 2e-12\nfoldcap 1.8e-12\nffcap 5e-13\ngatecap 1e-12\n"}} {
    set folder [makeDirectory $name]
    foreach {run outHeight outDelay tailHeight} $runs {
        set lines [list " time [dict keys $::nodeLevels]"]
        for {set index 0} {$index <= 3500} {incr index} {
            set time [expr {0.7e-6 + $index * 0.1e-9}]
            set row [list [format %.10e $time]]
            dict for {node level} $::nodeLevels {
                set value $level
                set bump [dict create out [list $outHeight $outDelay] tail [list $tailHeight 1e-9]]
                if {[dict exists $bump $node]} {
                    lassign [dict get $bump $node] height delay
                    set distance [expr {abs($time - 1e-6 - $delay)}]
                    if {$distance < 1e-9} {
                        set value [expr {$level + $height * (1 - $distance / 1e-9)}]
                    }
                }
                lappend row [format %.9e $value]
            }
            lappend lines [join $row " "]
        }
        write [file join $folder dccnodes_$run.txt] [join $lines \n]\n
    }
    write [file join $folder dccnodes.params] $params
    return $folder
}

set nodeRuns {single_p -0.1 3e-9 -1.0  split_p -0.03 1.5e-9 -1.2  single_m 0.05 3e-9 -1.0  split_m -0.04 2e-9 -1.2}

test nodes-ratio {the split peak over the single peak on each side} -body {
    set found [dict get [figures [post dccnodes.tcl [nodes_folder ratio $nodeRuns]]] peak_ratio_pct]
    list [near [lindex $found 0] 30 0.01] [near [lindex $found 1] 80 0.01]
} -result {1 1}

test nodes-swapped {the sides' figures follow their own runs} -body {
    set runs {single_p 0.05 3e-9 -1.0  split_p -0.04 2e-9 -1.2  single_m -0.1 3e-9 -1.0  split_m -0.03 2e-9 -1.2}
    set found [dict get [figures [post dccnodes.tcl [nodes_folder swapped $runs]]] peak_ratio_pct]
    list [near [lindex $found 0] 80 0.01] [near [lindex $found 1] 30 0.01]
} -result {1 1}

test nodes-excursion {a node's peak is printed with its sign, time and value at out's peak} -body {
    set text [post dccnodes.tcl [nodes_folder excursion $nodeRuns]]
    set lines [regexp -all -inline -line {^  tail .*$} $text]
    list [llength $lines] \
        [string match {*peak  -1000.00 mV at     1.00 ns  at the peak of out     +0.00 mV} [lindex $lines 0]] \
        [string match {*peak  -1200.00 mV at     1.00 ns  at the peak of out   -600.00 mV} [lindex $lines 1]] \
        [string match {*tail capacitor 2 pF*} $text] \
        [string match {*fold capacitors added 1.8 pF each*} $text] \
        [string match {*feedback capacitor 0.5 pF*} $text] \
        [string match {*gate capacitor 1 pF*} $text]
} -result {4 1 1 1 1 1 1}

test nodes-still {a single strike that moves nothing fails} -body {
    post dccnodes.tcl [nodes_folder still {single_p 0 3e-9 -1.0  split_p -0.03 2e-9 -1.2  single_m 0.05 3e-9 -1.0  split_m -0.04 2e-9 -1.2}]
} -returnCodes error -match glob -result {*single strike on fold_p moved out by less than 0.1 mV*}

test nodes-missing {a run without its waveform fails} -body {
    set folder [nodes_folder lost $nodeRuns]
    file delete [file join $folder dccnodes_split_m.txt]
    post dccnodes.tcl $folder
} -returnCodes error -match glob -result {*no file*}

test nodes-garbled {a parameter file without the tail capacitor fails} -body {
    post dccnodes.tcl [nodes_folder garbled $nodeRuns "strike_at 1e-06\n"]
} -returnCodes error -match glob -result {*does not give tailcap*}

test nodes-garbled-feedback {a parameter file without the feedback capacitor fails} -body {
    post dccnodes.tcl [nodes_folder unfed $nodeRuns "strike_at 1e-06\ntailcap 0\nfoldcap 0\ngatecap 0\n"]
} -returnCodes error -match glob -result {*does not give ffcap*}

cleanupTests

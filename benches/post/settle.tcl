# =============================================================================
# settle.tcl  Settling time and gain from the step response
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib waveform.tcl]
source [file join $root benches lib measure.tcl]

set folder $::env(SIGNOFF_DIR)
set wave [waveform::read [file join $folder settle.txt]]
set times [waveform::scale $wave]
set edges [waveform::params [file join $folder settle.params] rise_at fall_at stop]
dict with edges {}

# settled levels over the last 100 ns of each phase
set window 100e-9
set fraction 1e-3

set levels [measure::levels $wave {v(inp) v(out) v(hold)} [list $rise_at $fall_at] $window]
dict for {node pair} $levels {
    lassign $pair level_low level_high
    dict set low $node $level_low
    dict set high $node $level_high
}

# settling on out and on the capacitor, both edges
set step [expr {[dict get $high v(out)] - [dict get $low v(out)]}]
foreach node {v(out) v(hold)} {
    set values [waveform::column $wave $node]
    lassign [measure::settling $times $values $rise_at $fall_at $step $fraction $window] rise
    lassign [measure::settling $times $values $fall_at $stop [expr {-$step}] $fraction $window] fall
    measure::figure settle_ns [expr {$rise * 1e9}]
    measure::figure settle_ns [expr {$fall * 1e9}]
}

set input [expr {[dict get $high v(inp)] - [dict get $low v(inp)]}]
if {abs($input) < 1e-3} {
    error "settle: the input step is missing ($input V)"
}
measure::figure gain [expr {$step / $input}]

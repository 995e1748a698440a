# =============================================================================
# settle_load.tcl  Settling against the hold capacitance
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib waveform.tcl]
source [file join $root benches lib measure.tcl]

set folder $::env(SIGNOFF_DIR)
set wave [waveform::read [file join $folder settle_load.txt]]
set times [waveform::scale $wave]
set params [waveform::params [file join $folder settle_load.params] rise_at fall_at stop cload]
dict with params {}

# settled levels over the last 100 ns of each phase
set window 100e-9
set fraction 1e-3

set levels [measure::levels $wave {v(inp) v(out) v(hold)} [list $rise_at $fall_at] $window]
dict for {node pair} $levels {
    lassign $pair level_low level_high
    dict set low $node $level_low
    dict set high $node $level_high
}

set input [expr {[dict get $high v(inp)] - [dict get $low v(inp)]}]
if {abs($input - 0.08) > 0.008} {
    error "settle_load: the input step is $input V, not 0.08 V"
}

# simulated capacitance
# Charge into the plate over the rising phase against the plate's step. The
# kit's capacitor corners move it by 12 % at most, so a capacitor more than
# 15 % away from cload was sized wrongly.
set charge [expr {[measure::mean $times [waveform::column $wave charging] $rise_at $fall_at] * ($fall_at - $rise_at)}]
set swing [expr {[dict get $high v(hold)] - [dict get $low v(hold)]}]
if {$swing <= 0} {
    error "settle_load: the hold capacitor did not rise ($swing V)"
}
set capacitance [expr {$charge / $swing}]
if {abs($capacitance / $cload - 1.0) > 0.15} {
    error "settle_load: the hold capacitor holds [format %.3g [expr {$capacitance * 1e12}]] pF, not [format %.3g [expr {$cload * 1e12}]] pF"
}
measure::figure hold_pf [expr {$capacitance * 1e12}]

# settling on out and on the capacitor, both edges
set step [expr {[dict get $high v(out)] - [dict get $low v(out)]}]
set edges [list rise $rise_at $fall_at $step fall $fall_at $stop [expr {-$step}]]
set worst 0.0
foreach node {out hold} {
    set values [waveform::column $wave v($node)]
    foreach {name start end size} $edges {
        lassign [measure::settling $times $values $start $end $size $fraction $window] time
        measure::figure ${node}_${name}_ns [expr {$time * 1e9}]
        set worst [expr {max($worst, $time)}]
    }
}
measure::figure settle_ns [expr {$worst * 1e9}]

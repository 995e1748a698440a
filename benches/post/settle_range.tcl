# =============================================================================
# settle_range.tcl  Settling of both edges on out and hold
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib waveform.tcl]
source [file join $root benches lib measure.tcl]

set folder $::env(SIGNOFF_DIR)
set wave [waveform::read [file join $folder settle_range.txt]]
set times [waveform::scale $wave]
set params [waveform::params [file join $folder settle_range.params] step_at back_at stop vfrom vto]
dict with params {}

# settled levels over the last 100 ns of each phase
set window 100e-9
set fraction 1e-3

set levels [measure::levels $wave {v(inp) v(out)} [list $step_at $back_at] $window]
dict for {node pair} $levels {
    lassign $pair level_before level_after
    dict set before $node $level_before
    dict set after $node $level_after
}

# The 10 mV step moves the input by only 1 mV, so the input is checked
# against the step asked for rather than against a fixed floor.
set input [expr {[dict get $after v(inp)] - [dict get $before v(inp)]}]
set expected [expr {($vto - $vfrom) / 10.0}]
if {$expected == 0 || abs($input - $expected) > 0.1 * abs($expected)} {
    error "settle_range: the input step is $input V, not $expected V"
}

# edges named by direction
set step [expr {[dict get $after v(out)] - [dict get $before v(out)]}]
set names [expr {$vto > $vfrom ? {rise fall} : {fall rise}}]
set edges [list [lindex $names 0] $step_at $back_at $step \
                [lindex $names 1] $back_at $stop    [expr {-$step}]]

# settling on out and on the capacitor, and the lag between them
foreach {name start end size} $edges {
    foreach node {out hold} {
        set values [waveform::column $wave v($node)]
        lassign [measure::settling $times $values $start $end $size $fraction $window] time
        dict set settled $node $time
        measure::figure ${node}_${name}_ns [expr {$time * 1e9}]
    }
    measure::figure lag_${name}_ns [expr {([dict get $settled hold] - [dict get $settled out]) * 1e9}]
}

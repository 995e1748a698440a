# =============================================================================
# range.tcl  Output range of the closed-loop DC transfer
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib waveform.tcl]
source [file join $root benches lib measure.tcl]

set folder $::env(SIGNOFF_DIR)
set wave [waveform::read [file join $folder range.txt]]
set inputs [waveform::column $wave v(inp)]
set outputs [waveform::column $wave v(out)]
set reference [waveform::column $wave reference]

set level 0.9
set tolerance 1e-3

# reference on through the sweep
# Each point is solved afresh by gmin stepping, which could land on the
# reference's zero-current state, so every point is checked. rtop sits at
# 62 mV to 104 mV over the corners when the reference is on.
set floor 0.02
foreach input $inputs value $reference {
    if {$value < $floor} {
        error "range: the reference is off at an input of $input V (rtop at $value V)"
    }
}

# gain and range
set result [measure::linear_range $inputs $outputs $level $tolerance]
measure::figure gain_mid          [dict get $result gain]
measure::figure output_range_low  [dict get $result low]
measure::figure output_range_high [dict get $result high]

foreach side {low high} {
    if {[dict get $result ${side}_bound]} {
        puts "note: the gain stays within the band to the end of the sweep, so output_range_$side is a bound"
    }
}

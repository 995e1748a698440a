# =============================================================================
# loop.tcl  Phase margin and crossover from Tian's two runs
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib waveform.tcl]
source [file join $root benches lib measure.tcl]

set folder $::env(SIGNOFF_DIR)
set hold $::env(SIGNOFF_VHOLD)

# The output must sit at the held level, or the margins belong to another
# operating point.
set out [dict get [waveform::params [file join $folder loop.params] out] out]
if {abs($out - $hold) > 0.1} {
    error "loop: out sits at $out V, not at the held $hold V"
}

lassign [measure::tian_runs [file join $folder loop_voltage.txt] [file join $folder loop_current.txt]] \
    frequencies gains
set result [measure::margins $frequencies $gains]

measure::figure pm_deg        [dict get $result pm_deg]
measure::figure ugf_mhz       [expr {[dict get $result ugf_hz] * 1e-6}]
measure::figure gm_db         [dict get $result gm_db]
measure::figure loop_gain_db  [dict get $result dc_db]
if {[dict exists $result gm_bound]} {
    puts "note: phase stays above -180 deg up to 1 GHz, so gm_db is a lower bound"
}

# =============================================================================
# startup.tcl  Start-up time of the reference after 1.62 V
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib waveform.tcl]
source [file join $root benches lib measure.tcl]

set folder $::env(SIGNOFF_DIR)
set params [waveform::params [file join $folder startup.params] target target_ctat target_pbias target_sink \
                replica_amps replica_volts]
dict with params {}
if {$replica_amps <= 0} {
    error "startup: the replica resistor carries no current"
}
set resistance [expr {$replica_volts / $replica_amps}]

set wave [waveform::read [file join $folder startup.txt]]
set times [waveform::scale $wave]
set supply [waveform::column $wave v(vdd)]
set reference [waveform::column $wave reference]
set ctat [waveform::column $wave ctat]
set pbias [waveform::column $wave pbias]
set sinkGate [waveform::column $wave sink_gate]

# The reference must be on in the target run, or every later figure is wrong.
if {$target / $resistance < 0.1e-6} {
    error "startup: the target run has the reference off ([expr {$target / $resistance * 1e6}] uA)"
}

set ready [measure::crossing $times $supply 1.62 0]
puts [format "supply at 1.62 V after %.3f us, run ends %.3f us later" \
          [expr {$ready * 1e6}] [expr {([lindex $times end] - $ready) * 1e6}]]

# The output current is 0.5 I + 2 V_GS/R, so it is within 1 % once both
# parts are; each part's time is printed and judged.
measure::figure t99_us [expr {[measure::startup $times $reference $target 0.01 $ready] * 1e6}]
measure::figure t99_us [expr {[measure::startup $times $ctat $target_ctat 0.01 $ready] * 1e6}]
measure::figure iref_ua [expr {$target / $resistance * 1e6}]

# core bias, pbias below vdd and sink_gate above vss
foreach {name target} [list pbias $target_pbias sink_gate $target_sink] {
    if {$target < 0.2} {
        error "startup: the target run has $name at [format %.3f $target] V, the core is off"
    }
}
measure::figure bias_t99_us [expr {[measure::startup $times $pbias $target_pbias 0.01 $ready] * 1e6}]
measure::figure bias_t99_us [expr {[measure::startup $times $sinkGate $target_sink 0.01 $ready] * 1e6}]

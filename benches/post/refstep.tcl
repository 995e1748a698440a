# =============================================================================
# refstep.tcl  Recovery and ringing of the reference after a supply step
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib waveform.tcl]
source [file join $root benches lib measure.tcl]

set folder $::env(SIGNOFF_DIR)
set params [waveform::params [file join $folder refstep.params] first second stop]
dict with params {}
set wave [waveform::read [file join $folder refstep.txt]]
set times [waveform::scale $wave]

# Both parts of the output current (0.5 I across rtop, 2 V_GS/R across ctat)
# on both edges. The settled level is the mean of the last 2 us of each step.
set window 2e-6
foreach part {reference ctat} {
    set values [waveform::column $wave $part]
    foreach edge [list $first $second] end [list $second $stop] {
        set final [measure::mean $times $values [expr {$end - $window}] $end]
        if {$final < 0.01} {
            error "refstep: the reference is off ($part at $final V)"
        }
        lassign [measure::kick $times $values $final $edge $end] back ring
        puts [format "%-9s edge at %5.1f us  back within 1 %% after %7.3f us  ringing %5.1f %%" \
                  $part [expr {$edge * 1e6}] [expr {$back * 1e6}] $ring]
        measure::figure recovery_us [expr {$back * 1e6}]
        measure::figure ring_pct $ring
    }
}

# =============================================================================
# strike.tcl  Recovery and peak error after each strike
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib waveform.tcl]
source [file join $root benches lib measure.tcl]

set folder $::env(SIGNOFF_DIR)
set params [waveform::params [file join $folder strike.params] strike_at stop out_set]
set strikeAt [dict get $params strike_at]
set outSet [dict get $params out_set]
set junctions [dict keys [dict remove $params strike_at stop out_set]]
# The deck's junction count is the script's argument (16 for the strike bench).
if {$argc != 1 || ![string is integer -strict [lindex $argv 0]]} {
    error "strike: give the number of junctions that the deck strikes"
}
set expected [lindex $argv 0]
if {[llength $junctions] != $expected} {
    error "strike: [llength $junctions] junctions were struck, not $expected"
}

# back within 2 mV of the level held over the 200 ns before the strike
foreach junction $junctions {
    set wave [waveform::read [file join $folder strike_$junction.txt]]
    lassign [measure::recovery [waveform::scale $wave] [waveform::column $wave v(out)] \
                 $strikeAt 2e-3 200e-9] back peak level
    measure::at_level $level $outSet
    puts [format "junction %-9s level %.4f V  peak %7.2f mV  back after %7.1f ns" \
              $junction $level [expr {$peak * 1e3}] [expr {$back * 1e9}]]
    measure::figure recovery_ns [expr {$back * 1e9}]
    measure::figure peak_mv [expr {$peak * 1e3}]
}

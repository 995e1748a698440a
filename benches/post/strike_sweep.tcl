# =============================================================================
# strike_sweep.tcl  Recovery and peak error against strike charge
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib waveform.tcl]
source [file join $root benches lib measure.tcl]

# The deck's junction and charge counts are the script's arguments.
if {$argc != 2 || ![string is integer -strict [lindex $argv 0]]
        || ![string is integer -strict [lindex $argv 1]]} {
    error "strike_sweep: give the number of junctions and of charges that the deck strikes"
}
lassign $argv junctionCount chargeCount

set folder $::env(SIGNOFF_DIR)
set params [waveform::params [file join $folder strike_sweep.params] strike_at stop out_set]
set strikeAt [dict get $params strike_at]
set outSet [dict get $params out_set]

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------
# Each case is written as "JUNCTION_CHARGE CHARGE", the charge in coulombs.
set cases [dict create]
dict for {key charge} [dict remove $params strike_at stop out_set] {
    if {![regexp {^(\w+)_([^_]+)$} $key -> junction text]
            || ![string is double -strict $text] || $text != $charge || $charge <= 0} {
        error "strike_sweep: the case $key does not name a junction and its charge"
    }
    dict lappend cases $junction [list $charge $key]
}

if {[dict size $cases] != $junctionCount} {
    error "strike_sweep: [dict size $cases] junctions were struck, not $junctionCount"
}
set charges {}
dict for {junction struck} $cases {
    set these [lsort -real [lmap one $struck {lindex $one 0}]]
    if {[llength $these] != $chargeCount} {
        error "strike_sweep: $junction took [llength $these] charges, not $chargeCount"
    }
    if {$charges eq {}} {
        set charges $these
    } elseif {$these ne $charges} {
        error "strike_sweep: $junction took other charges than the first junction"
    }
}

# -----------------------------------------------------------------------------
# Recovery within 2 mV of the level held over the 200 ns before the strike
# -----------------------------------------------------------------------------
dict for {junction struck} $cases {
    foreach one [lsort -real -index 0 $struck] {
        lassign $one charge key
        set wave [waveform::read [file join $folder strike_sweep_$key.txt]]
        set times [waveform::scale $wave]
        lassign [measure::recovery $times [waveform::column $wave v(out)] $strikeAt 2e-3 200e-9] \
            back peak level
        measure::at_level $level $outSet

        # A run that ends outside the band gives its own length, a lower
        # bound that is marked as such.
        set open [expr {$back >= [lindex $times end] - $strikeAt}]
        set femto [expr {$charge * 1e15}]
        puts [format "junction %-9s charge %6.1f fC  level %.4f V  peak %8.2f mV  back after %7.1f ns%s" \
                  $junction $femto $level [expr {$peak * 1e3}] [expr {$back * 1e9}] \
                  [expr {$open ? "  (still outside when the run ends)" : ""}]]

        set label [format %.0f $femto]
        measure::figure recovery_${label}fc_ns [expr {$back * 1e9}]
        measure::figure peak_${label}fc_mv [expr {$peak * 1e3}]
    }
}

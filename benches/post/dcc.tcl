# =============================================================================
# dcc.tcl  Peak error of the split strike against one drain
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib waveform.tcl]
source [file join $root benches lib measure.tcl]

set folder $::env(SIGNOFF_DIR)
set params [waveform::params [file join $folder dcc.params] strike_at out_set]
set strikeAt [dict get $params strike_at]

proc peak_of {folder run strikeAt outSet} {
    set wave [waveform::read [file join $folder dcc_$run.txt]]
    lassign [measure::recovery [waveform::scale $wave] [waveform::column $wave v(out)] \
                 $strikeAt 2e-3 200e-9] back peak level
    measure::at_level $level $outSet
    return $peak
}

# Sharing is assumed, not extracted, so the ratio is an estimate.
foreach side {p m} {
    set single [peak_of $folder single_$side $strikeAt [dict get $params out_set]]
    set split [peak_of $folder split_$side $strikeAt [dict get $params out_set]]
    if {$single <= 0} {
        error "dcc: the single strike on fold_$side moved nothing"
    }
    puts [format "side %s  single %.2f mV  split %.2f mV (estimate)" $side [expr {$single * 1e3}] [expr {$split * 1e3}]]
    measure::figure peak_ratio_pct [expr {100.0 * $split / $single}]
}

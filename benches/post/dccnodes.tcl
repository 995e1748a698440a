# =============================================================================
# dccnodes.tcl  Node excursions and peak ratio of the dcc strikes
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib waveform.tcl]
source [file join $root benches lib measure.tcl]

set folder $::env(SIGNOFF_DIR)
set params [waveform::params [file join $folder dccnodes.params] strike_at tailcap foldcap ffcap gatecap]
set strikeAt [dict get $params strike_at]
set nodes {out tail fold_p fold_m mir o1 inp fb}
set window 200e-9
set guard 1e-9

puts [format "tail capacitor %.3g pF" [expr {[dict get $params tailcap] * 1e12}]]
puts [format "fold capacitors added %.3g pF each" [expr {[dict get $params foldcap] * 1e12}]]
puts [format "feedback capacitor %.3g pF" [expr {[dict get $params ffcap] * 1e12}]]
puts [format "gate capacitor %.3g pF" [expr {[dict get $params gatecap] * 1e12}]]

# Each node against its mean over the window that ends 1 ns before the
# strike, the same level that the dcc bench takes for out.
proc excursions {folder run strikeAt nodes window guard} {
    set wave [waveform::read [file join $folder dccnodes_$run.txt]]
    set times [waveform::scale $wave]
    set result [dict create]
    foreach node $nodes {
        set values [waveform::column $wave $node]
        set level [measure::mean $times $values [expr {$strikeAt - $guard - $window}] \
                       [expr {$strikeAt - $guard}]]
        lassign [measure::excursion $times $values $level $strikeAt] peak when
        dict set result $node [list $level $peak $when $values]
    }

    set outPeakAt [lindex [dict get $result out] 2]
    puts "run $run"
    foreach node $nodes {
        lassign [dict get $result $node] level peak when values
        set atOut [expr {[measure::at $times $values $outPeakAt] - $level}]
        puts [format "  %-7s level %7.4f V  peak %+9.2f mV at %8.2f ns  at the peak of out %+9.2f mV" \
                  $node $level [expr {$peak * 1e3}] [expr {($when - $strikeAt) * 1e9}] [expr {$atOut * 1e3}]]
    }
    return [expr {abs([lindex [dict get $result out] 1])}]
}

# Sharing is assumed, not extracted, so the ratio is an estimate.
foreach side {p m} {
    set single [excursions $folder single_$side $strikeAt $nodes $window $guard]
    set split [excursions $folder split_$side $strikeAt $nodes $window $guard]
    if {$single < 1e-4} {
        error "dccnodes: the single strike on fold_$side moved out by less than 0.1 mV"
    }
    puts [format "side %s  single %.2f mV  split %.2f mV (estimate)" $side [expr {$single * 1e3}] [expr {$split * 1e3}]]
    measure::figure peak_ratio_pct [expr {100.0 * $split / $single}]
}

# =============================================================================
# psrr.tcl  Supply rejection referred to the input
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib waveform.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib spectrum.tcl]

set folder $::env(SIGNOFF_DIR)

# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------
set params [waveform::params [file join $folder psrr.params] out supply_dc input_dc]
dict with params {}
if {abs($out - 0.9) > 0.05} {
    error "psrr: out sits at $out V instead of 0.9 V"
}

# -----------------------------------------------------------------------------
# Gains from the supply and from the input
# -----------------------------------------------------------------------------
set supply [spectrum::load [file join $folder psrr_supply.txt] v(hold) v(vdd)]
set input [spectrum::load [file join $folder psrr_input.txt] v(hold) v(inp)]
set frequencies [waveform::scale $supply]
if {$frequencies ne [waveform::scale $input]} {
    error "psrr: the two runs have other frequencies"
}
if {abs([lindex $frequencies 0] - 1.0) > 1e-6 || abs([lindex $frequencies end] / 1e9 - 1.0) > 1e-6} {
    error "psrr: the sweep runs from [lindex $frequencies 0] Hz to [lindex $frequencies end] Hz, not 1 Hz to 1 GHz"
}

# Each gain from the supply is printed as it reaches the hold capacitor
# (hold_supply) and referred to the input (psrr). Past the closed loop's
# bandwidth the gain from the input falls, so the referred figure would rise
# to the end of the sweep. Its worst is taken within that bandwidth.
set fromSupply [spectrum::transfer $supply v(hold) v(vdd)]
set fromInput [spectrum::transfer $input v(hold) v(inp)]
set curves [dict create \
    psrr        [spectrum::referred_db $fromSupply $fromInput] \
    hold_supply [spectrum::db $fromSupply]]
set levels [dict create \
    psrr        [spectrum::referred_db [list [expr {abs($supply_dc)}]] [list [expr {abs($input_dc)}]]] \
    hold_supply [spectrum::db [list [expr {abs($supply_dc)}]]]]

set band [spectrum::band $frequencies $fromInput]
measure::figure closed_loop_mhz [expr {[lindex $frequencies [expr {$band - 1}]] * 1e-6}]

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
dict for {prefix curve} $curves {
    measure::figure ${prefix}_dc_db [lindex [dict get $levels $prefix] 0]
    foreach {name frequency} {1k 1e3 100k 1e5 1m 1e6} {
        measure::figure ${prefix}_${name}_db [spectrum::at $frequencies $curve $frequency]
    }
    set last [expr {$prefix eq "psrr" ? $band - 1 : "end"}]
    lassign [spectrum::worst [lrange $frequencies 0 $last] [lrange $curve 0 $last]] worst frequency
    measure::figure ${prefix}_worst_db $worst
    measure::figure ${prefix}_worst_mhz [expr {$frequency * 1e-6}]
}

# =============================================================================
# noise.tcl  Output noise, input density and noise sources
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib waveform.tcl]
source [file join $root benches lib spectrum.tcl]

set folder $::env(SIGNOFF_DIR)
set hold $::env(SIGNOFF_VHOLD)

# ngspice's devices are silent in transient, so every figure here comes
# from the small-signal .noise analysis and is printed as an estimate.
proc estimate {name value} {
    if {![string is double -strict $value] || $value != $value} {
        error "noise: figure $name is not a number: $value"
    }
    puts [format "%s = %.6g  estimate from .noise" $name $value]
}

# -----------------------------------------------------------------------------
# Operating point and sweep
# -----------------------------------------------------------------------------
set params [waveform::params [file join $folder noise.params] out onoise_total]
set out [dict get $params out]
if {abs($out - $hold) > 0.05} {
    error "noise: out sits at $out V, not at the held $hold V"
}

set wave [spectrum::load [file join $folder noise_spectra.txt] onoise_spectrum inoise_spectrum]
set frequencies [waveform::scale $wave]
if {abs([lindex $frequencies 0] - 1.0) > 1e-6 || abs([lindex $frequencies end] / 1e9 - 1.0) > 1e-6} {
    error "noise: the sweep runs from [lindex $frequencies 0] Hz to [lindex $frequencies end] Hz, not 1 Hz to 1 GHz"
}

# -----------------------------------------------------------------------------
# Output noise and input density
# -----------------------------------------------------------------------------
# The table must integrate to ngspice's own total, or it is not the
# spectrum that ngspice integrated.
set total [spectrum::rms $frequencies [waveform::column $wave onoise_spectrum]]
set own [dict get $params onoise_total]
if {$own <= 0 || abs($total / $own - 1.0) > 0.005} {
    error "noise: the table integrates to $total V rms against $own V rms from ngspice"
}

estimate out_noise_uv [expr {$total * 1e6}]
set input [waveform::column $wave inoise_spectrum]
estimate in_density_1k_nv   [expr {[spectrum::density_at $frequencies $input 1e3] * 1e9}]
estimate in_density_100k_nv [expr {[spectrum::density_at $frequencies $input 1e5] * 1e9}]

# -----------------------------------------------------------------------------
# Blocks and their parts
# -----------------------------------------------------------------------------
set netlist [file join $folder cells.spice]
set blocks [dict create]
foreach {instance cell} {xref ref xcore core xout outstage xdac trimdac} {
    dict set blocks $instance [spectrum::devices $netlist $cell]
}

# A net that extraction left unlabelled would move its devices into
# core_bias or output_stage unseen, so each signal part must count as many
# devices as in the schematic.
foreach {instance cell classify parts} {
    xcore core     spectrum::core_part     {sinks pair mirror cascodes}
    xout  outstage spectrum::outstage_part {divider_top divider_bottom}
} {
    set simulated [spectrum::census [dict get $blocks $instance] $classify]
    set drawn [spectrum::census [spectrum::devices [file join $root cells $cell.spice] $cell] $classify]
    foreach part $parts {
        set count [expr {[dict exists $simulated $part] ? [dict get $simulated $part] : 0}]
        if {$count != [dict get $drawn $part]} {
            error "noise: $cell has $count devices in $part against [dict get $drawn $part] in its schematic"
        }
    }
}

# -----------------------------------------------------------------------------
# Sources of the output noise
# -----------------------------------------------------------------------------
set result [spectrum::breakdown $wave $blocks]

set quiet [spectrum::quiet_resistors $result]
if {[llength $quiet] > 0} {
    error "noise: poly resistors make no noise: [join $quiet {, }]"
}
puts "poly resistors with noise: [dict size [dict get $result resistors]]"

set power [spectrum::parts $result {sinks pair mirror cascodes core_bias divider_top divider_bottom
                                    output_stage source reference dac gate}]
dict set power divider [expr {[dict get $power divider_top] + [dict get $power divider_bottom]}]

foreach part {sinks pair mirror cascodes core_bias divider divider_top divider_bottom
              output_stage source reference dac gate} {
    estimate ${part}_uv [expr {sqrt([dict get $power $part]) * 1e6}]
}

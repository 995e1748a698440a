# =============================================================================
# spectrum.test  Unit tests of the noise and supply rejection measurements
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root benches lib waveform.tcl]
source [file join $root benches lib spectrum.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc ratio_near {value expected tolerance} {
    expr {abs($value / $expected - 1.0) <= $tolerance}
}

# Frequencies from 1 Hz to 1 GHz at ten points a decade, as the noise bench
# sweeps them
proc sweep {} {
    set result {}
    for {set index 0} {$index <= 90} {incr index} {
        lappend result [expr {pow(10.0, $index / 10.0)}]
    }
    return $result
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Copy of a case folder in the test's own directory
proc case_copy {case name} {
    set folder [makeDirectory $name]
    foreach path [glob [file join $::here cases $case *]] {
        file copy -force $path $folder
    }
    return $folder
}

# A post script run in its own process on a folder, as signoff runs it.
proc post {script folder args} {
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $folder
    foreach {name value} $args {
        set ::env($name) $value
    }
    try {
        return [exec [info nameofexecutable] [file join $::root benches post $script] 2>@1]
    } finally {
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env $saved
    }
}

# Figures printed by a post script, name to value
proc figures {text} {
    set result [dict create]
    foreach {-> name value} [regexp -all -inline -line {^(\w+) = (\S+)} $text] {
        dict set result $name $value
    }
    return $result
}

# -----------------------------------------------------------------------------
# Integrals of known spectra
# -----------------------------------------------------------------------------
test integral-white {a flat 10 nV/sqrt(Hz) gives 316.2 uV rms from 1 Hz to 1 GHz} -body {
    set frequencies [sweep]
    set densities [lmap frequency $frequencies {expr {10e-9}}]
    ratio_near [spectrum::rms $frequencies $densities] [expr {10e-9 * sqrt(1e9 - 1.0)}] 1e-9
} -result 1

test integral-flicker {a 1/f power density integrates to K ln(f2/f1) exactly} -body {
    set frequencies [sweep]
    set powers [lmap frequency $frequencies {expr {1e-12 / $frequency}}]
    ratio_near [spectrum::integral $frequencies $powers] [expr {1e-12 * log(1e9)}] 1e-9
} -result 1

test integral-pole {a single pole at 1 MHz integrates to S0 fc (atan(1000) - atan(1e-6)) within 0.5 %} -body {
    # A trapezoid rule reads 0.9 % high here, and a missing factor of pi/2
    # or of 2 is far outside.
    set frequencies [sweep]
    set powers [lmap frequency $frequencies {expr {1e-16 / (1.0 + ($frequency / 1e6) ** 2)}}]
    set expected [expr {1e-16 * 1e6 * (atan(1e3) - atan(1e-6))}]
    ratio_near [spectrum::integral $frequencies $powers] $expected 0.005
} -result 1

test integral-zero {a segment that reaches zero is taken as a straight line} -body {
    spectrum::integral {1 3} {0 2e-18}
} -result 2e-18

test integral-negative {a negative power density fails} -body {
    spectrum::integral {1 10 100} {1e-18 -1e-18 1e-18}
} -returnCodes error -match glob -result {*negative power density*}

test integral-order {frequencies that do not rise fail} -body {
    spectrum::integral {1 10 10} {1e-18 1e-18 1e-18}
} -returnCodes error -match glob -result {*does not rise*}

test integral-lengths {a curve of unequal lengths fails} -body {
    spectrum::rms {1 10 100} {1e-9 1e-9}
} -returnCodes error -match glob -result {*equal lengths*}

# -----------------------------------------------------------------------------
# Values between samples
# -----------------------------------------------------------------------------
test density-between {a 1/sqrt(f) density read between samples is exact} -body {
    set frequencies [sweep]
    set densities [lmap frequency $frequencies {expr {1e-6 / sqrt($frequency)}}]
    ratio_near [spectrum::density_at $frequencies $densities 2000.0] [expr {1e-6 / sqrt(2000.0)}] 1e-9
} -result 1

test density-on-sample {a density read on a sample is that sample} -body {
    near [spectrum::density_at {1 10 100} {3e-9 2e-9 1e-9} 10.0] 2e-9 1e-24
} -result 1

test density-outside {a frequency outside the sweep fails} -body {
    spectrum::density_at {1 10 100} {3e-9 2e-9 1e-9} 1000.0
} -returnCodes error -match glob -result {*outside the sweep*}

test at-between {a level in dB is straight on a logarithmic axis} -body {
    near [spectrum::at {100 10000} {-60 -20} 1000.0] -40.0 1e-9
} -result 1

# -----------------------------------------------------------------------------
# Worst value
# -----------------------------------------------------------------------------
test band-one-pole {a pole at 1 MHz ends the band at its last point above -3 dB} -body {
    set frequencies {1e4 1e5 5e5 9e5 1.1e6 1e7}
    spectrum::band $frequencies [lmap f $frequencies {expr {10.0 / hypot(1.0, $f / 1e6)}}]
} -result 4

test band-flat-start {a curve that falls before its second point fails} -body {
    spectrum::band {1 10 100} {10 1 0.1}
} -returnCodes error -match glob -result {*before the second point*}

test worst-later {the higher value wins when it comes later} -body {
    spectrum::worst {1 10 100 1000} {-60 -40 -15 -30}
} -result {-15 100}

test worst-earlier {the higher value wins when it comes first} -body {
    spectrum::worst {1 10 100 1000} {-15 -40 -60 -30}
} -result {-15 1}

test worst-equal {of equal values the first is kept} -body {
    spectrum::worst {1 10 100} {-20 -20 -30}
} -result {-20 1}

# -----------------------------------------------------------------------------
# Gains
# -----------------------------------------------------------------------------
test transfer-complex {a transfer divides magnitudes of complex columns} -body {
    set wave [waveform::read [makeFile " frequency v(hold) v(hold) v(inp) v(inp)\n 1 3 4 0.6 0.8\n 10 0 2 1 0\n" transfer.txt]]
    spectrum::transfer $wave v(hold) v(inp)
} -result {5.0 2.0}

test referred-known {0.01 from the supply against 10 from the input is -60 dB} -body {
    near [lindex [spectrum::referred_db {0.01} {10.0}] 0] -60.0 1e-9
} -result 1

test referred-zero {a zero gain from the input fails} -body {
    spectrum::referred_db {0.01} {0.0}
} -returnCodes error -match glob -result {*gain from the input*}

test db-zero {a zero gain has no level in dB} -body {
    spectrum::db {1.0 0.0}
} -returnCodes error -match glob -result {*no level in dB*}

# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------
test devices-read {instances are read with their nodes and model, continuations joined} -body {
    set core [spectrum::devices [file join $here cases noise_blocks.spice] core]
    list [dict size $core] [dict get $core xncas]
} -result {5 {nodes {o1 ncas_gate fold_p vss} model sky130_fd_pr__nfet_01v8}}

test devices-missing {a netlist that is not there fails} -body {
    spectrum::devices [file join [temporaryDirectory] no_such.spice] core
} -returnCodes error -match glob -result {*no netlist*}

test devices-no-subckt {a subcircuit that the netlist lacks fails} -body {
    spectrum::devices [file join $here cases noise_blocks.spice] navarch_amp
} -returnCodes error -match glob -result {*0 subcircuits named navarch_amp*}

test parts-of-core {each core device falls in its part by its nets} -body {
    spectrum::census [spectrum::devices [file join $here cases noise_blocks.spice] core] spectrum::core_part
} -result {sinks 1 pair 1 mirror 1 cascodes 1 core_bias 1}

test resistors-two-nets {only poly resistors between two nets must make noise} -body {
    lsort [spectrum::resistors [spectrum::devices [file join $here cases noise_blocks.spice] outstage]]
} -result {xdiv_1 xdiv_b1 xnull}

# -----------------------------------------------------------------------------
# Noise sources
# -----------------------------------------------------------------------------
proc blocks {} {
    set netlist [file join $::here cases noise_blocks.spice]
    set result [dict create]
    foreach {instance cell} {xref ref xcore core xout outstage xdac trimdac} {
        dict set result $instance [spectrum::devices $netlist $cell]
    }
    return $result
}

proc case_wave {} {
    return [spectrum::load [file join $::here cases noise_spectra.txt] onoise_spectrum]
}

# Wave with one column's values scaled, or the column removed
proc edited {wave name scale} {
    set index [lsearch -exact [dict get $wave names] $name]
    if {$scale eq "drop"} {
        dict set wave names [lreplace [dict get $wave names] $index $index]
        dict set wave columns [lreplace [dict get $wave columns] $index $index]
    } else {
        set column [lmap value [lindex [dict get $wave columns] $index] {expr {$value * $scale}}]
        dict set wave columns [lreplace [dict get $wave columns] $index $index $column]
    }
    return $wave
}

set caseParts {sinks pair mirror cascodes core_bias divider_top divider_bottom output_stage
               source reference dac gate}

test breakdown-parts {each part's power is the sum of its devices, generators left out} -body {
    set power [spectrum::parts [spectrum::breakdown [case_wave] [blocks]] $caseParts]
    # flat densities over 999 Hz, in units of (1 nV)^2/Hz
    lmap part $caseParts {expr {round([dict get $power $part] / 999e-18)}}
} -result {16 9 4 1 1 4 9 5 9 2 1 1}

test breakdown-resistors {every poly resistor between two nets makes noise} -body {
    set result [spectrum::breakdown [case_wave] [blocks]]
    list [dict size [dict get $result resistors]] [spectrum::quiet_resistors $result]
} -result {4 {}}

test breakdown-silent-divider {a divider resistor without noise is named} -body {
    set wave [edited [case_wave] onoise_r.xdut.xamp.xout.xdiv_b1.x0.rbody 0.0]
    spectrum::quiet_resistors [spectrum::breakdown $wave [blocks]]
} -result xout.xdiv_b1

test breakdown-absent-resistor {a resistor with no noise vector at all is named} -body {
    set wave [edited [case_wave] onoise_r.xdut.xamp.xref.xr1.x0.rbody drop]
    spectrum::quiet_resistors [spectrum::breakdown $wave [blocks]]
} -result xref.xr1

test breakdown-no-resistors {a bench without poly resistors fails} -body {
    set blocks [blocks]
    dict set blocks xout [dict filter [dict get $blocks xout] key xcs]
    dict set blocks xref [dict filter [dict get $blocks xref] key xm1]
    set wave [case_wave]
    foreach name [dict get $wave names] {
        if {[string match onoise_r.* $name]} {
            set wave [edited $wave $name drop]
        }
    }
    spectrum::quiet_resistors [spectrum::breakdown $wave $blocks]
} -returnCodes error -match glob -result {*no poly resistor*}

test breakdown-stranger {a noise vector of no known part fails} -body {
    set wave [case_wave]
    dict lappend wave names onoise.m.xother.x1.msky130_fd_pr__nfet_01v8
    dict lappend wave columns {1e-9 1e-9 1e-9 1e-9}
    spectrum::breakdown $wave [blocks]
} -returnCodes error -match glob -result {*no part of the bench*}

test breakdown-unknown-device {a vector naming a device that the netlist lacks fails} -body {
    set wave [case_wave]
    dict lappend wave names onoise.m.xdut.xamp.xcore.xghost.msky130_fd_pr__nfet_01v8
    dict lappend wave columns {1e-9 1e-9 1e-9 1e-9}
    spectrum::breakdown $wave [blocks]
} -returnCodes error -match glob -result {*lacks*}

test parts-sum {parts that do not add up to the total fail} -body {
    set wave [edited [case_wave] onoise_spectrum 2.0]
    spectrum::parts [spectrum::breakdown $wave [blocks]] $caseParts
} -returnCodes error -match glob -result {*add up*}

test parts-missing {a part that holds no device fails} -body {
    spectrum::parts [spectrum::breakdown [case_wave] [blocks]] [linsert $caseParts end tail]
} -returnCodes error -match glob -result {*no device of the bench falls in part tail*}

test parts-unasked {a part left out of the list fails} -body {
    spectrum::parts [spectrum::breakdown [case_wave] [blocks]] [lrange $caseParts 1 end]
} -returnCodes error -match glob -result {*part sinks is not among*}

# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------
test load-missing {a missing table fails} -body {
    spectrum::load [file join [temporaryDirectory] no_such_spectra.txt] onoise_spectrum
} -returnCodes error -match glob -result {*no file*}

test load-garbled {a garbled line fails} -body {
    spectrum::load [makeFile " frequency onoise_spectrum\n 1 1e-9\n 10 1e-9x\n 100 1e-9\n" garbled.txt]
} -returnCodes error -match glob -result {*not a number*}

test load-absent-vector {a table without a needed vector fails} -body {
    spectrum::load [makeFile " frequency inoise_spectrum\n 1 1e-9\n 10 1e-9\n" absent.txt] onoise_spectrum
} -returnCodes error -match glob -result {*no vector onoise_spectrum*}

# -----------------------------------------------------------------------------
# Supply rejection post
# -----------------------------------------------------------------------------
test psrr-known {the post gives the case's gains in dB and both worst points} -body {
    set result [figures [post psrr.tcl [case_copy psrr psrr_known]]]
    lmap name {psrr_dc_db psrr_1k_db psrr_100k_db psrr_1m_db psrr_worst_db psrr_worst_mhz
               hold_supply_dc_db hold_supply_1m_db hold_supply_worst_db hold_supply_worst_mhz
               closed_loop_mhz} {
        format %.2f [dict get $result $name]
    }
} -result {-60.00 -60.00 -60.00 -40.00 -40.00 1.00 -40.00 -20.00 -0.00 10.00 1.00}

test psrr-missing {a missing run fails} -body {
    set folder [case_copy psrr psrr_missing]
    file delete [file join $folder psrr_input.txt]
    post psrr.tcl $folder
} -returnCodes error -match glob -result {*no file*}

test psrr-garbled {a garbled line fails} -body {
    set folder [case_copy psrr psrr_garbled]
    set path [file join $folder psrr_supply.txt]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    write $path [string map {1.000000e+03 1.0e+03x} $text]
    post psrr.tcl $folder
} -returnCodes error -match glob -result {*not a number*}

test psrr-level {an output away from 0.9 V fails} -body {
    set folder [case_copy psrr psrr_level]
    write [file join $folder psrr.params] "out 0.5\nsupply_dc -0.01\ninput_dc 10\n"
    post psrr.tcl $folder
} -returnCodes error -match glob -result {*out sits at 0.5 V*}

# -----------------------------------------------------------------------------
# Noise post
# -----------------------------------------------------------------------------
test noise-missing {a run that wrote no files fails} -body {
    post noise.tcl [makeDirectory noise_missing] SIGNOFF_VHOLD 0.9
} -returnCodes error -match glob -result {*no file*}

test noise-garbled {a garbled parameter line fails} -body {
    set folder [makeDirectory noise_garbled]
    write [file join $folder noise.params] "out 0.9\nonoise_total nan(ind)\n"
    post noise.tcl $folder SIGNOFF_VHOLD 0.9
} -returnCodes error -match glob -result {*not a name and a number*}

test noise-level {an output away from the held level fails} -body {
    set folder [makeDirectory noise_level]
    write [file join $folder noise.params] "out 0.7\nonoise_total 6e-4\n"
    post noise.tcl $folder SIGNOFF_VHOLD 0.9
} -returnCodes error -match glob -result {*not at the held 0.9 V*}

# -----------------------------------------------------------------------------
# Noise of an RC through ngspice
# -----------------------------------------------------------------------------
test rc-ngspice {10 kohm into 15.9155 pF reads its analytic noise from ngspice's table} -body {
    # ngspice reads signoff's start-up file, as every session of the project
    # does; make unit points SPICE_USERINIT_DIR at one that signoff wrote.
    if {![info exists ::env(SPICE_USERINIT_DIR)] ||
        ![file readable [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
        error "rc-ngspice: SPICE_USERINIT_DIR names no start-up file of signoff's"
    }
    set folder [makeDirectory rc_noise]
    file copy -force [file join $here cases rc_noise.sp] $folder
    exec sh -c "cd '$folder' && ngspice -b rc_noise.sp > rc_noise.log 2>&1"
    set channel [open [file join $folder rc_noise.log] r]
    set log [read $channel]
    close $channel
    if {![regexp {Compatibility modes? selected:.*\mhs\M.*\ma\M} $log]} {
        error "rc-ngspice: the session does not show the kit's compatibility mode"
    }

    set wave [spectrum::load [file join $folder rc_spectra.txt] onoise_spectrum inoise_spectrum]
    set frequencies [waveform::scale $wave]
    set own [dict get [waveform::params [file join $folder rc_noise.params] onoise_total] onoise_total]
    set rms [spectrum::rms $frequencies [waveform::column $wave onoise_spectrum]]

    # 4kTR over the pole from 1 Hz to 1 GHz at 27 C
    set thermal [expr {4.0 * 1.380649e-23 * 300.15 * 10e3}]
    set corner [expr {1.0 / (2.0 * acos(-1) * 10e3 * 15.9155e-12)}]
    set expected [expr {sqrt($thermal * $corner * (atan(1e9 / $corner) - atan(1.0 / $corner)))}]
    list [ratio_near $rms $own 0.005] [ratio_near $rms $expected 0.005] \
         [ratio_near [spectrum::density_at $frequencies [waveform::column $wave inoise_spectrum] 1e3] \
              [expr {sqrt($thermal)}] 0.005] \
         [spectrum::device_vectors [dict get $wave names]]
} -result {1 1 1 onoise_rseries}

cleanupTests

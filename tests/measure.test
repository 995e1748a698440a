# =============================================================================
# measure.test  Unit tests of the bench measurements
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib waveform.tcl]
source [file join $here .. benches lib measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Exponential approach from start to stop, beginning at edge.
proc approach {start stop edge tau end samples} {
    set times {}
    set values {}
    for {set index 0} {$index <= $samples} {incr index} {
        set time [expr {$end * $index / double($samples)}]
        lappend times $time
        if {$time <= $edge} {
            lappend values $start
        } else {
            lappend values [expr {$stop + ($start - $stop) * exp(-($time - $edge) / $tau)}]
        }
    }
    return [list $times $values]
}

proc scratch {name text} {
    return [makeFile $text $name]
}

# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------
test settling-rise {a rising first-order step settles to 0.1 % in 6.91 tau} -body {
    lassign [approach 0.5 1.3 100e-9 50e-9 3e-6 30000] times values
    lassign [measure::settling $times $values 100e-9 3e-6 0.8 1e-3 100e-9] settle final
    list [near $settle 345.4e-9 2e-9] [near $final 1.3 1e-6]
} -result {1 1}

test settling-fall {a falling step gives the same time} -body {
    lassign [approach 1.3 0.5 100e-9 50e-9 3e-6 30000] times values
    lassign [measure::settling $times $values 100e-9 3e-6 -0.8 1e-3 100e-9] settle
    near $settle 345.4e-9 2e-9
} -result 1

test settling-edge {the time counts from the input edge, not from zero} -body {
    lassign [approach 0.5 1.3 700e-9 50e-9 3e-6 30000] times values
    lassign [measure::settling $times $values 700e-9 3e-6 0.8 1e-3 100e-9] settle
    near $settle 345.4e-9 2e-9
} -result 1

test settling-tau {twice the time constant gives twice the time} -body {
    lassign [approach 0.5 1.3 100e-9 100e-9 3e-6 30000] times values
    lassign [measure::settling $times $values 100e-9 3e-6 0.8 1e-3 100e-9] settle
    near $settle 690.8e-9 3e-9
} -result 1

test settling-never {a waveform still moving at the end gives the whole window} -body {
    lassign [approach 0.5 1.3 100e-9 2e-6 3e-6 3000] times values
    lassign [measure::settling $times $values 100e-9 3e-6 0.8 1e-3 100e-9] settle
    near $settle 2.9e-6 1e-12
} -result 1

test settling-ringing {a late excursion sets the time, not the first entry} -body {
    lassign [approach 0.5 1.3 100e-9 20e-9 3e-6 30000] times values
    # a 5 mV bump from 1.0 us to 1.1 us
    set bumped {}
    foreach time $times value $values {
        lappend bumped [expr {$time >= 1.0e-6 && $time <= 1.1e-6 ? $value + 5e-3 : $value}]
    }
    lassign [measure::settling $times $bumped 100e-9 3e-6 0.8 1e-3 100e-9] settle
    near $settle 1.0e-6 2e-9
} -result 1

# -----------------------------------------------------------------------------
# Start-up time
# -----------------------------------------------------------------------------
# Supply reaches 1.62 V at 8.18 us. Current in units of its target.
proc ramp_current {times shape} {
    set values {}
    foreach time $times {
        set since [expr {($time - 8.18e-6) * 1e6}]
        switch -- $shape {
            slow {
                # 60 % at 1.62 V, rising steadily into the 1 % band 200 us later
                set value [expr {$since < 0 ? 0.6 * $time / 8.18e-6
                                  : min(1.0, 0.6 + 0.39 * $since / 200.0 + 0.01 * max(0, $since - 200) / 10.0)}]
            }
            overshoot {
                # 5 % over at 10 us, back inside the band at 27.78 us
                set value [expr {$since < 0 ? 0.0 : ($since < 10 ? 1.05 * $since / 10.0
                                  : ($since < 30 ? 1.05 - 0.045 * ($since - 10) / 20.0 : 1.005))}]
            }
            dead { set value 1e-6 }
            early { set value [expr {$time < 5e-6 ? $time / 5e-6 : 1.0}] }
        }
        lappend values $value
    }
    return $values
}

set rampTimes {}
for {set index 0} {$index <= 4000} {incr index} {
    lappend rampTimes [expr {$index * 0.1e-6}]
}

test startup-slow {a slow monotonic rise is timed where it enters the band} -body {
    set value [measure::startup $rampTimes [ramp_current $rampTimes slow] 1.0 0.01 8.18e-6]
    near $value 200e-6 0.2e-6
} -result 1

test startup-overshoot {an overshoot is timed where it comes back} -body {
    set value [measure::startup $rampTimes [ramp_current $rampTimes overshoot] 1.0 0.01 8.18e-6]
    near $value 27.78e-6 0.05e-6
} -result 1

test startup-dead {a dead reference gives the run length} -body {
    set value [measure::startup $rampTimes [ramp_current $rampTimes dead] 1.0 0.01 8.18e-6]
    near $value [expr {400e-6 - 8.18e-6}] 1e-12
} -result 1

test startup-early {a current settled before 1.62 V gives zero} -body {
    measure::startup $rampTimes [ramp_current $rampTimes early] 1.0 0.01 8.18e-6
} -result 0.0

test startup-target {a zero target fails} -body {
    measure::startup $rampTimes [ramp_current $rampTimes early] 0.0 0.01 8.18e-6
} -returnCodes error -match glob -result {*zero*}

# -----------------------------------------------------------------------------
# Supply kick of the reference
# -----------------------------------------------------------------------------
# final + height exp(-t / tau) cos(2 pi f t) after a kick at 10 us, f = 0 for
# a plain decay
proc kick_wave {final height tau frequency} {
    set times {}
    set values {}
    for {set index 0} {$index <= 20000} {incr index} {
        set time [expr {$index * 2e-9}]
        lappend times $time
        if {$time < 10e-6} {
            lappend values $final
        } else {
            set t [expr {$time - 10e-6}]
            lappend values [expr {$final + $height * exp(-$t / $tau) * cos(2 * acos(-1) * $frequency * $t)}]
        }
    }
    return [list $times $values]
}

test kick-decay {a 10 % kick decaying in 1 us is back within 1 % after 2.30 us and does not ring} -body {
    lassign [kick_wave 1.0 0.1 1e-6 0] times values
    lassign [measure::kick $times $values 1.0 10e-6 40e-6] back ring
    list [near $back 2.3026e-6 0.01e-6] [near $ring 0 1e-9]
} -result {1 1}

# With 2 pi f tau = 2 pi the far-side extreme lies where tan(2 pi f t) =
# -1 / (2 pi), at 0.4749 tau, and is exp(-0.4749) cos(0.1578) = 0.6142 of the
# first peak.
test kick-ring-up {a damped ringing whose first peak is high rings 61.4 %} -body {
    lassign [kick_wave 1.0 0.1 1e-6 1e6] times values
    lassign [measure::kick $times $values 1.0 10e-6 40e-6] back ring
    list [near $ring 61.42 0.05] [expr {$back > 2e-6}]
} -result {1 1}

test kick-ring-down {the same ringing with a low first peak gives the same figure} -body {
    lassign [kick_wave 1.0 -0.1 1e-6 1e6] times values
    lassign [measure::kick $times $values 1.0 10e-6 40e-6] back ring
    near $ring 61.42 0.05
} -result 1

test kick-small {a kick inside the band is back at once and counts against the band} -body {
    lassign [kick_wave 1.0 0.004 1e-6 1e6] times values
    lassign [measure::kick $times $values 1.0 10e-6 40e-6] back ring
    list $back [near $ring [expr {100 * 0.004 * 0.6142 / 0.01}] 0.05]
} -result {0.0 1}

test kick-zero {a zero final level fails} -body {
    lassign [kick_wave 1.0 0.1 1e-6 0] times values
    measure::kick $times $values 0 10e-6 40e-6
} -returnCodes error -match glob -result {*zero*}

test kick-garbled {waveforms of unequal length fail} -body {
    measure::kick {0 1 2} {1 1} 1.0 0.5 2
} -returnCodes error -match glob -result {*equal lengths*}

# -----------------------------------------------------------------------------
# Strike recovery
# -----------------------------------------------------------------------------
proc strike_wave {level height tau strike} {
    set times {}
    set values {}
    for {set index 0} {$index <= 50000} {incr index} {
        set time [expr {$index * 0.1e-9}]
        lappend times $time
        lappend values [expr {$time <= $strike ? $level : $level + $height * exp(-($time - $strike) / $tau)}]
    }
    return [list $times $values]
}

test recovery-positive {a 100 mV excursion decaying in 100 ns is back in 391 ns} -body {
    lassign [strike_wave 0.5 0.1 100e-9 1e-6] times values
    lassign [measure::recovery $times $values 1e-6 2e-3 200e-9] back peak level
    list [near $back 391.2e-9 1e-9] [near $peak 0.1 1e-3] [near $level 0.5 1e-9]
} -result {1 1 1}

test recovery-negative {a negative excursion gives the same figures} -body {
    lassign [strike_wave 1.3 -0.1 100e-9 1e-6] times values
    lassign [measure::recovery $times $values 1e-6 2e-3 200e-9] back peak
    list [near $back 391.2e-9 1e-9] [near $peak 0.1 1e-3]
} -result {1 1}

test recovery-no-sample {a strike that falls between samples leaves the level unbiased} -body {
    # samples every 1 ns, offset 0.9 ns from the strike, and a 10 ps step of 0.9 V
    set times {}
    set values {}
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * 1e-9 + 0.9e-9}]
        lappend times $time
        lappend values [expr {$time < 1e-6 ? 1.3 : 1.3 - 0.9 * exp(-($time - 1e-6) / 50e-9)}]
    }
    lassign [measure::recovery $times $values 1e-6 2e-3 200e-9] back peak level
    list [near $level 1.3 1e-6] [near $back [expr {50e-9 * log(450)}] 2e-9]
} -result {1 1}

test recovery-small {an excursion inside the tolerance recovers at once} -body {
    lassign [strike_wave 0.5 1e-3 100e-9 1e-6] times values
    lassign [measure::recovery $times $values 1e-6 2e-3 200e-9] back
    set back
} -result 0.0

# -----------------------------------------------------------------------------
# Signed excursion
# -----------------------------------------------------------------------------
# A dip of 30 mV at 3 ns and a rise of 50 mV at 8 ns after a strike at 1 us,
# each a triangle 2 ns wide at its base, in either order.
proc two_bumps {first second} {
    set times {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {0.99e-6 + $index * 10e-12}]
        set value 0.9
        foreach {center height} [list 1.003e-6 $first 1.008e-6 $second] {
            set distance [expr {abs($time - $center)}]
            if {$distance < 1e-9} {
                set value [expr {$value + $height * (1 - $distance / 1e-9)}]
            }
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

test excursion-rise {the larger bump wins with its sign and time} -body {
    lassign [two_bumps -0.03 0.05] times values
    lassign [measure::excursion $times $values 0.9 1e-6] peak when
    list [near $peak 0.05 1e-6] [near $when 1.008e-6 1e-12]
} -result {1 1}

test excursion-dip {with the heights swapped the dip wins, negative} -body {
    lassign [two_bumps -0.05 0.03] times values
    lassign [measure::excursion $times $values 0.9 1e-6] peak when
    list [near $peak -0.05 1e-6] [near $when 1.003e-6 1e-12]
} -result {1 1}

test excursion-start {a bump before start is not counted} -body {
    lassign [two_bumps 0.05 -0.03] times values
    lassign [measure::excursion $times $values 0.9 1.005e-6] peak when
    list [near $peak -0.03 1e-6] [near $when 1.008e-6 1e-12]
} -result {1 1}

test excursion-late {a start after the last sample fails} -body {
    lassign [two_bumps 0.05 -0.03] times values
    measure::excursion $times $values 0.9 2e-6
} -returnCodes error -match glob -result {*no sample at or after*}

test excursion-garbled {waveforms of unequal length fail} -body {
    measure::excursion {0 1 2} {1 1} 1.0 0.5
} -returnCodes error -match glob -result {*equal lengths*}

# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------
# Amplifier -k from v(b) behind Ro into node a, input resistance Ri at b:
# the loop gain is k Ri / (Ri + Ro).
proc tian_data {k ro ri} {
    # Run 1: v(b) - v(a) = 1 and v(a) = -k v(b) - Ro v(b) / Ri.
    set vb [expr {1.0 / (1.0 + $k + double($ro) / $ri)}]
    set va [expr {$vb - 1.0}]
    # Run 2: 1 A into b with a = b; v(1/Ri + (1 + k)/Ro) = 1.
    set v [expr {1.0 / (1.0 / $ri + (1.0 + $k) / $ro)}]
    set iy [expr {(-$k * $v - $v) / $ro}]
    return [list [list $va 0.0] [list $vb 0.0] [list [expr {-$iy}] 0.0]]
}

test tian-bilateral {Tian's method returns k Ri / (Ri + Ro)} -body {
    lassign [tian_data 1000.0 1e3 1e4] va vb ivi
    set gain [lindex [measure::tian [list $va $va] [list $vb $vb] [list $ivi $ivi]] 0]
    list [near [lindex $gain 0] [expr {1000.0 * 1e4 / 1.1e4}] 1e-6] [near [lindex $gain 1] 0 1e-9]
} -result {1 1}

test tian-light {with Ri much larger than Ro the gain is k} -body {
    lassign [tian_data 200.0 1.0 1e9] va vb ivi
    set gain [lindex [measure::tian [list $va $va] [list $vb $vb] [list $ivi $ivi]] 0]
    near [lindex $gain 0] 200.0 1e-4
} -result 1

# Two-pole loop gain t0 / ((1 + jf/p1)(1 + jf/p2)).
proc two_pole {t0 p1 p2 frequencies} {
    set gains {}
    foreach frequency $frequencies {
        lappend gains [measure::cdiv [list $t0 0.0] \
            [measure::cmul [list 1.0 [expr {$frequency / $p1}]] [list 1.0 [expr {$frequency / $p2}]]]]
    }
    return $gains
}

proc decades {start stop perDecade} {
    set result {}
    set count [expr {int(round(log10($stop / $start) * $perDecade))}]
    for {set index 0} {$index <= $count} {incr index} {
        lappend result [expr {$start * pow(10, $index / double($perDecade))}]
    }
    return $result
}

test margins-two-pole {margins of a two-pole loop match the hand result} -body {
    set frequencies [decades 1 1e9 100]
    set result [measure::margins $frequencies [two_pole 1e4 100.0 1e6 $frequencies]]
    # |T| = 1 where f^2 (1 + f^2/p2^2) = (t0 p1)^2, f = 786.2 kHz
    list [near [dict get $result ugf_hz] 786.2e3 4e3] \
         [near [dict get $result pm_deg] [expr {90.0 - atan(786.2e3 / 1e6) * 180 / acos(-1)}] 0.3] \
         [near [dict get $result dc_db] 80.0 0.01]
} -result {1 1 1}

test margins-second-pole {a second pole near crossover leaves 18 degrees} -body {
    set frequencies [decades 1 1e9 100]
    set result [measure::margins $frequencies [two_pole 1e4 100.0 1e5 $frequencies]]
    # f^2 (1 + f^2 / 1e10) = 1e12 gives f = 308.4 kHz
    list [near [dict get $result ugf_hz] 308.4e3 2e3] \
         [near [dict get $result pm_deg] [expr {90.0 - atan(308.4e3 / 1e5) * 180 / acos(-1)}] 0.5]
} -result {1 1}

test margins-gain {three equal poles give the textbook gain margin} -body {
    set frequencies [decades 1 1e9 200]
    set gains {}
    foreach frequency $frequencies {
        set pole [list 1.0 [expr {$frequency / 1e5}]]
        lappend gains [measure::cdiv [list 4.0 0.0] [measure::cmul $pole [measure::cmul $pole $pole]]]
    }
    # phase is -180 at sqrt(3) p where |T| = 4 / 8, so 6.02 dB
    near [dict get [measure::margins $frequencies $gains] gm_db] 6.02 0.05
} -result 1

# Piecewise loop gain from magnitudes (dB) and phases (deg).
proc polar {points} {
    set gains {}
    foreach {db degrees} $points {
        set size [expr {pow(10, $db / 20.0)}]
        set angle [expr {$degrees * acos(-1) / 180.0}]
        lappend gains [list [expr {$size * cos($angle)}] [expr {$size * sin($angle)}]]
    }
    return $gains
}

test margins-worst-later {of two crossings the later, worse one is kept} -body {
    set result [measure::margins {1 10 100 1000 10000 100000} \
        [polar {40 -10  0.5 -60  -0.5 -70  0.5 -140  -0.5 -150  -20 -170}]]
    list [format %.1f [dict get $result pm_deg]] [expr {[dict get $result ugf_hz] > 1000}]
} -result {35.0 1}

test margins-worst-earlier {of two crossings the earlier, worse one is kept} -body {
    set result [measure::margins {1 10 100 1000 10000 100000} \
        [polar {40 -10  0.5 -140  -0.5 -150  0.5 -60  -0.5 -70  -20 -170}]]
    list [format %.1f [dict get $result pm_deg]] [expr {[dict get $result ugf_hz] < 100}]
} -result {35.0 1}

test margins-positive {positive feedback at low frequency has no margin} -body {
    dict get [measure::margins {1 10 100} [polar {40 180  10 120  -10 100}]] pm_deg
} -result 0.0

test margins-no-crossing {a loop gain that never falls through 0 dB fails} -body {
    measure::margins {1 10 100} [polar {40 -10  30 -45  20 -80}]
} -returnCodes error -match glob -result {*never falls*}

# The two runs as wrdata writes them, for one frequency point each
proc tian_runs_files {name k ro ri frequencies} {
    lassign [tian_data $k $ro $ri] va vb ivi
    set voltage " frequency v(fb) v(fb) v(inm) v(inm)\n"
    set current " frequency i(vbreak) i(vbreak)\n"
    foreach frequency $frequencies {
        append voltage " $frequency [join $va] [join $vb]\n"
    }
    foreach frequency {1 10} {
        append current " $frequency [join $ivi]\n"
    }
    return [list [scratch ${name}_voltage.txt $voltage] [scratch ${name}_current.txt $current]]
}

test tian-runs {the two runs of a break give k Ri / (Ri + Ro) at every frequency} -body {
    lassign [measure::tian_runs {*}[tian_runs_files good 1000.0 1e3 1e4 {1 10}]] frequencies gains
    list $frequencies [near [lindex $gains 1 0] [expr {1000.0 * 1e4 / 1.1e4}] 1e-6]
} -result {{1.0 10.0} 1}

test tian-runs-frequencies {runs of other frequencies fail} -body {
    measure::tian_runs {*}[tian_runs_files other 1000.0 1e3 1e4 {1 20}]
} -returnCodes error -match glob -result {*other frequencies*}

test tian-runs-missing {a missing run fails} -body {
    measure::tian_runs [lindex [tian_runs_files lone 1000.0 1e3 1e4 {1 10}] 0] \
        [file join [temporaryDirectory] no_such_current.txt]
} -returnCodes error -match glob -result {*no file*}

test levels-known {levels before two instants come back per node, in their order} -body {
    set wave [waveform::read [scratch levels.txt " time v(a) v(b)\n 0 1 5\n 1e-6 1 5\n 2e-6 3 2\n 3e-6 3 2\n"]]
    measure::levels $wave {v(a) v(b)} {1e-6 3e-6} 0.5e-6
} -result {v(a) {1.0 3.0} v(b) {5.0 2.0}}

test levels-outside {a window outside the waveform fails} -body {
    set wave [waveform::read [scratch levels.txt " time v(a)\n 0 1\n 1e-6 1\n"]]
    measure::levels $wave {v(a)} {5e-6} 0.5e-6
} -returnCodes error -match glob -result {*outside the waveform}

# -----------------------------------------------------------------------------
# Loop gain through ngspice, on a loop of known gain
# -----------------------------------------------------------------------------
test tian-ngspice {Tian's method on an ideal two-pole loop in ngspice} -body {
    # ngspice reads signoff's start-up file, as every session of the project
    # does; make unit points SPICE_USERINIT_DIR at one that signoff wrote.
    if {![info exists ::env(SPICE_USERINIT_DIR)] ||
        ![file readable [file join $::env(SPICE_USERINIT_DIR) .spiceinit]]} {
        error "tian-ngspice: SPICE_USERINIT_DIR names no start-up file of signoff's"
    }
    set folder [makeDirectory tian]
    file copy -force [file join $here cases tian_loop.sp] $folder
    exec sh -c "cd '$folder' && ngspice -b tian_loop.sp > tian_loop.log 2>&1"
    set channel [open [file join $folder tian_loop.log] r]
    set log [read $channel]
    close $channel
    if {![regexp {Compatibility modes? selected:.*\mhs\M.*\ma\M} $log]} {
        error "tian-ngspice: the session does not show the kit's compatibility mode"
    }
    set run1 [waveform::read [file join $folder run1.txt]]
    set run2 [waveform::read [file join $folder run2.txt]]
    set gains [measure::tian [waveform::complex $run1 v(a)] [waveform::complex $run1 v(b)] \
                   [waveform::complex $run2 i(vi)]]
    set result [measure::margins [waveform::scale $run1] $gains]
    # t0 = 1000 x 1 M / 1.001 M = 999, poles at 1 kHz and 10 MHz:
    # |T| = 1 at 994 kHz, phase margin 84.4 deg
    list [near [dict get $result dc_db] [expr {20 * log10(999.0)}] 0.01] \
         [near [dict get $result ugf_hz] 994e3 10e3] \
         [near [dict get $result pm_deg] 84.4 0.3]
} -result {1 1 1}

# -----------------------------------------------------------------------------
# Missing and garbled input
# -----------------------------------------------------------------------------
test read-missing {a missing file fails} -body {
    waveform::read [file join [temporaryDirectory] no_such_file.txt]
} -returnCodes error -match glob -result {*no file*}

test read-garbled {a field that is not a number fails} -body {
    waveform::read [scratch garbled.txt " time v(out)\n 0 0.5\n 1e-9 0.5x1\n 2e-9 0.5\n"]
} -returnCodes error -match glob -result {*not a number*}

test read-short-row {a short row fails} -body {
    waveform::read [scratch short.txt " time v(out)\n 0 0.5\n 1e-9\n 2e-9 0.5\n"]
} -returnCodes error -match glob -result {*fields*}

test read-nan {a nan fails} -body {
    waveform::read [scratch nan.txt " time v(out)\n 0 0.5\n 1e-9 nan\n 2e-9 0.5\n"]
} -returnCodes error -match glob -result {*not a number*}

test read-empty {an empty file fails} -body {
    waveform::read [scratch empty.txt ""]
} -returnCodes error -match glob -result {*fewer than two rows*}

test read-absent-vector {asking for a vector that is not there fails} -body {
    waveform::column [waveform::read [scratch good.txt " time v(out)\n 0 0.5\n 1e-9 0.6\n"]] v(cap)
} -returnCodes error -match glob -result {*no vector*}

test read-good {a good table reads back} -body {
    set wave [waveform::read [scratch good.txt " time v(out)\n 0 0.5\n 1e-9 0.6\n"]]
    list [waveform::scale $wave] [waveform::column $wave v(out)]
} -result {{0.0 1e-9} {0.5 0.6}}

test params-missing {a parameter file without a needed name fails} -body {
    waveform::params [scratch params.txt "edge_up 5e-07\n"] edge_up edge_down
} -returnCodes error -match glob -result {*does not give edge_down*}

test params-garbled {a parameter line that is not a number fails} -body {
    waveform::params [scratch params.txt "edge_up 5e-07\nedge_down later\n"]
} -returnCodes error -match glob -result {*not a name and a number*}

test window-outside {a window outside the waveform fails} -body {
    measure::mean {0 1e-9 2e-9} {0.5 0.5 0.5} 1e-9 3e-9
} -returnCodes error -match glob -result {*outside*}

test figure-nan {a figure that is not a number is never printed} -body {
    measure::figure settle_ns nan
} -returnCodes error -match glob -result {*not a number*}

cleanupTests

# =============================================================================
# fit.test  Unit tests of the model fit
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. benches lib waveform.tcl]
source [file join $here .. benches lib measure.tcl]
source [file join $here .. benches lib fit.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# A known set of model parameters and the targets that its loop gives
set known [dict create gm1 700e-6 r1 3e6 c1 10e-12 cc 3.3e-12 rz 2e3 gm2 1.8e-3 r2 80e3 c2 0.0 \
               rtop 90e3 rbottom 10e3 cl 2e-12]

proc targets_of {params} {
    set frequencies {}
    set gains {}
    for {set step 0} {$step <= 180} {incr step} {
        set frequency [expr {pow(10.0, $step / 20.0)}]
        lappend frequencies $frequency
        lappend gains [fit::loop_gain $params $frequency]
    }
    set margins [measure::margins $frequencies $gains]
    set ugf [dict get $margins ugf_hz]
    set a2 [expr {[dict get $params gm2] / (1.0 / [dict get $params r2] + 1.0 / 100e3)}]
    return [dict create dc_db [dict get $margins dc_db] ugf_hz $ugf pm_deg [dict get $margins pm_deg] \
                phase4_deg [fit::phase_at $frequencies $gains [expr {4 * $ugf}]] a2 $a2]
}

# -----------------------------------------------------------------------------
# Loop gain of the equations
# -----------------------------------------------------------------------------
test loop-dc {at low frequency the loop gain is gm1 r1 gm2 (r2 || divider) / 10} -body {
    set gain [fit::loop_gain $known 1e-3]
    set expected [expr {700e-6 * 3e6 * 1.8e-3 / (1 / 80e3 + 1 / 100e3) / 10}]
    list [relative [lindex $gain 0] $expected 1e-6] [near [lindex $gain 1] 0 [expr {1e-3 * $expected}]]
} -result {1 1}

test loop-crossover {well above the first pole the loop crosses near gm1 / (2 pi cc) / 10} -body {
    set frequency [expr {700e-6 / (2 * acos(-1) * 3.3e-12) / 10}]
    set gain [fit::loop_gain [dict merge $known {c1 0.0 cl 1e-15 rz 0.0 gm2 1.0}] $frequency]
    relative [fit::cabs $gain] 1.0 0.01
} -result 1

# -----------------------------------------------------------------------------
# Small-signal fit
# -----------------------------------------------------------------------------
test fit-recovers {the fit gives back gm1, gm2, c1, r1 and r2 from their own loop} -body {
    set fitted [fit::small_signal [targets_of $known] [dict remove $known gm1 r1 c1 gm2 r2]]
    lmap name {gm1 gm2 c1 r1 r2} {relative [dict get $fitted $name] [dict get $known $name] 0.02}
} -result {1 1 1 1 1}

test fit-doubles {twice gm1 in the circuit gives twice gm1 in the fit} -body {
    set doubled [dict merge $known [dict create gm1 1.4e-3 r1 1.5e6]]
    set fitted [fit::small_signal [targets_of $doubled] [dict remove $known gm1 r1 c1 gm2 r2]]
    relative [dict get $fitted gm1] 1.4e-3 0.02
} -result 1

test fit-missing {a missing target fails} -body {
    fit::small_signal [dict remove [targets_of $known] pm_deg] [dict remove $known gm1 r1 c1 gm2 r2]
} -returnCodes error -match glob -result {fit: target pm_deg is missing}

test fit-garbled {a target that is not a number fails} -body {
    fit::small_signal [dict merge [targets_of $known] {ugf_hz nan}] [dict remove $known gm1 r1 c1 gm2 r2]
} -returnCodes error -match glob -result {fit: target ugf_hz is not a number}

# The phases of run s6-full's loop at ff_cold, which c2 = 0 cannot meet
set fast [dict create dc_db 86.3 ugf_hz 5.738e6 pm_deg 83.899 phase4_deg -115.644 a2 82]
set drawn [dict create rz 2e3 rtop 90e3 rbottom 10e3 cl 2e-12 cc 2.32e-12 c2 0.0]

test output-none {a loop that c2 = 0 meets keeps c2 at zero} -body {
    set fitted [fit::with_output_capacitance [targets_of $known] [dict remove $known gm1 r1 c1 gm2 r2]]
    list [dict get $fitted c2] [relative [dict get $fitted gm2] [dict get $known gm2] 0.02]
} -result {0.0 1}

test output-raised {phases that c2 = 0 misses are met with c2 raised} -body {
    set missed [catch {fit::small_signal $fast $drawn}]
    set fitted [fit::with_output_capacitance $fast $drawn]
    list $missed [expr {[dict get $fitted c2] > 0}] [near [dict get $fitted pm_deg] 83.899 0.5] \
        [near [dict get $fitted phase4_deg] -115.644 2.0]
} -result {1 1 1 1}

test output-unreachable {phases that no c2 reaches fail} -body {
    fit::with_output_capacitance [dict replace $fast pm_deg 89.9 phase4_deg -150.0] $drawn
} -returnCodes error -match glob -result {fit: no output capacitance up to 2.0 pF meets both phases*}

test output-garbled {a garbled target fails} -body {
    fit::with_output_capacitance [dict replace $fast ugf_hz fast] $drawn
} -returnCodes error -match glob -result {*not a number*}

test phase-interpolated {a single pole at 1 MHz reads -45 deg at 1 MHz} -body {
    set frequencies {}
    set gains {}
    foreach frequency {1e5 3e5 1e6 3e6 1e7} {
        lappend frequencies $frequency
        lappend gains [measure::cdiv {1 0} [list 1.0 [expr {$frequency / 1e6}]]]
    }
    near [fit::phase_at $frequencies $gains 1e6] -45.0 1e-9
} -result 1

test phase-outside {a frequency beyond the sweep fails} -body {
    fit::phase_at {1 10} {{1 0} {0.5 -0.5}} 100
} -returnCodes error -match glob -result {fit: 100 Hz lies outside*}

# -----------------------------------------------------------------------------
# Slew
# -----------------------------------------------------------------------------
# Ramp of out at slope from t = 1 us to 2 us, input difference vid
proc ramp {slope vid} {
    set times {}
    set out {}
    set difference {}
    for {set index 0} {$index <= 300} {incr index} {
        set time [expr {$index * 10e-9}]
        lappend times $time
        set moving [expr {$time > 1e-6 && $time <= 2e-6}]
        lappend out [expr {0.5 + $slope * min(max($time - 1e-6, 0.0), 1e-6)}]
        lappend difference [expr {$moving ? $vid : 0.0}]
    }
    return [list $times $out $difference]
}

test slew-rise {a rising ramp of 30 V/us with 200 mV across the pair gives the current limit} -body {
    lassign [ramp 30e6 0.2] times out difference
    set result [fit::slew $times $out $difference 0.5e-6 3e-6 3.3e-12 1e-3]
    # 99 uA = limit tanh(200 uA / limit)
    set limit [dict get $result limit]
    list [relative [dict get $result slope] 30e6 1e-6] \
         [relative [expr {$limit * tanh(2e-4 / $limit)}] 99e-6 1e-6] [expr {$limit > 99e-6}]
} -result {1 1 1}

test slew-fall {a falling ramp gives a negative slope and its own limit} -body {
    lassign [ramp -15e6 -0.2] times out difference
    set result [fit::slew $times $out $difference 0.5e-6 3e-6 3.3e-12 1e-3]
    list [relative [dict get $result slope] -15e6 1e-6] \
         [relative [dict get $result limit] [dict get [fit::slew {*}[ramp 15e6 0.2] 0.5e-6 3e-6 3.3e-12 1e-3] limit] 1e-9]
} -result {1 1}

test slew-order {unequal edges come back in their own order, both ways round} -body {
    set fast [dict get [fit::slew {*}[ramp 30e6 0.2] 0.5e-6 3e-6 3.3e-12 1e-3] limit]
    set slow [dict get [fit::slew {*}[ramp 15e6 0.2] 0.5e-6 3e-6 3.3e-12 1e-3] limit]
    list [expr {$fast > 1.9 * $slow}] [expr {$slow < $fast / 1.9}]
} -result {1 1}

test slew-against {out moving against the input difference fails} -body {
    fit::slew {*}[ramp 30e6 -0.2] 0.5e-6 3e-6 3.3e-12 1e-3
} -returnCodes error -match glob -result {fit: out moves against*}

test slew-linear {a slope beyond gm1 times vid sets the limit at ten times the widest linear current} -body {
    set result [fit::slew {*}[ramp 30e6 0.05] 0.5e-6 3e-6 3.3e-12 1e-3]
    list [dict get $result limited] [relative [dict get $result limit] 0.5e-3 1e-9]
} -result {0 1}

test slew-limited {a slewing edge is marked as limited} -body {
    dict get [fit::slew {*}[ramp 30e6 0.2] 0.5e-6 3e-6 3.3e-12 1e-3] limited
} -result 1

test slew-window {a window without samples fails} -body {
    fit::slew {*}[ramp 30e6 0.2] 5e-6 6e-6 3.3e-12 1e-3
} -returnCodes error -match glob -result {fit: no samples*}

# -----------------------------------------------------------------------------
# Output limits and stage gain
# -----------------------------------------------------------------------------
test limits-known {a sweep from 12 mV to 1.75 V at 1.8 V gives 50 mV and 12 mV} -body {
    set result [fit::limits {0.012 0.5 1.2 1.75 1.75} 1.8]
    list [near [dict get $result headhi] 0.05 1e-12] [near [dict get $result headlo] 0.012 1e-12]
} -result {1 1}

test limits-order {the limits do not depend on the sweep's direction} -body {
    expr {[fit::limits {1.75 1.2 0.5 0.012} 1.8] eq [fit::limits {0.012 0.5 1.2 1.75} 1.8]}
} -result 1

test limits-empty {an empty sweep fails} -body {
    fit::limits {} 1.8
} -returnCodes error -match glob -result {fit: the sweep holds fewer*}

test limits-outside {an output above the supply fails} -body {
    fit::limits {0.1 1.9} 1.8
} -returnCodes error -match glob -result {fit: the sweep's output range*}

test stage-gain {o1 falling 10 mV per 0.8 V of out gives a gain of 80} -body {
    set out {0.3 0.5 0.9 1.3 1.5}
    set o1 [lmap value $out {expr {0.7 - $value / 80.0}}]
    relative [fit::stage_gain $out $o1 0.5 1.3] 80.0 1e-9
} -result 1

test stage-gain-missing {a level that the sweep never reaches fails} -body {
    fit::stage_gain {0.3 0.5 0.9} {0.70 0.69 0.68} 0.5 1.3
} -returnCodes error -match glob -result {fit: the sweep never reaches 1.3 V}

# -----------------------------------------------------------------------------
# Trim terms
# -----------------------------------------------------------------------------
test trim-terms {weights are taken against code 0, the shift against en low} -body {
    set offsets [dict create off 1e-3 code0 7e-3 bit0 6.8e-3 bit1 6.6e-3 bit2 6.2e-3 \
                     bit3 5.4e-3 bit4 3.8e-3 bit5 0.6e-3]
    set terms [fit::trim $offsets]
    list [near [dict get $terms os0] 1e-3 1e-15] [near [dict get $terms shift] 6e-3 1e-15] \
         [near [dict get $terms w0] -0.2e-3 1e-15] [near [dict get $terms w5] -6.4e-3 1e-15]
} -result {1 1 1 1}

test trim-missing {a missing bit fails} -body {
    fit::trim [dict create off 0 code0 0 bit0 0 bit1 0 bit2 0 bit3 0 bit4 0]
} -returnCodes error -match glob -result {fit: offset at bit5 is missing}

test ratios-binary {binary weights give ratios of 2 in both signs} -body {
    list [fit::ratios {-0.1 -0.2 -0.4}] [fit::ratios {0.1 0.2 0.4}]
} -result {{2.0 2.0} {2.0 2.0}}

test ratios-swapped {bits 1 and 2 swapped give 4 and 0.5} -body {
    fit::ratios {1.0 4.0 2.0 8.0}
} -result {4.0 0.5 4.0}

test ratios-sign {a bit of the other sign gives a negative ratio} -body {
    fit::ratios {1.0 -2.0}
} -result -2.0

test ratios-zero {a bit without weight fails} -body {
    fit::ratios {0.0 1.0}
} -returnCodes error -match glob -result {fit: bit 0 has no weight}

# -----------------------------------------------------------------------------
# Simulation output
# -----------------------------------------------------------------------------
test printed-values {printed values come back in order} -body {
    fit::printed "v(out) = 1.25\nother = 3\nv(out) = 9.0e-01\n" v(out)
} -result {1.25 9.0e-01}

test printed-garbled {a printed value that is not a number fails} -body {
    fit::printed "v(xdut.fb) = abc\n" v(xdut.fb)
} -returnCodes error -match glob -result {fit: v(xdut.fb) printed as 'abc'}

test printed-none {a name never printed gives nothing} -body {
    fit::printed "v(in) = 1\n" v(out)
} -result {}

# Step from 0.5 V to 1.3 V at 0.5 us and back at 3.5 us with time constants
# rise and fall, on out and a copy on hold delayed by lag
proc step_file {name rise fall lag} {
    set lines [list "time v(out) v(hold)"]
    for {set index 0} {$index <= 6500} {incr index} {
        set time [expr {$index * 1e-9}]
        set row [list $time]
        foreach delay [list 0.0 $lag] {
            set t [expr {$time - $delay}]
            if {$t < 0.5e-6} {
                set value 0.5
            } elseif {$t < 3.5e-6} {
                set value [expr {1.3 - 0.8 * exp(-($t - 0.5e-6) / $rise)}]
            } else {
                set top [expr {1.3 - 0.8 * exp(-3e-6 / $rise)}]
                set value [expr {0.5 + ($top - 0.5) * exp(-($t - 3.5e-6) / $fall)}]
            }
            lappend row $value
        }
        lappend lines [join $row " "]
    }
    return [makeFile [join $lines \n] $name]
}

test settling-edges {time constants of 40 and 60 ns settle in 276 and 414 ns, rise first} -body {
    lassign [fit::settling [step_file step.txt 40e-9 60e-9 0.0]] rise fall
    list [near $rise 276.3e-9 2e-9] [near $fall 414.5e-9 2e-9]
} -result {1 1}

test settling-swapped {swapped time constants swap the edges} -body {
    lassign [fit::settling [step_file step.txt 60e-9 40e-9 0.0]] rise fall
    list [near $rise 414.5e-9 2e-9] [near $fall 276.3e-9 2e-9]
} -result {1 1}

test settling-hold {a hold capacitor 20 ns behind out sets the time} -body {
    lassign [fit::settling [step_file step.txt 40e-9 40e-9 20e-9]] rise
    near $rise 296.3e-9 2e-9
} -result 1

test settling-missing {a missing waveform fails} -body {
    fit::settling [file join [temporaryDirectory] absent.txt]
} -returnCodes error -match glob -result {waveform: no file*}

test settling-garbled {a garbled waveform fails} -body {
    fit::settling [makeFile "time v(out) v(hold)\n0 0.5 0.5\n1e-9 x 0.5\n" garbled.txt]
} -returnCodes error -match glob -result {waveform:*not a number*}

cleanupTests

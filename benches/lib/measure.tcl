# =============================================================================
# measure.tcl  Settling, recovery, loop-gain and output-range measurements
# =============================================================================

namespace eval measure {}

# -----------------------------------------------------------------------------
# Sampled waveforms
# -----------------------------------------------------------------------------
proc measure::check {times values} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "measure: waveform needs two or more samples and equal lengths"
    }
    set previous [lindex $times 0]
    foreach time [lrange $times 1 end] {
        if {$time < $previous} {
            error "measure: time runs backwards at $time"
        }
        set previous $time
    }
}

proc measure::at {times values time} {
    check $times $values
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "measure: $time lies outside the waveform"
    }
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 >= $time} {
            set t0 [lindex $times [expr {$index - 1}]]
            set v0 [lindex $values [expr {$index - 1}]]
            set v1 [lindex $values $index]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values end]
}

# Time average over a window, by the trapezoid rule.
proc measure::mean {times values start stop} {
    check $times $values
    if {$stop <= $start} {
        error "measure: empty window $start to $stop"
    }
    set pointsT [list $start]
    set pointsV [list [at $times $values $start]]
    foreach time $times value $values {
        if {$time > $start && $time < $stop} {
            lappend pointsT $time
            lappend pointsV $value
        }
    }
    lappend pointsT $stop
    lappend pointsV [at $times $values $stop]

    set area 0.0
    foreach t0 [lrange $pointsT 0 end-1] t1 [lrange $pointsT 1 end] \
            v0 [lrange $pointsV 0 end-1] v1 [lrange $pointsV 1 end] {
        set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return [expr {$area / ($stop - $start)}]
}

# Last time at or after start that the waveform is outside center +/- band.
# Returns start when it never is, and the end of the waveform when it still
# is there.
proc measure::last_outside {times values center band start} {
    check $times $values
    if {$band <= 0} {
        error "measure: band must be positive"
    }
    if {$start < [lindex $times 0] || $start >= [lindex $times end]} {
        error "measure: start $start lies outside the waveform"
    }
    set pointsT [list $start]
    set pointsV [list [at $times $values $start]]
    foreach time $times value $values {
        if {$time > $start} {
            lappend pointsT $time
            lappend pointsV $value
        }
    }

    set last -1
    set index 0
    foreach value $pointsV {
        if {abs($value - $center) > $band} {
            set last $index
        }
        incr index
    }
    if {$last < 0} {
        return $start
    }
    if {$last == [llength $pointsT] - 1} {
        return [lindex $pointsT end]
    }

    set t0 [lindex $pointsT $last]
    set t1 [lindex $pointsT [expr {$last + 1}]]
    set v0 [lindex $pointsV $last]
    set v1 [lindex $pointsV [expr {$last + 1}]]
    set edge [expr {$v0 > $center ? $center + $band : $center - $band}]
    return [expr {$t0 + ($t1 - $t0) * ($v0 - $edge) / ($v0 - $v1)}]
}

# The samples at or before stop, as a list of times and a list of values.
proc measure::before {times values stop} {
    set kept [list]
    set keptV [list]
    foreach time $times value $values {
        if {$time <= $stop} {
            lappend kept $time
            lappend keptV $value
        }
    }
    return [list $kept $keptV]
}

# Largest distance from level at or after start.
proc measure::peak {times values level start} {
    check $times $values
    set result 0.0
    foreach time $times value $values {
        if {$time >= $start && abs($value - $level) > $result} {
            set result [expr {abs($value - $level)}]
        }
    }
    return $result
}

# Signed largest distance from level at or after start, and its time.
proc measure::excursion {times values level start} {
    check $times $values
    set result {}
    foreach time $times value $values {
        if {$time >= $start && ($result eq "" || abs($value - $level) > abs([lindex $result 0]))} {
            set result [list [expr {$value - $level}] $time]
        }
    }
    if {$result eq ""} {
        error "measure: no sample at or after $start"
    }
    return $result
}

# -----------------------------------------------------------------------------
# Settling and recovery
# -----------------------------------------------------------------------------
# Settling time from the start of the input edge to the last exit from a band
# of fraction times the step around the final level, which is averaged over
# the last window of the phase.
proc measure::settling {times values edge stop step fraction window} {
    set final [mean $times $values [expr {$stop - $window}] $stop]
    set band [expr {abs($step) * $fraction}]

    # A level still moving by more than the band in the last window is not
    # settled, and the whole phase is returned.
    foreach time $times value $values {
        if {$time >= $stop - $window && $time <= $stop && abs($value - $final) > $band} {
            return [list [expr {$stop - $edge}] $final]
        }
    }
    lassign [before $times $values $stop] inside insideV
    return [list [expr {[last_outside $inside $insideV $final $band $edge] - $edge}] $final]
}

# Level of each node over the window that ends at each of the given times,
# as a dict of node to one mean a time.
proc measure::levels {wave nodes ends window} {
    set times [waveform::scale $wave]
    set result [dict create]
    foreach node $nodes {
        set values [waveform::column $wave $node]
        dict set result $node [lmap end $ends {mean $times $values [expr {$end - $window}] $end}]
    }
    return $result
}

# Recovery after a strike at time strike: the level is averaged over the
# window that ends 1 ns before it. The simulator need not place a sample on
# the strike itself, and a window reaching it would average in the first
# step of the pulse.
# A dead or misbiased amplifier recovers at once to a level of its own, so a
# run whose out sits more than 50 mV from the deck's level before the strike
# fails.
proc measure::at_level {level target} {
    if {abs($level - $target) > 0.05} {
        error [format "measure: out sits at %.4f V before the strike, not at the deck's %.4f V" $level $target]
    }
    return $level
}

proc measure::recovery {times values strike tolerance window} {
    set guard 1e-9
    set level [mean $times $values [expr {$strike - $guard - $window}] [expr {$strike - $guard}]]
    set back [last_outside $times $values $level $tolerance $strike]
    return [list [expr {$back - $strike}] [peak $times $values $level $strike] $level]
}

# Start-up time: last instant outside the band around target, less the time
# the supply reached its threshold. A current still outside at the end of the
# run gives the run length.
proc measure::startup {times values target fraction ready} {
    if {$target == 0} {
        error "measure: start-up target is zero"
    }
    set band [expr {abs($target) * $fraction}]
    return [expr {[last_outside $times $values $target $band $ready] - $ready}]
}

# Response to a kick at time edge, up to stop: the time to the last exit
# from 1 % of final, and the ringing, the largest swing past final on the
# far side of the first peak, as a percentage of that peak. A peak inside the
# band counts as the band, so that a response too small to judge rings 0.
proc measure::kick {times values final edge stop} {
    check $times $values
    if {$final == 0} {
        error "measure: kick around a final level of zero"
    }
    set band [expr {abs($final) * 0.01}]
    set peak 0.0
    set peakAt $edge
    foreach time $times value $values {
        if {$time >= $edge && $time <= $stop && abs($value - $final) > abs($peak)} {
            set peak [expr {$value - $final}]
            set peakAt $time
        }
    }
    set swing 0.0
    foreach time $times value $values {
        if {$time > $peakAt && $time <= $stop} {
            set past [expr {$peak > 0 ? $final - $value : $value - $final}]
            if {$past > $swing} {
                set swing $past
            }
        }
    }
    lassign [before $times $values $stop] inside insideV
    set back [expr {[last_outside $inside $insideV $final $band $edge] - $edge}]
    set scale [expr {max(abs($peak), $band)}]
    return [list $back [expr {100.0 * $swing / $scale}]]
}

# First time the waveform crosses level, at or after start; error if never.
proc measure::crossing {times values level start} {
    check $times $values
    set previousT {}
    foreach time $times value $values {
        if {$time < $start} {
            continue
        }
        if {$previousT ne {}} {
            if {($previousV - $level) * ($value - $level) <= 0 && $value != $previousV} {
                return [expr {$previousT + ($time - $previousT) * ($level - $previousV) / ($value - $previousV)}]
            }
            if {$value == $level} {
                return $time
            }
        } elseif {$value == $level} {
            return $time
        }
        set previousT $time
        set previousV $value
    }
    error "measure: the waveform never crosses $level"
}

# -----------------------------------------------------------------------------
# Loop gain by Tian's method
# -----------------------------------------------------------------------------
# The loop is broken by a series source vi from the return node a to the
# forward node b and a current source ii into b. Run 1 drives vi alone and
# gives v(a) and v(b). Run 2 drives ii alone and gives the current i(vi),
# which flows from b to a through the source. With Tv = -v(a)/v(b) and
# Ti = -i_y/i_x, where i_y = -i(vi) reaches b through the source and
# i_x = 1 + i_y leaves b into the amplifier, the loop gain is
# T = (Tv Ti - 1) / (Tv + Ti + 2).
proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set denominator [expr {$br * $br + $bi * $bi}]
    if {$denominator == 0} {
        error "measure: division by zero in loop gain"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $denominator}] \
                 [expr {($ai * $br - $ar * $bi) / $denominator}]]
}

proc measure::tian {returned forward current} {
    if {[llength $returned] != [llength $forward] || [llength $forward] != [llength $current]
            || [llength $forward] < 2} {
        error "measure: Tian's method needs three vectors of equal length"
    }
    set result {}
    foreach va $returned vb $forward ivi $current {
        set tv [cdiv [list [expr {-[lindex $va 0]}] [expr {-[lindex $va 1]}]] $vb]
        set iy [list [expr {-[lindex $ivi 0]}] [expr {-[lindex $ivi 1]}]]
        set ix [list [expr {1.0 + [lindex $iy 0]}] [lindex $iy 1]]
        set ti [cdiv [list [expr {-[lindex $iy 0]}] [expr {-[lindex $iy 1]}]] $ix]
        set product [cmul $tv $ti]
        set numerator [list [expr {[lindex $product 0] - 1.0}] [lindex $product 1]]
        set denominator [list [expr {[lindex $tv 0] + [lindex $ti 0] + 2.0}] \
                              [expr {[lindex $tv 1] + [lindex $ti 1]}]]
        lappend result [cdiv $numerator $denominator]
    }
    return $result
}

# Loop gain from the two runs of a Tian break written by wrdata: the
# voltage run holds v(fb) and v(inm), the current run i(vbreak). Returns the
# frequencies and the gains.
proc measure::tian_runs {voltage_path current_path} {
    set voltage [waveform::read $voltage_path]
    set current [waveform::read $current_path]
    set frequencies [waveform::scale $voltage]
    if {$frequencies ne [waveform::scale $current]} {
        error "measure: $current_path has other frequencies than $voltage_path"
    }
    set gains [tian [waveform::complex $voltage v(fb)] [waveform::complex $voltage v(inm)] \
                   [waveform::complex $current i(vbreak)]]
    return [list $frequencies $gains]
}

# Magnitude in dB and phase in degrees, the phase unwrapped from its value
# at the first frequency.
proc measure::bode {gains} {
    set pi [expr {acos(-1)}]
    set magnitudes {}
    set phases {}
    set previous {}
    foreach gain $gains {
        lassign $gain re im
        set size [expr {hypot($re, $im)}]
        if {$size == 0} {
            error "measure: loop gain is zero"
        }
        lappend magnitudes [expr {20.0 * log10($size)}]
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne {}} {
            while {$phase - $previous > 180.0} { set phase [expr {$phase - 360.0}] }
            while {$phase - $previous < -180.0} { set phase [expr {$phase + 360.0}] }
        }
        lappend phases $phase
        set previous $phase
    }
    return [list $magnitudes $phases]
}

# Phase margin at every crossing of 0 dB, and gain margin at every crossing
# of -180 degrees; the worst of each is returned. A loop whose gain at the
# first frequency is not negative feedback (phase beyond +/-90 degrees)
# gets a phase margin of 0.
proc measure::margins {frequencies gains} {
    if {[llength $frequencies] != [llength $gains] || [llength $gains] < 2} {
        error "measure: margins need frequencies and gains of equal length"
    }
    lassign [bode $gains] magnitudes phases
    set dc [lindex $magnitudes 0]
    set phase0 [lindex $phases 0]
    if {$dc <= 0} {
        error "measure: loop gain is below 0 dB at the first frequency"
    }

    set result [dict create dc_db $dc]
    set count [llength $frequencies]
    for {set index 1} {$index < $count} {incr index} {
        set m0 [lindex $magnitudes [expr {$index - 1}]]
        set m1 [lindex $magnitudes $index]
        set p0 [lindex $phases [expr {$index - 1}]]
        set p1 [lindex $phases $index]
        set f0 [expr {log10([lindex $frequencies [expr {$index - 1}]])}]
        set f1 [expr {log10([lindex $frequencies $index])}]

        if {$m0 > 0 && $m1 <= 0} {
            set share [expr {$m0 / ($m0 - $m1)}]
            set phase [expr {$p0 + $share * ($p1 - $p0)}]
            set margin [expr {abs($phase0) > 90.0 ? 0.0 : 180.0 + $phase}]
            if {![dict exists $result pm_deg] || $margin < [dict get $result pm_deg]} {
                dict set result pm_deg $margin
                dict set result ugf_hz [expr {pow(10, $f0 + $share * ($f1 - $f0))}]
            }
        }
        if {($p0 + 180.0) * ($p1 + 180.0) <= 0 && $p0 != $p1} {
            set share [expr {($p0 + 180.0) / ($p0 - $p1)}]
            set margin [expr {-($m0 + $share * ($m1 - $m0))}]
            if {![dict exists $result gm_db] || $margin < [dict get $result gm_db]} {
                dict set result gm_db $margin
            }
        }
    }
    if {![dict exists $result pm_deg]} {
        error "measure: loop gain never falls through 0 dB"
    }
    if {![dict exists $result gm_db]} {
        # Phase never reaches -180 degrees in the sweep: the margin at the
        # last frequency is a lower bound.
        dict set result gm_db [expr {-[lindex $magnitudes end]}]
        dict set result gm_bound 1
    }
    return $result
}

# -----------------------------------------------------------------------------
# Output range of a DC transfer
# -----------------------------------------------------------------------------
# Incremental gain of each interval of a swept transfer, placed at the
# interval's mean output. Returns the output points and the gains.
proc measure::incremental {inputs outputs} {
    if {[llength $inputs] < 3 || [llength $inputs] != [llength $outputs]} {
        error "measure: a transfer needs three or more points and equal lengths"
    }
    set points {}
    set gains {}
    foreach i0 [lrange $inputs 0 end-1] i1 [lrange $inputs 1 end] \
            o0 [lrange $outputs 0 end-1] o1 [lrange $outputs 1 end] {
        if {$i1 <= $i0} {
            error "measure: the input does not rise at $i1"
        }
        lappend points [expr {0.5 * ($o0 + $o1)}]
        lappend gains [expr {($o1 - $o0) / ($i1 - $i0)}]
    }
    return [list $points $gains]
}

# Edge of the band on one side of the level: walks the intervals in the
# given order from the level and returns the output where the gain's
# relative deviation first reaches tolerance, interpolated from the last
# interval inside, and whether the band held to the end of the sweep.
proc measure::band_edge {points deviations order level tolerance} {
    set inside [list $level 0.0]
    foreach index $order {
        set point [lindex $points $index]
        set deviation [lindex $deviations $index]
        if {$deviation > $tolerance} {
            lassign $inside pointIn deviationIn
            set share [expr {($tolerance - $deviationIn) / ($deviation - $deviationIn)}]
            return [list [expr {$pointIn + $share * ($point - $pointIn)}] 0]
        }
        set inside [list $point $deviation]
    }
    return [list [lindex $inside 0] 1]
}

# Output range over which the incremental gain stays within tolerance
# (relative) of its value where the output crosses level. Returns a dict of
# gain, low and high, with low_bound and high_bound set to 1 where the band
# held to the end of the sweep, so that the edge lies beyond the figure.
proc measure::linear_range {inputs outputs level tolerance} {
    if {$tolerance <= 0} {
        error "measure: tolerance must be positive"
    }
    lassign [incremental $inputs $outputs] points gains
    set count [llength $points]

    # gain where the output first crosses level
    set cross -1
    for {set index 0} {$index < $count - 1} {incr index} {
        set p0 [lindex $points $index]
        set p1 [lindex $points [expr {$index + 1}]]
        if {($p0 - $level) * ($p1 - $level) <= 0 && $p0 != $p1} {
            set cross $index
            break
        }
    }
    if {$cross < 0} {
        error "measure: the output never crosses $level V"
    }
    set p0 [lindex $points $cross]
    set p1 [lindex $points [expr {$cross + 1}]]
    set g0 [lindex $gains $cross]
    set g1 [lindex $gains [expr {$cross + 1}]]
    set gain [expr {$g0 + ($g1 - $g0) * ($level - $p0) / ($p1 - $p0)}]
    if {$gain == 0} {
        error "measure: the gain at $level V is zero"
    }

    set deviations [lmap value $gains {expr {abs($value / $gain - 1.0)}}]
    set below {}
    for {set index $cross} {$index >= 0} {incr index -1} {
        lappend below $index
    }
    set above {}
    for {set index [expr {$cross + 1}]} {$index < $count} {incr index} {
        lappend above $index
    }
    lassign [band_edge $points $deviations $below $level $tolerance] first firstBound
    lassign [band_edge $points $deviations $above $level $tolerance] second secondBound

    # An inverting transfer reaches its low output at the high input.
    if {$first <= $second} {
        return [dict create gain $gain low $first high $second low_bound $firstBound high_bound $secondBound]
    }
    return [dict create gain $gain low $second high $first low_bound $secondBound high_bound $firstBound]
}

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------
proc measure::figure {name value {digits 6}} {
    if {![string is double -strict $value] || $value != $value} {
        error "measure: figure $name is not a number: $value"
    }
    puts [format "%s = %.*g" $name $digits $value]
}

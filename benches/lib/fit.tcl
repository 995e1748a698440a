# =============================================================================
# fit.tcl  Model parameters from transistor runs
# =============================================================================

namespace eval fit {}

# -----------------------------------------------------------------------------
# Complex numbers as {re im}
# -----------------------------------------------------------------------------
proc fit::cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc fit::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc fit::cabs {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc fit::cdeg {a} {
    return [expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / acos(-1)}]
}

# -----------------------------------------------------------------------------
# Loop gain of the model's equations
# -----------------------------------------------------------------------------
# With vid = 1 and the loop open at fb, Kirchhoff's law at o1 and out reads
#   o1:   gm1 + y1 V1 + ym (V1 - Vo) = 0
#   out:  gm2 V1 + y2 Vo + ym (Vo - V1) = 0
# where ym is the Miller branch, cc in series with rz, and y2 holds r2, the
# divider, c2 and the load cl. The loop gain is Vo times the divider ratio.
proc fit::loop_gain {params frequency} {
    foreach name {gm1 r1 c1 cc rz gm2 r2 c2 rtop rbottom cl} {
        set $name [dict get $params $name]
    }
    set w [expr {2.0 * acos(-1) * $frequency}]
    set y1 [list [expr {1.0 / $r1}] [expr {$w * $c1}]]
    set ym [measure::cdiv [list 0.0 [expr {$w * $cc}]] [list 1.0 [expr {$w * $cc * $rz}]]]
    set y2 [list [expr {1.0 / $r2 + 1.0 / ($rtop + $rbottom)}] [expr {$w * ($c2 + $cl)}]]

    set a [cadd $y1 $ym]
    set d [cadd $y2 $ym]
    set determinant [cadd [measure::cmul $a $d] [measure::cmul $ym [csub [list $gm2 0.0] $ym]]]
    set vo [measure::cdiv [measure::cmul [list $gm1 0.0] [csub [list $gm2 0.0] $ym]] $determinant]
    set ratio [expr {$rbottom / ($rtop + $rbottom)}]
    return [list [expr {[lindex $vo 0] * $ratio}] [expr {[lindex $vo 1] * $ratio}]]
}

# -----------------------------------------------------------------------------
# Small-signal fit
# -----------------------------------------------------------------------------
# Phase in degrees of a measured loop gain at frequency, interpolated in
# log frequency on the unwrapped phase.
proc fit::phase_at {frequencies gains frequency} {
    lassign [measure::bode $gains] magnitudes phases
    for {set index 1} {$index < [llength $frequencies]} {incr index} {
        set f0 [lindex $frequencies [expr {$index - 1}]]
        set f1 [lindex $frequencies $index]
        if {$f0 <= $frequency && $frequency <= $f1} {
            set share [expr {log($frequency / $f0) / log($f1 / $f0)}]
            set p0 [lindex $phases [expr {$index - 1}]]
            return [expr {$p0 + $share * ([lindex $phases $index] - $p0)}]
        }
    }
    error "fit: $frequency Hz lies outside the measured loop gain"
}

# Targets: loop gain dc_db at low frequency, crossover ugf_hz, its phase
# margin pm_deg, the loop's phase phase4_deg at four times ugf_hz, and a2,
# the output stage's gain from o1 to out. fixed holds cc rz c2 rtop rbottom
# and cl. The first stage's gain a1 follows from dc_db and a2. For each gm2
# and c1, gm1 is set so that the loop crosses 0 dB at ugf_hz; gm2 and c1 are
# then chosen so that both phases match, on a logarithmic grid first and by
# a shrinking search around its best point.
proc fit::small_signal {targets fixed} {
    foreach name {dc_db ugf_hz pm_deg phase4_deg a2} {
        if {![dict exists $targets $name]} {
            error "fit: target $name is missing"
        }
        set $name [dict get $targets $name]
        if {![string is double -strict [set $name]] || [set $name] != [set $name]} {
            error "fit: target $name is not a number"
        }
    }
    if {$a2 <= 1 || $ugf_hz <= 0 || $dc_db <= 0 || $pm_deg <= 0 || $pm_deg >= 90
            || $phase4_deg > $pm_deg - 180.0} {
        error "fit: targets out of range (a2 $a2, ugf $ugf_hz Hz, dc $dc_db dB, pm $pm_deg deg, phase $phase4_deg deg)"
    }
    set ratio [expr {[dict get $fixed rbottom] / ([dict get $fixed rtop] + [dict get $fixed rbottom])}]
    set a1 [expr {pow(10.0, $dc_db / 20.0) / $ratio / $a2}]
    set goal [list $pm_deg $phase4_deg]

    set best {}
    for {set i 0} {$i <= 16} {incr i} {
        for {set j 0} {$j <= 20} {incr j} {
            set x [expr {-5.0 + $i * 0.25}]
            set y [expr {-15.0 + $j * 0.25}]
            if {[catch {cost $fixed $a1 $a2 $ugf_hz $goal $x $y} value]} {
                continue
            }
            if {$best eq {} || $value < [lindex $best 0]} {
                set best [list $value $x $y]
            }
        }
    }
    if {$best eq {}} {
        error "fit: no output stage on the grid crosses at $ugf_hz Hz"
    }
    # Newton's rule on both phase errors, in the logarithms of gm2 and c1,
    # with a difference Jacobian and the step halved until the error falls
    lassign $best value x y
    for {set iteration 0} {$iteration < 40 && $value > 1e-8} {incr iteration} {
        lassign [residual $fixed $a1 $a2 $ugf_hz $goal $x $y] r1 r2
        set h 1e-4
        lassign [residual $fixed $a1 $a2 $ugf_hz $goal [expr {$x + $h}] $y] a b
        lassign [residual $fixed $a1 $a2 $ugf_hz $goal $x [expr {$y + $h}]] c d
        set j11 [expr {($a - $r1) / $h}]
        set j21 [expr {($b - $r2) / $h}]
        set j12 [expr {($c - $r1) / $h}]
        set j22 [expr {($d - $r2) / $h}]
        set determinant [expr {$j11 * $j22 - $j12 * $j21}]
        if {$determinant == 0} {
            break
        }
        set dx [expr {-($j22 * $r1 - $j12 * $r2) / $determinant}]
        set dy [expr {-($j11 * $r2 - $j21 * $r1) / $determinant}]
        set scale 1.0
        set moved 0
        while {$scale > 1e-3} {
            set nx [expr {$x + $scale * $dx}]
            set ny [expr {$y + $scale * $dy}]
            if {![catch {cost $fixed $a1 $a2 $ugf_hz $goal $nx $ny} trial] && $trial < $value} {
                lassign [list $trial $nx $ny] value x y
                set moved 1
                break
            }
            set scale [expr {$scale / 2.0}]
        }
        if {!$moved} {
            break
        }
    }
    set params [point $fixed $a1 $a2 $ugf_hz [expr {pow(10, $x)}] [expr {pow(10, $y)}]]
    if {abs([dict get $params pm_deg] - $pm_deg) > 0.5
            || abs([dict get $params phase4_deg] - $phase4_deg) > 2.0} {
        error "fit: best output stage gives [dict get $params pm_deg] and [dict get $params phase4_deg] deg against $pm_deg and $phase4_deg deg"
    }
    return $params
}

# phase errors in degrees for gm2 = 10^x and c1 = 10^y, and their squared sum
proc fit::residual {fixed a1 a2 ugf_hz goal x y} {
    set params [point $fixed $a1 $a2 $ugf_hz [expr {pow(10, $x)}] [expr {pow(10, $y)}]]
    lassign $goal pm phase4
    return [list [expr {[dict get $params pm_deg] - $pm}] [expr {[dict get $params phase4_deg] - $phase4}]]
}

proc fit::cost {fixed a1 a2 ugf_hz goal x y} {
    lassign [residual $fixed $a1 $a2 $ugf_hz $goal $x $y] first second
    return [expr {$first * $first + $second * $second}]
}

# gm1 for one gm2 and c1, by Newton's rule on |T| at ugf_hz, which grows in
# proportion to gm1 well above the first pole
proc fit::point {fixed a1 a2 ugf_hz gm2 c1} {
    set divider [expr {[dict get $fixed rtop] + [dict get $fixed rbottom]}]
    set conductance [expr {$gm2 / $a2 - 1.0 / $divider}]
    if {$conductance <= 0} {
        error "fit: the divider alone loads out more than a2 allows"
    }
    set params [dict merge $fixed [dict create gm2 $gm2 c1 $c1 r2 [expr {1.0 / $conductance}]]]
    set gm1 1e-4
    for {set iteration 0} {$iteration < 30} {incr iteration} {
        dict set params gm1 $gm1
        dict set params r1 [expr {$a1 / $gm1}]
        set size [cabs [loop_gain $params $ugf_hz]]
        if {abs($size - 1.0) < 1e-9} {
            break
        }
        set gm1 [expr {$gm1 / $size}]
    }
    set gain [loop_gain $params $ugf_hz]
    if {abs([cabs $gain] - 1.0) > 1e-6} {
        error "fit: no pair transconductance crosses at $ugf_hz Hz"
    }
    dict set params pm_deg [expr {180.0 + [cdeg $gain]}]
    set phase4 [cdeg [loop_gain $params [expr {4.0 * $ugf_hz}]]]
    if {$phase4 > 0} {
        set phase4 [expr {$phase4 - 360.0}]
    }
    dict set params phase4_deg $phase4
    return $params
}

# The drawn output stage carries capacitance of its own on out, which the
# fixed load leaves out. With c2 at zero both phases could not be met at the
# fast corners, so c2 is raised from zero in steps until they are.
proc fit::with_output_capacitance {targets fixed {step 0.1e-12} {steps 20}} {
    for {set index 0} {$index <= $steps} {incr index} {
        set c2 [expr {$index * $step}]
        if {![catch {small_signal $targets [dict replace $fixed c2 $c2]} result]} {
            return $result
        }
    }
    error "fit: no output capacitance up to [expr {$steps * $step * 1e12}] pF meets both phases: $result"
}

# -----------------------------------------------------------------------------
# Large-signal fit
# -----------------------------------------------------------------------------
# Slew: the steepest slope of out between start and stop, and the input
# difference v(inp) - v(fb) at that instant. The first stage then delivers
# cc times the slope, and the limit of limit tanh(gm1 vid / limit) that gives
# it is found by bisection. A positive step fits the rising limit.
proc fit::slew {times out difference start stop cc gm1} {
    measure::check $times $out
    measure::check $times $difference
    set steepest 0.0
    set at {}
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set t0 [lindex $times [expr {$index - 1}]]
        set t1 [lindex $times $index]
        if {$t0 < $start || $t1 > $stop || $t1 <= $t0} {
            continue
        }
        set slope [expr {([lindex $out $index] - [lindex $out [expr {$index - 1}]]) / ($t1 - $t0)}]
        if {abs($slope) > abs($steepest)} {
            set steepest $slope
            set at $index
        }
    }
    if {$at eq {}} {
        error "fit: no samples between $start and $stop s"
    }
    set vid [expr {0.5 * ([lindex $difference $at] + [lindex $difference [expr {$at - 1}]])}]
    if {$vid * $steepest <= 0} {
        error "fit: out moves against the input difference at the steepest point"
    }
    set current [expr {abs($cc * $steepest)}]
    set linear [expr {$gm1 * abs($vid)}]

    # An edge that the first stage follows linearly sets no limit of its own.
    # The limit then goes to ten times the largest linear current of the
    # step, where tanh takes off less than 0.4 %.
    if {$linear <= $current} {
        set widest 0.0
        foreach time $times value $difference {
            if {$time >= $start && $time <= $stop && abs($value) > $widest} {
                set widest [expr {abs($value)}]
            }
        }
        return [dict create limit [expr {10.0 * $gm1 * $widest}] slope $steepest vid $vid limited 0]
    }
    # limit tanh(linear / limit) rises with limit, from 0 towards linear
    set low $current
    set high [expr {1e3 * $current}]
    if {$high * tanh($linear / $high) < $current} {
        error "fit: no current limit reproduces the slope"
    }
    for {set iteration 0} {$iteration < 100} {incr iteration} {
        set middle [expr {0.5 * ($low + $high)}]
        if {$middle * tanh($linear / $middle) < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [dict create limit [expr {0.5 * ($low + $high)}] slope $steepest vid $vid limited 1]
}

# Output limits from a slow sweep: the highest and lowest out, as headroom
# below the supply and above vss.
proc fit::limits {out supply} {
    if {[llength $out] < 2} {
        error "fit: the sweep holds fewer than two points"
    }
    set high [tcl::mathfunc::max {*}$out]
    set low [tcl::mathfunc::min {*}$out]
    if {$high <= $low || $high > $supply} {
        error "fit: the sweep's output range $low to $high V is not inside the supply"
    }
    return [dict create headhi [expr {$supply - $high}] headlo $low]
}

# Stage gain from o1 to out between two levels of out, by interpolation in
# the sweep: both levels must be crossed.
proc fit::stage_gain {out o1 low high} {
    set points {}
    foreach level [list $low $high] {
        set found 0
        for {set index 1} {$index < [llength $out]} {incr index} {
            set v0 [lindex $out [expr {$index - 1}]]
            set v1 [lindex $out $index]
            if {($v0 - $level) * ($v1 - $level) <= 0 && $v1 != $v0} {
                set share [expr {($level - $v0) / ($v1 - $v0)}]
                set o0 [lindex $o1 [expr {$index - 1}]]
                lappend points [expr {$o0 + $share * ([lindex $o1 $index] - $o0)}]
                set found 1
                break
            }
        }
        if {!$found} {
            error "fit: the sweep never reaches $level V"
        }
    }
    lassign $points first second
    if {$first == $second} {
        error "fit: o1 does not move between $low and $high V"
    }
    return [expr {abs(($high - $low) / ($second - $first))}]
}

# Trim terms from offsets read at en low, code 0 and each bit alone.
proc fit::trim {offsets} {
    foreach name {off code0 bit0 bit1 bit2 bit3 bit4 bit5} {
        if {![dict exists $offsets $name]} {
            error "fit: offset at $name is missing"
        }
    }
    set result [dict create os0 [dict get $offsets off] \
                    shift [expr {[dict get $offsets code0] - [dict get $offsets off]}]]
    foreach bit {0 1 2 3 4 5} {
        dict set result w$bit [expr {[dict get $offsets bit$bit] - [dict get $offsets code0]}]
    }
    return $result
}

# Ratio of each bit's weight to the next lower one.
proc fit::ratios {weights} {
    set result {}
    for {set bit 1} {$bit < [llength $weights]} {incr bit} {
        set lower [lindex $weights [expr {$bit - 1}]]
        if {$lower == 0} {
            error "fit: bit [expr {$bit - 1}] has no weight"
        }
        lappend result [expr {[lindex $weights $bit] / $lower}]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Simulation output
# -----------------------------------------------------------------------------
# "name = value" lines printed by a run, in order
proc fit::printed {text name} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp "^\\s*[string map {( \\( ) \\) . \\.} $name]\\s*=\\s*(\\S+)\\s*$" $line -> number]} {
            if {![string is double -strict $number]} {
                error "fit: $name printed as '$number'"
            }
            lappend values $number
        }
    }
    return $values
}

# Settling on out and on the hold capacitor as the settle bench judges it;
# for each edge the later of the two.
proc fit::settling {path} {
    set wave [waveform::read $path]
    set times [waveform::scale $wave]
    set out [waveform::column $wave v(out)]
    set low [measure::mean $times $out 0.4e-6 0.5e-6]
    set high [measure::mean $times $out 3.4e-6 3.5e-6]
    set step [expr {$high - $low}]
    if {abs($step) < 0.5} {
        error "fit: the step in $path is only $step V"
    }
    set result {}
    foreach {edge stop sign} {0.5e-6 3.5e-6 1 3.5e-6 6.5e-6 -1} {
        set worst 0.0
        foreach node {v(out) v(hold)} {
            set values [waveform::column $wave $node]
            set time [lindex [measure::settling $times $values $edge $stop [expr {$sign * $step}] 1e-3 100e-9] 0]
            set worst [expr {max($worst, $time)}]
        }
        lappend result $worst
    }
    return $result
}

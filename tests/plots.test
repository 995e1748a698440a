# =============================================================================
# plots.test  Unit tests of the datasheet plot tables
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. doc plots extract.tcl]

namespace eval plotcase {}

proc plotcase::near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc plotcase::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ngspice wrdata layout: a row of names, then rows of numbers.
proc plotcase::wrdata {path names rows} {
    set lines [list " [join $names {  }]"]
    foreach row $rows {
        lappend lines " [join [lmap value $row {format %.10e $value}] {  }]"
    }
    return [write $path "[join $lines \n]\n"]
}

# The numeric rows of a plot table, without its header and block breaks.
proc plotcase::rows {text} {
    set result {}
    foreach line [split $text \n] {
        if {[string trim $line] eq "" || [string match #* $line]} {
            continue
        }
        lappend result [regexp -all -inline {\S+} $line]
    }
    return $result
}

# The row whose first column is nearest to value.
proc plotcase::row_at {rows value} {
    set best {}
    foreach row $rows {
        if {$best eq "" || abs([lindex $row 0] - $value) < abs([lindex $best 0] - $value)} {
            set best $row
        }
    }
    return $best
}

set plotcase::extracted "* The cells of bench settle\n* core, extracted by Magic\n.subckt core vdd vss inp inm\n.ends core\n"
set plotcase::schematic "* The cells of bench settle\n.subckt core vdd vss inp inm\n.ends core\n"

# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------
test run-parse-corner {a two-word corner is split from its swept values} -body {
    plots::parse_run ss_cold_tfall_2e-10_vhold_0.5
} -result {ss_cold {tfall 2e-10 vhold 0.5}}

test run-parse-plain {a corner alone has no swept values} -body {
    plots::parse_run ff_hot
} -result {ff_hot {}}

test run-parse-unknown {a folder of another corner fails} -body {
    plots::parse_run ss_coldest_vhold_0.5
} -returnCodes error -match glob -result {*names no corner*}

test run-parse-odd {a name without its value fails} -body {
    plots::parse_run tt_sample
} -returnCodes error -match glob -result {*names and values*}

test run-folder-order {the swept names are found in either order} -body {
    set bench [makeDirectory strike_order]
    file mkdir [file join $bench tt_vhold_0.5_tfall_2e-10] [file join $bench tt_tfall_9e-09_vhold_0.5]
    list [file tail [plots::run_folder $bench tt tfall 2e-10 vhold 0.5]] \
         [file tail [plots::run_folder $bench tt tfall 9e-9 vhold 0.5]]
} -result {tt_vhold_0.5_tfall_2e-10 tt_tfall_9e-09_vhold_0.5}

test run-folder-extra {a run with a further swept value is not taken} -body {
    set bench [makeDirectory startup_extra]
    file mkdir [file join $bench ss_cold_sample_3_tramp_1e-05] [file join $bench ss_cold_tramp_1e-05]
    file tail [plots::run_folder $bench ss_cold tramp 1e-5]
} -result ss_cold_tramp_1e-05

test run-folder-missing {a run that is not there fails} -body {
    set bench [makeDirectory loop_missing]
    file mkdir [file join $bench tt_vhold_0.5]
    plots::run_folder $bench tt vhold 1.3
} -returnCodes error -match glob -result {*no run at tt vhold 1.3*}

test run-folder-twice {two folders for one run fail} -body {
    set bench [makeDirectory loop_twice]
    file mkdir [file join $bench tt_vhold_0.5] [file join $bench tt_vhold_.5]
    plots::run_folder $bench tt vhold 0.5
} -returnCodes error -match glob -result {*2 runs at tt vhold 0.5*}

test run-folder-no-bench {a bench folder that is not there fails} -body {
    plots::run_folder [file join [temporaryDirectory] no_such_bench] tt
} -returnCodes error -match glob -result {no folder*}

# -----------------------------------------------------------------------------
# View of the core
# -----------------------------------------------------------------------------
test view-extracted {cells from Magic are the extracted core} -body {
    set folder [makeDirectory view_extracted]
    plotcase::write [file join $folder cells.spice] $plotcase::extracted
    plots::core_view $folder
} -result {extracted core}

test view-schematic {cells without extraction are the schematic core} -body {
    set folder [makeDirectory view_schematic]
    plotcase::write [file join $folder cells.spice] $plotcase::schematic
    plots::core_view $folder
} -result {schematic core}

test view-four {cells with all four blocks from Magic are four extracted blocks} -body {
    set folder [makeDirectory view_four]
    set text "* The cells of bench settle\n"
    foreach block {ref core outstage trimdac} {
        append text "* $block, extracted by Magic\n.subckt $block vdd vss\n.ends $block\n"
    }
    plotcase::write [file join $folder cells.spice] $text
    plots::core_view $folder
} -result {four extracted blocks}

test view-some {cells with two blocks from Magic name both, core first} -body {
    set folder [makeDirectory view_some]
    set text "* The cells of bench settle\n.subckt ref vdd vss\n.ends ref\n"
    append text "* trimdac, extracted by Magic\n.subckt trimdac vdd vss\n.ends trimdac\n"
    append text "* core, extracted by Magic\n.subckt core vdd vss\n.ends core\n"
    plotcase::write [file join $folder cells.spice] $text
    plots::core_view $folder
} -result {extracted core, trimdac}

test view-none {cells without a core fail} -body {
    set folder [makeDirectory view_none]
    plotcase::write [file join $folder cells.spice] "* The cells of bench settle\n.subckt ref vdd vss\n.ends ref\n"
    plots::core_view $folder
} -returnCodes error -match glob -result {*holds no core*}

test view-missing {a run without its cells fails} -body {
    plots::core_view [makeDirectory view_missing]
} -returnCodes error -match glob -result {no file*}

test view-mixed {runs of one bench on both views fail} -body {
    set first [makeDirectory view_first]
    set second [makeDirectory view_second]
    plotcase::write [file join $first cells.spice] $plotcase::extracted
    plotcase::write [file join $second cells.spice] $plotcase::schematic
    plots::bench_view [list $first $second]
} -returnCodes error -match glob -result {*mix views*}

# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------
# Output from low to high at rise_at with time constant tau, and the
# capacitor after it with its own constant and a final level 0.1 V short.
proc plotcase::settle_folder {name low high tau holdTau} {
    set folder [makeDirectory $name]
    set riseAt 0.5e-6
    write [file join $folder settle.params] "rise_at 5E-07\nfall_at 3.5E-06\nstop 6.5E-06\n"
    write [file join $folder cells.spice] $plotcase::extracted
    set holdHigh [expr {$high - 0.1}]
    set rows {}
    for {set index 0} {$index <= 3500} {incr index} {
        set time [expr {$index * 1e-9}]
        if {$time <= $riseAt} {
            set out $low
            set hold $low
        } else {
            set out [expr {$high + ($low - $high) * exp(-($time - $riseAt) / $tau)}]
            set hold [expr {$holdHigh + ($low - $holdHigh) * exp(-($time - $riseAt) / $holdTau)}]
        }
        lappend rows [list $time [expr {$out / 10.0}] $out $hold]
    }
    wrdata [file join $folder settle.txt] {time v(inp) v(out) v(hold)} $rows
    return $folder
}

test settle-error {300 ns after the edge, 50 ns and 60 ns constants leave 0.248 % and 0.590 %} -body {
    set rows [plotcase::rows [plots::settle [plotcase::settle_folder settle_known 0.5 1.3 50e-9 60e-9]]]
    lassign [plotcase::row_at $rows 0.3] time out hold outError holdError
    # out: 100 e^-6; hold: 100 x 0.7 e^-5 / 0.8, against the step on out
    list [plotcase::near $time 0.3 1e-9] [plotcase::near $outError 0.247875 2e-4] \
         [plotcase::near $holdError 0.589597 3e-4] [plotcase::near $hold [expr {1.2 - 0.7 * exp(-5)}] 1e-5]
} -result {1 1 1 1}

test settle-time-axis {time counts from the input edge and stops at the falling edge} -body {
    set rows [plotcase::rows [plots::settle [plotcase::settle_folder settle_axis 0.5 1.3 50e-9 60e-9]]]
    list [format %.3f [lindex $rows 0 0]] [format %.3f [lindex $rows end 0]] \
         [format %.1f [lindex $rows 0 3]]
} -result {-0.100 3.000 100.0}

test settle-falling {a waveform that falls at the rising edge fails} -body {
    plots::settle [plotcase::settle_folder settle_falling 1.3 0.5 50e-9 60e-9]
} -returnCodes error -match glob -result {*no rising step*}

test settle-missing {a run without its waveform fails} -body {
    set folder [plotcase::settle_folder settle_missing 0.5 1.3 50e-9 60e-9]
    file delete [file join $folder settle.txt]
    plots::settle $folder
} -returnCodes error -match glob -result {*no file*}

test settle-no-hold {a waveform without the capacitor fails} -body {
    set folder [makeDirectory settle_no_hold]
    plotcase::write [file join $folder settle.params] "rise_at 5E-07\nfall_at 3.5E-06\nstop 6.5E-06\n"
    plotcase::wrdata [file join $folder settle.txt] {time v(inp) v(out)} \
        {{0 0.05 0.5} {2e-6 0.13 1.3} {3.5e-6 0.13 1.3}}
    plots::settle $folder
} -returnCodes error -match glob -result {*no vector v(hold)*}

test settle-garbled-params {an edge time that is not a number fails} -body {
    set folder [plotcase::settle_folder settle_params 0.5 1.3 50e-9 60e-9]
    plotcase::write [file join $folder settle.params] "rise_at 5E-07\nfall_at soon\n"
    plots::settle $folder
} -returnCodes error -match glob -result {*not a name and a number*}

# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------
# Amplifier -k(f) from the forward node behind ro into the return node,
# input resistance ri, with k = k0 / (1 + jf/pole). Tian's two runs of that
# loop give a loop gain of k ri / (ri + ro).
proc plotcase::loop_folder {name k0 pole frequencies} {
    set folder [makeDirectory $name]
    set ro 1.0
    set ri 1e6
    set voltage {}
    set current {}
    foreach frequency $frequencies {
        set k [measure::cdiv [list $k0 0.0] [list 1.0 [expr {$frequency / $pole}]]]
        lassign $k kr ki
        set vb [measure::cdiv {1.0 0.0} [list [expr {1.0 + $kr + $ro / $ri}] $ki]]
        set va [list [expr {[lindex $vb 0] - 1.0}] [lindex $vb 1]]
        set v [measure::cdiv {1.0 0.0} [list [expr {1.0 / $ri + (1.0 + $kr) / $ro}] [expr {$ki / $ro}]]]
        set iy [measure::cmul [list [expr {-(1.0 + $kr) / $ro}] [expr {-$ki / $ro}]] $v]
        lappend voltage [list $frequency {*}$va {*}$vb]
        lappend current [list $frequency [expr {-[lindex $iy 0]}] [expr {-[lindex $iy 1]}]]
    }
    wrdata [file join $folder loop_voltage.txt] {frequency v(fb) v(fb) v(inm) v(inm)} $voltage
    wrdata [file join $folder loop_current.txt] {frequency i(vbreak) i(vbreak)} $current
    return $folder
}

test loop-one-pole {a gain of 1000 with a pole at 1 kHz reads 60 dB, then 57 dB and -45 degrees at the pole} -body {
    set rows [plotcase::rows [plots::loop [plotcase::loop_folder loop_known 1000.0 1e3 {1 1e3 1e5}]]]
    lassign [lindex $rows 0] frequency low lowPhase
    lassign [lindex $rows 1] frequency pole polePhase
    lassign [lindex $rows 2] frequency high highPhase
    list [plotcase::near $low 60.0 0.01] [plotcase::near $lowPhase -0.0573 0.001] \
         [plotcase::near $pole 56.99 0.01] [plotcase::near $polePhase -45.0 0.01] \
         [plotcase::near $high 20.0 0.01] [plotcase::near $highPhase -89.43 0.01]
} -result {1 1 1 1 1 1}

test loop-frequencies {runs at different frequencies fail} -body {
    set folder [plotcase::loop_folder loop_unequal 1000.0 1e3 {1 1e3 1e5}]
    plotcase::wrdata [file join $folder loop_current.txt] {frequency i(vbreak) i(vbreak)} \
        {{1 1 0} {1e3 1 0} {1e6 1 0}}
    plots::loop $folder
} -returnCodes error -match glob -result {*other frequencies*}

test loop-missing {a run without its current fails} -body {
    set folder [plotcase::loop_folder loop_missing 1000.0 1e3 {1 1e3 1e5}]
    file delete [file join $folder loop_current.txt]
    plots::loop $folder
} -returnCodes error -match glob -result {*no file*}

test loop-real {a voltage run without its imaginary parts fails} -body {
    set folder [plotcase::loop_folder loop_real 1000.0 1e3 {1 1e3 1e5}]
    plotcase::wrdata [file join $folder loop_voltage.txt] {frequency v(fb) v(inm)} \
        {{1 -1 0.001} {1e3 -1 0.001} {1e5 -1 0.001}}
    plots::loop $folder
} -returnCodes error -match glob -result {*not complex*}

# -----------------------------------------------------------------------------
# Trimmed residual
# -----------------------------------------------------------------------------
# Residuals at 27, -40 and 125 C, each at 1.8, 1.62 and 1.98 V.
proc plotcase::trim_log {values} {
    set lines {"offset_raw_mv = 2.5" "code = 45"}
    foreach value $values {
        lappend lines "residual_mv = $value" "step_ratio = 1"
    }
    return "[join $lines \n]\n"
}

test trim-worst {the worst over supply is taken at each temperature, wherever it lies} -body {
    set path [makeFile [plotcase::trim_log {0.1 0.3 0.2  0.5 0.4 0.1  0.2 0.6 0.9}] trim_worst.log]
    plots::residuals $path
} -result {0.5 0.3 0.9}

test trim-order {the worst of each temperature follows its own rows} -body {
    set path [makeFile [plotcase::trim_log {0.9 0.6 0.2  0.1 0.4 0.5  0.2 0.3 0.1}] trim_order.log]
    plots::residuals $path
} -result {0.5 0.9 0.3}

test trim-sign {a negative residual counts by its size} -body {
    set path [makeFile [plotcase::trim_log {0.1 -0.7 0.2  0.5 0.4 0.1  0.2 0.6 0.9}] trim_sign.log]
    plots::residuals $path
} -result {0.5 0.7 0.9}

test trim-short {eight residuals fail} -body {
    plots::residuals [makeFile [plotcase::trim_log {0.1 0.3 0.2  0.5 0.4 0.1  0.2 0.6}] trim_short.log]
} -returnCodes error -match glob -result {*8 residuals, not 9*}

test trim-nan {a residual that is not a number fails} -body {
    plots::residuals [makeFile [plotcase::trim_log {0.1 0.3 0.2  0.5 nan 0.1  0.2 0.6 0.9}] trim_nan.log]
} -returnCodes error -match glob -result {*where a number belongs*}

test trim-samples {each sample is one block of -40, 27 and 125 C} -body {
    set bench [makeDirectory trim_samples]
    foreach sample {1 2} values {{0.1 0.3 0.2  0.5 0.4 0.1  0.2 0.6 0.9} {1.1 0.2 0.2  0.3 0.4 0.1  0.7 0.6 0.2}} {
        set folder [file join $bench ff_hot_sample_$sample]
        plotcase::write [file join $folder command.log] [plotcase::trim_log $values]
    }
    plotcase::rows [lindex [plots::trim $bench ff_hot 2] 0]
} -result {{-40 1 0.5} {27 1 0.3} {125 1 0.9} {-40 2 0.4} {27 2 1.1} {125 2 0.7}}

test trim-missing-sample {a sample without its run fails} -body {
    set bench [makeDirectory trim_missing]
    plotcase::write [file join $bench tt_sample_1 command.log] \
        [plotcase::trim_log {0.1 0.3 0.2  0.5 0.4 0.1  0.2 0.6 0.9}]
    plots::trim $bench tt 2
} -returnCodes error -match glob -result {*no run at tt sample 2*}

# -----------------------------------------------------------------------------
# Strike recovery
# -----------------------------------------------------------------------------
# Post log of the strike bench for junctions given as name, recovery (ns)
# and peak (mV).
proc plotcase::strike_log {junctions} {
    set lines {}
    foreach {name back peak} $junctions {
        lappend lines [format "junction %-9s level 0.5001 V  peak %7.2f mV  back after %7.1f ns" $name $peak $back]
        lappend lines "recovery_ns = $back" "peak_mv = $peak"
    }
    return "[join $lines \n]\n"
}

test strike-parse {junction lines give recovery and peak} -body {
    plots::recoveries [makeFile [plotcase::strike_log {pair_p 120.5 3.25 out_n 2500 410}] strike_parse.log]
} -result {{pair_p out_n} {pair_p {120.5 3.25} out_n {2500.0 410.0}}}

test strike-garbled {a junction line that does not parse fails} -body {
    set text [string map {"back after" "back at"} [plotcase::strike_log {pair_p 120.5 3.25}]]
    plots::recoveries [makeFile $text strike_garbled.log]
} -returnCodes error -match glob -result {*does not parse*}

test strike-count {fewer figures than junctions fail} -body {
    set text [plotcase::strike_log {pair_p 120.5 3.25 out_n 2500 410}]
    regsub {recovery_ns = 2500\n} $text "" text
    plots::recoveries [makeFile $text strike_count.log]
} -returnCodes error -match glob -result {*1 recovery_ns figures for 2 junctions*}

test strike-twice {a junction reported twice fails} -body {
    plots::recoveries [makeFile [plotcase::strike_log {pair_p 120.5 3.25 pair_p 130 3.5}] strike_twice.log]
} -returnCodes error -match glob -result {*twice*}

test strike-empty {a log without junctions fails} -body {
    plots::recoveries [makeFile "strike: 17 junctions were struck, not 18\n" strike_empty.log]
} -returnCodes error -match glob -result {*no junction*}

# Every corner, fall time and held level. Junction a recovers slowest at the
# first corner and peaks highest at the last, junction b the other way
# round. The fall time and held level add 0, 1, 2 or 3 to every figure.
proc plotcase::strike_bench {name {skip {}}} {
    set bench [makeDirectory $name]
    set last [lindex $plots::corners end]
    foreach corner $plots::corners {
        foreach fall {2e-10 9e-09} {
            foreach hold {0.5 1.3} {
                set run ${corner}_tfall_${fall}_vhold_$hold
                if {$run eq $skip} {
                    continue
                }
                set extra [expr {($fall eq "9e-09" ? 2 : 0) + ($hold eq "1.3" ? 1 : 0)}]
                set aBack [expr {($corner eq "tt" ? 900 : 100) + $extra}]
                set aPeak [expr {($corner eq $last ? 50 : 5) + $extra}]
                set bBack [expr {($corner eq $last ? 800 : 200) + $extra}]
                set bPeak [expr {($corner eq "tt" ? 40 : 4) + $extra}]
                set folder [file join $bench $run]
                write [file join $folder post.log] [strike_log [list a $aBack $aPeak b $bBack $bPeak]]
                write [file join $folder cells.spice] $plotcase::extracted
            }
        }
    }
    return $bench
}

test strike-worst {the worst over corners is kept in both orders, by fall time and held level} -body {
    lassign [plots::strike [plotcase::strike_bench strike_worst]] text folders
    list [llength $folders] {*}[plotcase::rows $text]
} -result {20 {a 900 901 902 903 50 51 52 53 tt tt tt tt} {b 800 801 802 803 40 41 42 43 ff_hot ff_hot ff_hot ff_hot}}

test strike-missing-run {a missing run fails} -body {
    plots::strike [plotcase::strike_bench strike_missing ss_hot_tfall_9e-09_vhold_1.3]
} -returnCodes error -match glob -result {*no run at ss_hot tfall 9e-09 vhold 1.3*}

test strike-other-junctions {runs that strike other junctions fail} -body {
    set bench [plotcase::strike_bench strike_other]
    plotcase::write [file join $bench ff_cold_tfall_2e-10_vhold_0.5 post.log] \
        [plotcase::strike_log {a 100 5 c 200 4}]
    plots::strike $bench
} -returnCodes error -match glob -result {*reports junctions {a c}, not {a b}*}

# -----------------------------------------------------------------------------
# Start-up
# -----------------------------------------------------------------------------
# Supply ramped to 1.8 V in 10 us, so 1.62 V at 9 us, and both parts of the
# reference rising from 8 us with a constant of 0.5 us.
proc plotcase::startup_folder {name {top 1.8} {ramp 1e-05}} {
    set folder [makeDirectory $name]
    write [file join $folder startup.params] \
        "target 0.08\ntarget_ctat 0.5\nreplica_amps 1.1E-06\nreplica_volts 0.08\ntramp $ramp\n"
    set rows {}
    for {set index 0} {$index <= 400} {incr index} {
        set time [expr {$index * 50e-9}]
        set supply [expr {min($top, $top * $time / 10e-6)}]
        set rise [expr {$time <= 8e-6 ? 0.0 : 1.0 - exp(-($time - 8e-6) / 0.5e-6)}]
        lappend rows [list $time $supply [expr {0.08 * $rise}] [expr {0.5 * $rise}]]
    }
    wrdata [file join $folder startup.txt] {time v(vdd) reference ctat} $rows
    return $folder
}

test startup-known {half a microsecond after 1.62 V both parts are 95.0 % on, 4.98 % off} -body {
    set rows [plotcase::rows [plots::startup [plotcase::startup_folder startup_known] 1e-5]]
    lassign [plotcase::row_at $rows 0.5] time reference ctat referenceError ctatError
    # 1 - e^-3 at 1.5 us after the parts start
    list [plotcase::near $time 0.5 1e-6] [plotcase::near $reference 0.950213 1e-5] \
         [plotcase::near $ctat 0.950213 1e-5] [plotcase::near $referenceError 4.9787 1e-3] \
         [plotcase::near $ctatError 4.9787 1e-3] [format %.2f [lindex $rows 0 0]]
} -result {1 1 1 1 1 -9.00}

test startup-low-supply {a supply that never reaches 1.62 V fails} -body {
    plots::startup [plotcase::startup_folder startup_low 1.5] 1e-5
} -returnCodes error -match glob -result {*never crosses 1.62*}

test startup-ramp {a run of the other ramp fails} -body {
    plots::startup [plotcase::startup_folder startup_ramp 1.8 0.001] 1e-5
} -returnCodes error -match glob -result {*ramp of 0.001 s, not 1e-5 s*}

test startup-target {a target that is not positive fails} -body {
    set folder [plotcase::startup_folder startup_target]
    plotcase::write [file join $folder startup.params] \
        "target 0\ntarget_ctat 0.5\ntramp 1e-05\n"
    plots::startup $folder 1e-5
} -returnCodes error -match glob -result {*not positive*}

# -----------------------------------------------------------------------------
# Whole run
# -----------------------------------------------------------------------------
test extract-no-run {a run folder without spec fails} -body {
    plots::extract [makeDirectory run_empty] settle
} -returnCodes error -match glob -result {no folder*}

test extract-settle {the settle bench gives a table per corner and its view} -body {
    set run [makeDirectory run_settle]
    file mkdir [file join $run spec settle]
    foreach corner $plots::corners {
        file rename [plotcase::settle_folder settle_$corner 0.5 1.3 50e-9 60e-9] \
            [file join $run spec settle $corner]
    }
    set tables [plots::extract $run settle]
    list [lsort [dict keys $tables]] [string trim [dict get $tables view_settle.gp]]
} -result {{settle_ff_cold.dat settle_ff_hot.dat settle_ss_cold.dat settle_ss_hot.dat settle_tt.dat view_settle.gp} {view = "extracted core"}}

test extract-nothing-written {a bad corner leaves no table behind} -body {
    set run [makeDirectory run_bad]
    file mkdir [file join $run spec settle]
    foreach corner $plots::corners {
        file rename [plotcase::settle_folder settle_bad_$corner 0.5 1.3 50e-9 60e-9] \
            [file join $run spec settle $corner]
    }
    plotcase::write [file join $run spec settle ss_hot settle.txt] " time v(inp) v(out) v(hold)\n 0 0.05 0.5 0.5\n 1e-9 0.05 x 0.5\n"
    set out [file join [temporaryDirectory] run_bad_tables]
    list [catch {plots::main [list $run $out settle]} message] [string match *not\ a\ number* $message] \
         [file exists $out]
} -result {1 1 0}

test extract-psrr {supply rejection per corner, referred and at the hold capacitor} -body {
    set run [makeDirectory run_psrr]
    file mkdir [file join $run spec psrr]
    foreach corner $plots::corners {
        set folder [file join $run spec psrr $corner]
        file copy [file join $here cases psrr] $folder
        plotcase::write [file join $folder cells.spice] $plotcase::extracted
    }
    set tables [plots::extract $run psrr]
    set rows [lrange [split [string trim [dict get $tables psrr_tt.dat]] \n] 1 end]
    # 1 Hz: -40 dB at the hold, +20 dB from the input; 1 MHz: -20 dB
    list [llength [dict keys $tables]] [lindex $rows 0] [lindex $rows 6]
} -result {6 {1  -60  -40} {1000000.0  -40  -20}}

test extract-noise {noise densities in nV per root hertz at each held level} -body {
    set run [makeDirectory run_noise]
    file mkdir [file join $run spec noise]
    foreach corner $plots::noiseCorners {
        foreach hold $plots::noiseHolds {
            set folder [file join $run spec noise ${corner}_vhold_$hold]
            file mkdir $folder
            plotcase::write [file join $folder noise_spectra.txt] \
                " frequency onoise_spectrum inoise_spectrum\n 1 2e-6 2e-7\n 10 3e-8 3e-9\n"
            plotcase::write [file join $folder cells.spice] $plotcase::extracted
        }
    }
    set tables [plots::extract $run noise]
    list [llength [dict keys $tables]] [lindex [split [string trim [dict get $tables noise_ss_hot_vhold_0.9.dat]] \n] 2]
} -result {7 {10  30  3}}

test extract-noise-missing {a missing level fails} -body {
    set run [makeDirectory run_noise_short]
    set folder [file join $run spec noise tt_vhold_0.5]
    file mkdir $folder
    plotcase::write [file join $folder noise_spectra.txt] " frequency onoise_spectrum inoise_spectrum\n 1 2e-6 2e-7\n 10 3e-8 3e-9\n"
    plots::extract $run noise
} -returnCodes error -match glob -result {*holds no run at tt vhold 0.9*}

cleanupTests

# =============================================================================
# datasheet.test  Unit tests of the datasheet's tables
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. doc datasheet build.tcl]
set scratch [makeDirectory datasheet]

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A run folder with one two-sided row, one one-sided row and a bench
proc fake_run {name values {extracted core}} {
    set run [file join $::scratch $name]
    file delete -force $run
    set lines [list "row,where,value,unit,netlist"]
    foreach {row where value unit} $values {
        lappend lines "$row,$where,$value,$unit,schematic"
    }
    write [file join $run spec values.csv] "[join $lines \n]\n"
    write [file join $run report.json] {{"verdict": "PASS", "checks": {"spec": {"items": [
        {"name": "gain", "status": "pass", "text": "9.99 V/V (at least 9.9, at most 10.05) at tt"},
        {"name": "time", "status": "pass", "text": "400 ns (at most 1000) at ss_hot"},
        {"name": "ratio", "status": "pass", "text": "1.99 (at least 1.5, at most 2.5) at tt"}],
        "notes": []}}}}
    set cells ""
    foreach block {ref core outstage trimdac} {
        append cells [expr {$block in $extracted ? "* $block, extracted by Magic\n" : "* $block\n"}] "x1 a b c\n"
    }
    foreach folder {tt ss_hot} {
        write [file join $run spec settle $folder cells.spice] $cells
        write [file join $run spec settle $folder post.log] "settle_ns = 300\n"
    }
    return $run
}

proc rows_of_test {} {
    return {
        gain settle "Gain"
        time settle "Time"
    }
}

# -----------------------------------------------------------------------------
# Corners and printed figures
# -----------------------------------------------------------------------------
test corner-longest {a folder name gives the longest corner that starts it} -body {
    list [datasheet::corner ss_hot_tfall_2e-10_vhold_1.3] [datasheet::corner tt_cold] \
         [datasheet::corner tt_sample_4]
} -result {ss_hot tt_cold tt}

test corner-unknown {a folder that names no corner fails} -body {
    datasheet::corner nokit_hot
} -returnCodes error -match glob -result {*names no known corner}

test printed-values {figures printed by post and command logs are read} -body {
    set folder [file join $::scratch printed]
    write [file join $folder post.log] "junction tail\nsettle_ns = 300.5\nsettle_ns = 301\n"
    write [file join $folder command.log] "gain = 9.99\n"
    datasheet::printed $folder
} -result {settle_ns {300.5 301.0} gain 9.99}

test printed-garbled {a printed figure that is not a number fails} -body {
    set folder [file join $::scratch garbled]
    write [file join $folder post.log] "settle_ns = nan\n"
    datasheet::printed $folder
} -returnCodes error -match glob -result {*where a number belongs}

test printed-missing {a run folder without logs fails} -body {
    set folder [file join $::scratch empty]
    file mkdir $folder
    datasheet::printed $folder
} -returnCodes error -match glob -result {*holds no post.log or command.log}

# -----------------------------------------------------------------------------
# Spread and worst
# -----------------------------------------------------------------------------
test spread-order {least, typical and greatest do not depend on the order} -body {
    set forward [datasheet::spread {{tt 2.0} {ss_hot 5.0} {ff_cold 1.0}}]
    set backward [datasheet::spread {{ff_cold 1.0} {ss_hot 5.0} {tt 2.0}}]
    list [expr {$forward eq $backward}] $forward
} -result {1 {1 2 5 ff_cold ss_hot}}

test electrical-worst-high {a two-sided row's worst is the value nearer its bound, high side} -setup {
    rename datasheet::rows rows_saved
    rename rows_of_test datasheet::rows
} -body {
    set run [fake_run high {gain tt 10.00 V/V gain ss_hot 10.04 V/V gain ff_cold 9.98 V/V
                            time tt 300 ns time ss_hot 400 ns}]
    set table [split [datasheet::electrical $run] \n]
    list [lindex $table 2] [lindex $table 3]
} -cleanup {
    rename datasheet::rows rows_of_test
    rename rows_saved datasheet::rows
} -result {{| Gain | 9.98 | 10 | 10.04 | V/V | at least 9.9, at most 10.05 | ss_hot | extracted core |} {| Time | 300 | 300 | 400 | ns | at most 1000 | ss_hot | extracted core |}}

test electrical-worst-low {the same row with the values the other way round picks the low side} -setup {
    rename datasheet::rows rows_saved
    rename rows_of_test datasheet::rows
} -body {
    set run [fake_run low {gain ff_cold 9.91 V/V gain ss_hot 10.00 V/V gain tt 10.00 V/V
                           time ss_hot 400 ns time tt 300 ns} {}]
    lindex [split [datasheet::electrical $run] \n] 2
} -cleanup {
    rename datasheet::rows rows_of_test
    rename rows_saved datasheet::rows
} -result {| Gain | 9.91 | 10 | 10 | V/V | at least 9.9, at most 10.05 | ff_cold | schematic |}

test electrical-view-four {a run with every block extracted says so} -setup {
    rename datasheet::rows rows_saved
    rename rows_of_test datasheet::rows
} -body {
    set run [fake_run four {gain tt 10.00 V/V time tt 300 ns} {trimdac core outstage ref}]
    lindex [split [datasheet::electrical $run] \n] 2
} -cleanup {
    rename datasheet::rows rows_of_test
    rename rows_saved datasheet::rows
} -result {| Gain | 10 | 10 | 10 | V/V | at least 9.9, at most 10.05 | tt | four extracted blocks |}

test electrical-view-some {a run with two blocks extracted names them} -setup {
    rename datasheet::rows rows_saved
    rename rows_of_test datasheet::rows
} -body {
    set run [fake_run some {gain tt 10.00 V/V time tt 300 ns} {outstage core}]
    lindex [split [datasheet::electrical $run] \n] 2
} -cleanup {
    rename datasheet::rows rows_of_test
    rename rows_saved datasheet::rows
} -result {| Gain | 10 | 10 | 10 | V/V | at least 9.9, at most 10.05 | tt | extracted core, outstage |}

test electrical-missing-row {a row that the run never measured fails} -setup {
    rename datasheet::rows rows_saved
    rename rows_of_test datasheet::rows
} -body {
    datasheet::electrical [fake_run short {gain tt 10.0 V/V}]
} -cleanup {
    rename datasheet::rows rows_of_test
    rename rows_saved datasheet::rows
} -returnCodes error -match glob -result {*has no values of row time}

test values-garbled {a values file with a broken line fails} -body {
    set run [fake_run broken {gain tt 10.0 V/V}]
    write [file join $run spec values.csv] "row,where,value,unit,netlist\ngain,tt\n"
    datasheet::values $run
} -returnCodes error -match glob -result {*cannot read*}

test report-limits {limits are read with and without a unit} -body {
    dict get [datasheet::report [fake_run limits {gain tt 10.0 V/V}]] limits
} -result {gain {at least 9.9, at most 10.05} time {at most 1000} ratio {at least 1.5, at most 2.5}}

test report-missing {a run without report.json fails} -body {
    set run [fake_run noreport {gain tt 10.0 V/V}]
    file delete [file join $run report.json]
    datasheet::report $run
} -returnCodes error -match glob -result {no file*report.json}

# -----------------------------------------------------------------------------
# Trim transfer
# -----------------------------------------------------------------------------
proc fake_transfer {name step count} {
    set run [file join $::scratch $name]
    file delete -force $run
    foreach corner {tt_cold tt tt_hot} {
        set lines {"code offset_mv"}
        for {set code 0} {$code < $count} {incr code} {
            lappend lines "$code [expr {6.3 - $step * $code}]"
        }
        write [file join $run spec transfer $corner transfer.txt] "[join $lines \n]\n"
        write [file join $run spec transfer $corner command.log] \
            "os0_mv = 0.1\nshift_mv = 6.0\nspot_error_mv = 0.002\nspot_error_mv = 0.004\n"
    }
    return $run
}

test transfer-step {a line of 0.2 mV a code gives a step of 200 uV and its ends} -body {
    lindex [split [datasheet::transfer [fake_transfer line 0.2 64]] \n] 2
} -result {| -40 | 0.1 | 6.3 | -0.1 | -6.3 | 200 | 0.004 |}

test transfer-short {a transfer with fewer than 64 codes fails} -body {
    datasheet::transfer [fake_transfer short 0.2 63]
} -returnCodes error -match glob -result {*holds 63 codes, not 64}

# -----------------------------------------------------------------------------
# Fitted model parameters
# -----------------------------------------------------------------------------
# A model run at one corner printing the figures of the model bench at tt
# (run s9-model-tt), less those named in skip
proc fake_model {name {skip {}}} {
    set figures {gm1_us 681.72 r1_mohm 3.0197 c1_pf 11.689 cc_pf 2.6354
        gm2_us 2972.9 r2_kohm 38.343 c2_pf 1.3 p2_mhz 15.971 irise_ua 71.031
        ifall_ua 119.93 headhi_mv 5.0349 headlo_mv 11.606 os0_mv 0.062984
        shift_mv 6.9869 w0_mv -0.22224 w1_mv -0.44445 w2_mv -0.88879
        w3_mv -1.7772 w4_mv -3.553 w5_mv -7.1022 settle_ns 252.34
        settle_ns 266.93 model_settle_ns 252.94 model_settle_ns 255.98
        settle_error_pct 4.103}
    set run [file join $::scratch $name]
    file delete -force $run
    set lines {}
    foreach {figure value} $figures {
        if {$figure ni $skip} {
            lappend lines "$figure = $value"
        }
    }
    write [file join $run spec model tt post.log] "[join $lines \n]\n"
    return $run
}

test model-card {the table, a header and 23 rows, gives the three capacitances and all six weights} -body {
    set rows [split [datasheet::model [fake_model card]] \n]
    list [llength $rows] [lsearch -all -inline -regexp $rows {, c1 |cc |, c2 |, w[1-4] }]
} -result {25 {{| Capacitance at o1, c1 | pF | 11.689 |} {| Miller capacitor cc | pF | 2.6354 |} {| Own capacitance at out, c2 | pF | 1.3 |} {| Weight of t1, w1 | mV | -0.44445 |} {| Weight of t2, w2 | mV | -0.88879 |} {| Weight of t3, w3 | mV | -1.7772 |} {| Weight of t4, w4 | mV | -3.553 |}}}

test model-missing {a model run that printed no Miller capacitor fails} -body {
    datasheet::model [fake_model nocc cc_pf]
} -returnCodes error -match glob -result {*printed no cc_pf}

# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------
proc fake_strike {name lines} {
    set run [file join $::scratch $name]
    file delete -force $run
    write [file join $run spec strike_sweep ss_hot_tfall_2e-10_vhold_0.5 post.log] "[join $lines \n]\n"
    return $run
}

set slow "junction mir_p     charge  201.8 fC  level 0.4992 V  peak   100.00 mV  back after   400.0 ns"
set fast "junction o1_n      charge  201.8 fC  level 0.4992 V  peak   300.00 mV  back after   200.0 ns"

test strike-worst {the longest recovery names its junction and the largest peak is kept, both orders} -body {
    set forward [lindex [split [datasheet::strike [fake_strike forward [list $slow $fast]]] \n] 2]
    set backward [lindex [split [datasheet::strike [fake_strike backward [list $fast $slow]]] \n] 2]
    list [expr {$forward eq $backward}] $forward
} -result {1 {| 201.8 | 400 ns (mir_p), 300 mV |}}

test strike-garbled {a junction line that cannot be read fails} -body {
    datasheet::strike [fake_strike garbled {"junction mir_p charge lots"}]
} -returnCodes error -match glob -result {cannot read*}

test strike-empty {a run that struck nothing fails} -body {
    datasheet::strike [fake_strike nothing {"settle_ns = 3"}]
} -returnCodes error -match glob -result {*struck nothing}

test largest-order {the largest figure does not depend on the order of the runs} -body {
    list [datasheet::largest {a {t 1.0} b {t 3.0}} t] [datasheet::largest {b {t 3.0} a {t 1.0}} t]
} -result {3.0 3.0}

test largest-missing {a run that printed no such figure fails} -body {
    datasheet::largest {a {t 1.0} b {u 3.0}} t
} -returnCodes error -match glob -result {*printed no t}

test startup-missing-ramp {a start-up record without one of the ramps fails} -body {
    set run [file join $::scratch ramps]
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
        foreach ramp {1e-06 1e-05 0.0001 0.001} {
            write [file join $run spec startup ${corner}_tramp_$ramp post.log] "t99_us = 1\n"
        }
    }
    datasheet::startup $run
} -returnCodes error -match glob -result {*has no run tt_tramp_0.01}

# -----------------------------------------------------------------------------
# Template
# -----------------------------------------------------------------------------
test fill-run {a run placeholder becomes the run's name} -body {
    set template [file join $::scratch template.md]
    write $template "Run @run signoff@ of the macro.\n"
    datasheet::fill $template [dict create signoff {s9-test /nowhere}]
} -result {Run s9-test of the macro.
}

test fill-unknown-run {a placeholder for a run not given fails} -body {
    set template [file join $::scratch template.md]
    write $template "Run @run strike@.\n"
    datasheet::fill $template [dict create signoff {s9-test /nowhere}]
} -returnCodes error -match glob -result {*names run strike*}

test fill-unknown-table {a table of an unknown kind fails} -body {
    set template [file join $::scratch template.md]
    write $template "@table spectrum signoff@\n"
    datasheet::fill $template [dict create signoff {s9-test /nowhere}]
} -returnCodes error -match glob -result {no table kind spectrum}

test fill-value-order {a row's least and greatest come from its values, in either order} -body {
    set first [fake_run ordered {time tt 400 ns time ss_hot 520.5 ns}]
    set second [fake_run reversed {time ss_hot 520.5 ns time tt 400 ns}]
    set template [file join $::scratch template.md]
    write $template "Settles in @value signoff time least@ to @value signoff time greatest@ ns.\n"
    list [datasheet::fill $template [dict create signoff [list s9-test $first]]] \
         [datasheet::fill $template [dict create signoff [list s9-test $second]]]
} -result {{Settles in 400 to 520.5 ns.
} {Settles in 400 to 520.5 ns.
}}

test fill-value-missing {a row that the run never measured fails} -body {
    set run [fake_run short {time tt 400 ns}]
    set template [file join $::scratch template.md]
    write $template "Gain @value signoff gain least@.\n"
    datasheet::fill $template [dict create signoff [list s9-test $run]]
} -returnCodes error -match glob -result {*has no values of row gain}

test fill-figure {a report figure is written as printed, and a missing one fails} -body {
    set run [fake_run area {time tt 400 ns}]
    write [file join $run report.json] {{"verdict": "PASS", "figures": {"core.area_um2": 19876.5, "core.wiring_fF": 2200}}}
    set template [file join $::scratch template.md]
    write $template "Area @figure core core.area_um2@ um^2.\n"
    set found [datasheet::fill $template [dict create core [list s9-core $run]]]
    write $template "Area @figure core core.height_um@ um.\n"
    list $found [catch {datasheet::fill $template [dict create core [list s9-core $run]]} message] $message
} -result {{Area 19876 um^2.
} 1 {the report of * holds no figure core.height_um}} -match glob

removeDirectory datasheet
# -----------------------------------------------------------------------------
# Noise and supply rejection tables
# -----------------------------------------------------------------------------
proc noise_run {name {skip {}}} {
    set run [file join $::scratch $name]
    file delete -force $run
    set parts {sinks pair mirror cascodes core_bias divider output_stage source reference dac gate}
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
        foreach hold {0.5 0.9 1.3} {
            set lines [list "out_noise_uv = 600  estimate from .noise" \
                           "in_density_1k_nv = 120.04  estimate from .noise" \
                           "in_density_100k_nv = 27  estimate from .noise"]
            set value 10
            foreach part $parts {
                if {$part ni $skip} {
                    lappend lines "${part}_uv = $value  estimate from .noise"
                }
                incr value 10
            }
            write [file join $run spec noise ${corner}_vhold_$hold post.log] "[join $lines \n]\n"
        }
    }
    return $run
}

test noise-largest {the three largest blocks in falling order, labels after the value read} -body {
    set text [datasheet::noise [noise_run noise_good]]
    lindex [split $text \n] 2
} -result {| tt | 0.5 | 600.0 | 120.0 | 27.0 | gate 110, dac 100, reference 90 |}

test noise-missing-part {a run without one block's figure fails} -body {
    datasheet::noise [noise_run noise_short pair]
} -returnCodes error -match glob -result {*printed no pair_uv*}

test contributions-column {each corner's part at 0.5 V, with the total} -body {
    set lines [split [datasheet::contributions [noise_run noise_parts]] \n]
    list [lindex $lines 2] [lindex $lines end]
} -result {{| NMOS sinks | 10.0 | 10.0 | 10.0 | 10.0 | 10.0 |} {| Total | 600.0 | 600.0 | 600.0 | 600.0 | 600.0 |}}

test single-twice {a figure printed twice in one run fails} -body {
    datasheet::single {psrr_dc_db {-60 -61}} psrr_dc_db tt
} -returnCodes error -match glob -result {*printed psrr_dc_db 2 times*}

test range-corners {gain and both ends of the range at each corner} -body {
    set run [file join $::scratch range_run]
    file delete -force $run
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot} low {0.13 0.11 0.165 0.112 0.18} {
        write [file join $run spec range $corner post.log] \
            "gain_mid = 9.99945\noutput_range_low = $low\noutput_range_high = 1.7\n"
    }
    lindex [split [datasheet::range $run] \n] 4
} -result {| ss_hot | 9.99945 | 0.165 | 1.700 |}

proc load_run {name loads} {
    set run [file join $::scratch $name]
    file delete -force $run
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
        set value 300
        foreach load $loads {
            write [file join $run spec settle_load ${corner}_cload_$load post.log] "settle_ns = $value\n"
            incr value -10
        }
    }
    return $run
}

test load-columns {a column per capacitor, in rising order} -body {
    lindex [split [datasheet::load [load_run load_good {1e-12 2e-12 3e-12 4e-12}]] \n] 2
} -result {| tt | 300.0 | 290.0 | 280.0 | 270.0 |}

test load-missing {a capacitor without its run fails} -body {
    datasheet::load [load_run load_short {1e-12 2e-12 4e-12}]
} -returnCodes error -match glob -result {*0 runs at tt with 3e-12 F*}

cleanupTests

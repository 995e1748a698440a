# =============================================================================
# build.tcl  Datasheet tables from signoff runs
# =============================================================================
#
# tclsh doc/datasheet/build.tcl TEMPLATE OUTPUT ROLE=NAME:FOLDER ...
#
# Roles: signoff (a run of signoff/navarch_buffer.toml) and the records
# transfer, settling, startup and strike (signoff sim of
# records/navarch_records.toml). A line "@table KIND@" of the template
# becomes a table, "@run ROLE@" the run's name, "@value ROLE ROW least@" or
# "greatest@" a row's extreme over the run, and "@figure ROLE NAME@" a
# figure of the run's report.

package require Tcl 8.6
package require json

namespace eval datasheet {
    variable corners {tt ss_cold ss_hot ff_cold ff_hot tt_cold tt_hot}
    variable runs [dict create]
}

# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------
# File and number readers are those of the plots
source [file join [file dirname [file dirname [file normalize [info script]]]] plots extract.tcl]

proc datasheet::text {path} {
    return [plots::text $path]
}

proc datasheet::number {value where} {
    return [plots::number $where $value]
}

# Corner of a run folder such as ss_hot_tfall_2e-10_vhold_1.3: the longest
# corner name that starts it.
proc datasheet::corner {name} {
    variable corners
    set found {}
    foreach corner $corners {
        if {($name eq $corner || [string match ${corner}_* $name])
                && [string length $corner] > [string length $found]} {
            set found $corner
        }
    }
    if {$found eq {}} {
        error "run folder $name names no known corner"
    }
    return $found
}

# Figures printed as "name = value" by a run's post script or command.
proc datasheet::printed {folder} {
    set figures [dict create]
    set logs [lmap name {post.log command.log} {
        set path [file join $folder $name]
        if {![file exists $path]} continue
        set path
    }]
    if {$logs eq {}} {
        error "run folder $folder holds no post.log or command.log"
    }
    foreach path $logs {
        foreach line [split [text $path] \n] {
            if {[regexp {^([a-z][a-z0-9_]*) = (\S+)(?:\s.*)?$} $line -> name value]} {
                dict lappend figures $name [number $value "$path ($name)"]
            }
        }
    }
    return $figures
}

# Every run folder of a bench, as a dict of folder name to figures.
proc datasheet::bench {run bench} {
    set spec [file join $run spec $bench]
    if {![file isdirectory $spec]} {
        error "no folder $spec"
    }
    set result [dict create]
    foreach folder [lsort [glob -nocomplain -directory $spec -type d *]] {
        dict set result [file tail $folder] [printed $folder]
    }
    if {[dict size $result] == 0} {
        error "$spec holds no runs"
    }
    return $result
}

# What the bench simulated: the blocks taken from their extraction, named
# in the header line that signoff writes for each cell
proc datasheet::view {run bench} {
    set views {}
    foreach folder [glob -nocomplain -directory [file join $run spec $bench] -type d *] {
        set cells [text [file join $folder cells.spice]]
        set extracted {}
        foreach block {core ref outstage trimdac} {
            if {[regexp -line "^\\* $block, extracted by Magic\$" $cells]} {
                lappend extracted $block
            }
        }
        switch [llength $extracted] {
            0 {lappend views schematic}
            1 {lappend views "extracted $extracted"}
            4 {lappend views "four extracted blocks"}
            default {lappend views "extracted [join $extracted {, }]"}
        }
    }
    set views [lsort -unique $views]
    if {[llength $views] != 1} {
        error "bench $bench of $run mixes views of the blocks: $views"
    }
    return [lindex $views 0]
}

# Row values as a dict of row name to a list of {where value unit}.
proc datasheet::values {run} {
    set path [file join $run spec values.csv]
    set lines [split [string trim [text $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the expected header"
    }
    set result [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: cannot read '$line'"
        }
        lassign $fields row where value unit
        dict lappend result $row [list $where [number $value "$path ($row)"] $unit]
    }
    return $result
}

# Limits and verdict from report.json. A row's limit is the bracket after
# its figure in the item text or, for a stretch row, in the notes.
proc datasheet::report {run} {
    set report [json::json2dict [text [file join $run report.json]]]
    set limits [dict create]
    set spec [dict get $report checks spec]
    foreach item [dict get $spec items] {
        if {[regexp {^\S+(?: [^ (]+)? \(([^)]*)\)} [dict get $item text] -> limit]} {
            dict set limits [dict get $item name] $limit
        }
    }
    foreach note [dict get $spec notes] {
        if {[regexp {^stretch row (\S+), [^:]*: \S+(?: [^ (]+)? \(([^)]*)\)} $note -> name limit]} {
            dict set limits $name "$limit, stretch"
        }
    }
    return [dict create verdict [dict get $report verdict] limits $limits]
}

# -----------------------------------------------------------------------------
# Formatting
# -----------------------------------------------------------------------------
proc datasheet::show {value} {
    set text [format %.5g $value]
    if {[string match *e* $text]} {
        set text [format %.2e $value]
    }
    return $text
}

proc datasheet::span {values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {[show $low] eq [show $high]} {
        return [show $low]
    }
    return "[show $low] to [show $high]"
}

proc datasheet::markdown {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat {---|} [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join $row { | }] |"
    }
    return [join $lines \n]
}

proc datasheet::lowest {entries} {
    return [tcl::mathfunc::min {*}[lmap entry $entries {lindex $entry 1}]]
}

proc datasheet::highest {entries} {
    return [tcl::mathfunc::max {*}[lmap entry $entries {lindex $entry 1}]]
}

# Least, typical (the tt runs) and greatest of a list of {where value}.
proc datasheet::spread {entries} {
    set all {}
    set typical {}
    foreach entry $entries {
        lassign $entry where value
        lappend all $value
        if {[corner [lindex $where 0]] eq "tt"} {
            lappend typical $value
        }
    }
    set least [tcl::mathfunc::min {*}$all]
    set greatest [tcl::mathfunc::max {*}$all]
    set least_at [lindex [lsearch -inline -index 1 -real $entries $least] 0]
    set greatest_at [lindex [lsearch -inline -index 1 -real $entries $greatest] 0]
    return [list [show $least] [expr {$typical eq {} ? "-" : [span $typical]}] \
                 [show $greatest] $least_at $greatest_at]
}

# -----------------------------------------------------------------------------
# Tables
# -----------------------------------------------------------------------------
# Rows of the locked limits and of the project, with the bench behind each
proc datasheet::rows {} {
    return {
        function_typical        settle  "Closed-loop gain, typical corner"
        function                settle  "Closed-loop gain"
        settling                settle  "Settling of 0.5 V to 1.3 V and back to 0.1 %, out and hold capacitor"
        phase_margin            loop    "Phase margin, out held at 0.5 V and 1.3 V"
        startup                 startup "Reference start-up after the supply reaches 1.62 V"
        startup_mismatch        startup "Start-up with 10 mismatch samples a ramp at ss_cold"
        core_bias_startup       startup "Core bias (pbias, sink_gate) after the supply reaches 1.62 V"
        reference_step_recovery refstep "Reference back within 1 % after a 0.1 V supply step"
        reference_step_ringing  refstep "Ringing of the reference after that step"
        offset_trimmed          trim    "Trimmed input offset, 30 samples, -40 C to 125 C, 1.62 V to 1.98 V"
        offset_untrimmed        trim    "Input offset before trim, 30 samples"
        strike_recovery         strike  "Recovery within 2 mV after 201.8 fC on one drain"
        bias_strike_recovery    biasstrike "Recovery within 2 mV after 201.8 fC on one bias junction, out at 0.9 V"
        dcc_split               dcc     "Split strike of 403.6 fC against one drain (estimate)"
        supply_current          supply  "Supply current, idle"
        model_settling          model   "Model settling time against the transistors"
        trim_monotonic          model   "Weight of each trim bit against the next lower bit, fitted model"
        output_noise            noise   "Output noise, 1 Hz to 1 GHz, out held at 0.5 V, 0.9 V and 1.3 V (estimate from .noise)"
        supply_rejection        psrr    "Supply rejection at 1 kHz referred to the input, out at 0.9 V"
        output_range_low        range   "Lowest out with the gain within 0.1 % of its value at 0.9 V"
        output_range_high       range   "Highest out with the gain within 0.1 % of its value at 0.9 V"
    }
}

proc datasheet::electrical {run} {
    set values [values $run]
    set limits [dict get [report $run] limits]
    set table {}
    foreach {name bench label} [rows] {
        if {![dict exists $values $name]} {
            error "run $run has no values of row $name"
        }
        set entries [dict get $values $name]
        lassign [spread $entries] least typical greatest least_at greatest_at
        set unit [lindex $entries 0 2]
        set limit [expr {[dict exists $limits $name] ? [dict get $limits $name] : "no limit"}]
        if {[string match "no limit*" $limit]} {
            set limit "printed"
        }
        set worst $greatest_at
        if {[regexp {at least (\S+?),? } "$limit " -> bottom]} {
            set worst $least_at
            if {[regexp {at most (\S+?),? } "$limit " -> top]
                    && $top - [highest $entries] < [lowest $entries] - $bottom} {
                set worst $greatest_at
            }
        }
        set source [view $run $bench]
        if {$bench eq "model"} {
            set source "model against the $source"
        }
        lappend table [list $label $least $typical $greatest $unit $limit $worst $source]
    }
    return [markdown {Parameter Minimum Typical Maximum Unit Limit {Worst at} From} $table]
}

# Figures of the benches that no row judges
proc datasheet::figures {run} {
    set chosen {
        loop    ugf_mhz       MHz "Loop crossover"
        loop    gm_db         dB  "Gain margin"
        loop    loop_gain_db  dB  "Loop gain at low frequency (open-loop gain is 20 dB more)"
        settle  settle_ns     ns  "Settling time of each edge"
        startup iref_ua       uA  "Current in the reference resistor"
        trim    step_ratio    ""  "Correction ratio of the trim, -40 C and 125 C against 27 C"
        trim    code          ""  "Trim code chosen by the tester"
        strike  peak_mv       mV  "Peak output error of a 201.8 fC strike"
        dcc     peak_ratio_pct %  "Split strike against one drain, each pulse and side"
    }
    set table {}
    foreach {bench name unit label} $chosen {
        set entries {}
        dict for {folder figures} [bench $run $bench] {
            if {![dict exists $figures $name]} {
                error "run folder $folder of bench $bench printed no $name"
            }
            foreach value [dict get $figures $name] {
                lappend entries [list $folder $value]
            }
        }
        lassign [spread $entries] least typical greatest
        lappend table [list $label $least $typical $greatest $unit [view $run $bench]]
    }
    return [markdown {Figure Minimum Typical Maximum Unit From} $table]
}

# Fitted model parameters, a column per corner
proc datasheet::model {run} {
    set chosen {
        gm1_us      uS   "First-stage transconductance gm1"
        r1_mohm     Mohm "Resistance at o1, r1"
        c1_pf       pF   "Capacitance at o1, c1"
        cc_pf       pF   "Miller capacitor cc"
        gm2_us      uS   "Output-stage transconductance gm2"
        r2_kohm     kohm "Output resistance r2"
        c2_pf       pF   "Own capacitance at out, c2"
        p2_mhz      MHz  "Second pole with 2 pF and c2 on out"
        irise_ua    uA   "First-stage limit, out rising, irise"
        ifall_ua    uA   "First-stage limit, out falling, ifall"
        headhi_mv   mV   "Output limit below vdd, headhi"
        headlo_mv   mV   "Output limit above vss, headlo"
        os0_mv      mV   "Offset with en low, os0"
        shift_mv    mV   "Shift from en low to code 0, shift"
        w0_mv       mV   "Weight of t0, w0"
        w1_mv       mV   "Weight of t1, w1"
        w2_mv       mV   "Weight of t2, w2"
        w3_mv       mV   "Weight of t3, w3"
        w4_mv       mV   "Weight of t4, w4"
        w5_mv       mV   "Weight of t5, w5"
        settle_ns   ns   "Settling time, transistors"
        model_settle_ns ns "Settling time, model"
        settle_error_pct % "Settling time difference"
    }
    variable corners
    set runs [bench $run model]
    set order [lmap corner $corners {
        if {![dict exists $runs $corner]} continue
        set corner
    }]
    set table {}
    foreach {name unit label} $chosen {
        set row [list $label $unit]
        foreach corner $order {
            set figures [dict get $runs $corner]
            if {![dict exists $figures $name]} {
                error "the model run at $corner printed no $name"
            }
            lappend row [span [dict get $figures $name]]
        }
        lappend table $row
    }
    return [markdown [list Parameter Unit {*}$order] $table]
}

# Trim transfer of the fitted model at each temperature
proc datasheet::transfer {run} {
    variable corners
    set runs [bench $run transfer]
    set temperatures {tt_cold -40 tt 27 tt_hot 125}
    set table {}
    foreach {corner temperature} $temperatures {
        if {![dict exists $runs $corner]} {
            error "record $run has no transfer run at $corner"
        }
        set figures [dict get $runs $corner]
        set offsets [dict create]
        set lines [split [string trim [text [file join $run spec transfer $corner transfer.txt]]] \n]
        foreach line [lrange $lines 1 end] {
            lassign $line code offset
            dict set offsets [expr {int([number $code "transfer.txt at $corner"])}] \
                [number $offset "transfer.txt at $corner"]
        }
        if {[dict size $offsets] != 64} {
            error "the transfer at $corner holds [dict size $offsets] codes, not 64"
        }
        set first [dict get $offsets 0]
        set middle [dict get $offsets 32]
        set last [dict get $offsets 63]
        foreach name {os0_mv shift_mv spot_error_mv} {
            if {![dict exists $figures $name]} {
                error "the transfer run at $corner printed no $name"
            }
        }
        lappend table [list $temperature [show [lindex [dict get $figures os0_mv] 0]] \
            [show $first] [show $middle] [show $last] \
            [show [expr {($first - $last) / 63.0 * 1e3}]] \
            [show [tcl::mathfunc::max {*}[dict get $figures spot_error_mv]]]]
    }
    return [markdown {{Temperature (C)} {en low (mV)} {Code 0 (mV)} {Code 32 (mV)} {Code 63 (mV)} {Step (uV)} {Spot check, largest error (mV)}} $table]
}

# Largest of a figure over a list of run folders' figures
proc datasheet::largest {runs names} {
    set values {}
    dict for {folder figures} $runs {
        foreach name $names {
            if {![dict exists $figures $name]} {
                error "run folder $folder printed no $name"
            }
            lappend values {*}[dict get $figures $name]
        }
    }
    return [tcl::mathfunc::max {*}$values]
}

# Runs of a bench at one corner
proc datasheet::at {runs corner} {
    set chosen [dict filter $runs script {folder figures} {
        expr {[corner $folder] eq $corner}
    }]
    if {[dict size $chosen] == 0} {
        error "no run at $corner"
    }
    return $chosen
}

# Settling across the output range: steps to mid-scale, 10 mV and full,
# each the worse edge, on out and on the hold capacitor.
proc datasheet::settling {run} {
    set steps {mid small full}
    set table {}
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
        set row [list $corner]
        foreach step $steps {
            set runs [at [bench [file join $run $step] settle_range] $corner]
            lappend row "[show [largest $runs {out_rise_ns out_fall_ns}]] / [show [largest $runs {hold_rise_ns hold_fall_ns}]]"
        }
        lappend table $row
    }
    return [markdown {Corner {0.5 V and 1.3 V to 0.9 V and back, out / hold (ns)} {0.895 V to 0.905 V and back, out / hold (ns)} {0.5 V to 1.3 V and back, out / hold (ns)}} $table]
}

# Output noise and input density at each corner and held level, with the
# three largest blocks
proc datasheet::noise {run} {
    set runs [bench $run noise]
    set parts {sinks pair mirror cascodes core_bias divider output_stage source reference dac gate}
    set table {}
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
        dict for {folder figures} [at $runs $corner] {
            if {![regexp {vhold_([0-9.]+)} $folder -> hold]} {
                error "noise run folder $folder names no vhold"
            }
            set shares {}
            foreach part $parts {
                lappend shares [list $part [single $figures ${part}_uv $folder]]
            }
            set largest [lrange [lsort -real -decreasing -index 1 $shares] 0 2]
            lappend table [list $corner $hold \
                [format %.1f [single $figures out_noise_uv $folder]] \
                [format %.1f [single $figures in_density_1k_nv $folder]] \
                [format %.1f [single $figures in_density_100k_nv $folder]] \
                [join [lmap share $largest {format "%s %.0f" {*}$share}] ", "]]
        }
    }
    return [markdown {Corner {out (V)} {Output noise (uV rms)} {Input density at 1 kHz (nV/√Hz)} {At 100 kHz (nV/√Hz)} {Three largest blocks (uV rms)}} $table]
}

# Every block's part of the output noise at each corner, out held at 0.5 V
proc datasheet::contributions {run} {
    set runs [bench $run noise]
    set parts {
        sinks        "NMOS sinks"
        pair         "Input pair"
        mirror       "PMOS mirror"
        cascodes     "Cascodes"
        core_bias    "Core bias"
        divider      "Feedback divider"
        output_stage "Output stage"
        source       "Source resistor, 1 kohm"
        reference    "Reference"
        dac          "Trim DAC"
        gate         "Sampling gate"
    }
    set corners {tt ss_cold ss_hot ff_cold ff_hot}
    set columns {}
    foreach corner $corners {
        set chosen [dict filter [at $runs $corner] key *vhold_0.5]
        if {[dict size $chosen] != 1} {
            error "noise holds [dict size $chosen] runs at $corner with out at 0.5 V"
        }
        lappend columns [lindex $chosen 0] [lindex $chosen 1]
    }
    set table {}
    foreach {part label} $parts {
        set row [list $label]
        foreach {folder figures} $columns {
            lappend row [format %.1f [single $figures ${part}_uv $folder]]
        }
        lappend table $row
    }
    set row [list "Total"]
    foreach {folder figures} $columns {
        lappend row [format %.1f [single $figures out_noise_uv $folder]]
    }
    lappend table $row
    return [markdown [list Block {*}$corners] $table]
}

# Supply rejection at each corner, out at 0.9 V
proc datasheet::psrr {run} {
    set runs [bench $run psrr]
    set table {}
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
        dict for {folder figures} [at $runs $corner] {
            set row [list $corner]
            foreach name {psrr_dc_db psrr_1k_db psrr_100k_db psrr_1m_db} {
                lappend row [format %.1f [single $figures $name $folder]]
            }
            lappend row [format "%.1f at %.2f" [single $figures psrr_worst_db $folder] \
                             [single $figures psrr_worst_mhz $folder]]
            lappend row [format %.2f [single $figures closed_loop_mhz $folder]]
            lappend row [format "%.1f at %.3g" [single $figures hold_supply_worst_db $folder] \
                             [single $figures hold_supply_worst_mhz $folder]]
            lappend table $row
        }
    }
    return [markdown {Corner {DC (dB)} {1 kHz (dB)} {100 kHz (dB)} {1 MHz (dB)} {Worst within the bandwidth (dB at MHz)} {Closed-loop bandwidth to the hold capacitor (MHz)} {At the hold capacitor, worst (dB at MHz)}} $table]
}

# Output range and the gain at mid-scale at each corner
proc datasheet::range {run} {
    set runs [bench $run range]
    set table {}
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
        dict for {folder figures} [at $runs $corner] {
            lappend table [list $corner \
                [format %.5f [single $figures gain_mid $folder]] \
                [format %.3f [single $figures output_range_low $folder]] \
                [format %.3f [single $figures output_range_high $folder]]]
        }
    }
    return [markdown {Corner {Gain at 0.9 V} {Lowest out (V)} {Highest out (V)}} $table]
}

# Settling against the capacitor behind the sampling gate, worst of out and
# the capacitor over both edges, a column per capacitor
proc datasheet::load {run} {
    set runs [bench $run settle_load]
    set loads {1e-12 2e-12 3e-12 4e-12}
    set table {}
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
        set row [list $corner]
        set chosen [at $runs $corner]
        foreach load $loads {
            set found [dict filter $chosen key *cload_$load]
            if {[dict size $found] != 1} {
                error "settle_load holds [dict size $found] runs at $corner with $load F"
            }
            lappend row [format %.1f [single [lindex $found 1] settle_ns [lindex $found 0]]]
        }
        lappend table $row
    }
    return [markdown {Corner {1 pF (ns)} {2 pF (ns)} {3 pF (ns)} {4 pF (ns)}} $table]
}

# The one value of a figure that a run printed
proc datasheet::single {figures name folder} {
    if {![dict exists $figures $name]} {
        error "run folder $folder printed no $name"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "run folder $folder printed $name [llength $values] times"
    }
    return [lindex $values 0]
}

# Start-up time against the supply's ramp time
proc datasheet::startup {run} {
    set runs [bench $run startup]
    set ramps {1e-06 1e-05 0.0001 0.001 0.01}
    set table {}
    foreach corner {tt ss_cold ss_hot ff_cold ff_hot} {
        set row [list $corner]
        foreach ramp $ramps {
            set folder ${corner}_tramp_$ramp
            if {![dict exists $runs $folder]} {
                error "record $run has no run $folder"
            }
            lappend row [show [largest [dict create $folder [dict get $runs $folder]] t99_us]]
        }
        lappend table $row
    }
    return [markdown {Corner {1 us ramp (us)} {10 us (us)} {100 us (us)} {1 ms (us)} {10 ms (us)}} $table]
}

# Strike charge sweep: the longest recovery and the largest peak over the
# struck junctions, per charge, pulse and held level.
proc datasheet::strike {run} {
    set spec [file join $run spec strike_sweep]
    set folders [lsort [glob -nocomplain -directory $spec -type d *]]
    if {$folders eq {}} {
        error "no runs in $spec"
    }
    set cases [dict create]
    set columns {}
    foreach folder $folders {
        if {![regexp {_tfall_([0-9.e-]+)_vhold_([0-9.]+)$} [file tail $folder] -> fall hold]} {
            error "cannot read the conditions of [file tail $folder]"
        }
        set column "[expr {$fall < 1e-9 ? {200 ps} : {9 ns}}] fall, out at $hold V"
        lappend columns $column
        set count 0
        foreach line [split [text [file join $folder post.log]] \n] {
            if {![string match junction* $line]} continue
            if {![regexp {^junction (\S+)\s+charge\s+(\S+) fC\s+level \S+ V\s+peak\s+(\S+) mV\s+back after\s+(\S+) ns$} \
                    $line -> junction charge peak back]} {
                error "cannot read '$line' in [file tail $folder]"
            }
            set key [list [number $charge $folder] $column]
            set back [number $back $folder]
            set peak [number $peak $folder]
            if {![dict exists $cases $key] || $back > [lindex [dict get $cases $key] 0]} {
                dict set cases $key [list $back $junction [expr {[dict exists $cases $key] ? max($peak, [lindex [dict get $cases $key] 2]) : $peak}]]
            } else {
                dict set cases $key [lreplace [dict get $cases $key] 2 2 [expr {max($peak, [lindex [dict get $cases $key] 2])}]]
            }
            incr count
        }
        if {$count == 0} {
            error "[file tail $folder] struck nothing"
        }
    }
    set charges [lsort -real -unique [lmap key [dict keys $cases] {lindex $key 0}]]
    set table {}
    foreach charge $charges {
        set row [list [show $charge]]
        foreach column $columns {
            if {![dict exists $cases [list $charge $column]]} {
                error "no strike of $charge fC with $column"
            }
            lassign [dict get $cases [list $charge $column]] back junction peak
            lappend row "[show $back] ns ($junction), [show $peak] mV"
        }
        lappend table $row
    }
    return [markdown [list {Charge (fC)} {*}$columns] $table]
}

# -----------------------------------------------------------------------------
# Figures in the text
# -----------------------------------------------------------------------------
# Least or greatest value of a row over a run
proc datasheet::value {run row which} {
    set values [values $run]
    if {![dict exists $values $row]} {
        error "run $run has no values of row $row"
    }
    switch -- $which {
        least    {return [show [lowest [dict get $values $row]]]}
        greatest {return [show [highest [dict get $values $row]]]}
        default  {error "no statistic $which, only least or greatest"}
    }
}

# A figure of the run's report, such as core.area_um2
proc datasheet::figure {run name} {
    set report [json::json2dict [text [file join $run report.json]]]
    if {![dict exists $report figures $name]} {
        error "the report of $run holds no figure $name"
    }
    set figure [dict get $report figures $name]
    return [show [number $figure "$run report ($name)"]]
}

# -----------------------------------------------------------------------------
# Template
# -----------------------------------------------------------------------------
proc datasheet::folder {roles role} {
    if {![dict exists $roles $role]} {
        error "the template names run $role, which was not given"
    }
    return [lindex [dict get $roles $role] 1]
}

proc datasheet::fill {template roles} {
    set lines {}
    foreach line [split [text $template] \n] {
        while {[regexp {@run ([a-z]+)@} $line -> role]} {
            if {![dict exists $roles $role]} {
                error "the template names run $role, which was not given"
            }
            set line [string map [list "@run $role@" [lindex [dict get $roles $role] 0]] $line]
        }
        while {[regexp {@value ([a-z]+) ([a-z_]+) ([a-z]+)@} $line whole role row which]} {
            set line [string map [list $whole [value [folder $roles $role] $row $which]] $line]
        }
        while {[regexp {@figure ([a-z]+) ([A-Za-z0-9_.]+)@} $line whole role name]} {
            set line [string map [list $whole [figure [folder $roles $role] $name]] $line]
        }
        if {[regexp {^@table ([a-z_]+) ([a-z]+)@$} $line -> kind role]} {
            if {![dict exists $roles $role]} {
                error "the template's table $kind needs run $role, which was not given"
            }
            set folder [lindex [dict get $roles $role] 1]
            if {[info commands ::datasheet::$kind] eq {}} {
                error "no table kind $kind"
            }
            set line [$kind $folder]
        } elseif {[string match *@* $line] && [regexp {@[a-z]+ } $line]} {
            error "the template line '$line' holds an unknown placeholder"
        }
        lappend lines $line
    }
    return [join $lines \n]
}

proc datasheet::main {arguments} {
    if {[llength $arguments] < 3} {
        error "usage: build.tcl TEMPLATE OUTPUT ROLE=NAME:FOLDER ..."
    }
    lassign $arguments template output
    set roles [dict create]
    foreach argument [lrange $arguments 2 end] {
        if {![regexp {^([a-z]+)=([^:]+):(.+)$} $argument -> role name folder]} {
            error "cannot read the run '$argument'"
        }
        dict set roles $role [list $name $folder]
    }
    set result [fill $template $roles]
    set channel [open $output w]
    puts -nonewline $channel $result
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}

# =============================================================================
# extract.tcl  Plot tables for the datasheet from a signoff run
# =============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root benches lib waveform.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib spectrum.tcl]

namespace eval plots {
    variable corners     {tt ss_cold ss_hot ff_cold ff_hot}
    variable holds       {0.5 1.3}
    variable ramps       {1e-05 0.001}
    variable falls       {2e-10 9e-09}
    variable trimCorners {tt ss_cold ff_hot}
    variable samples     30
    variable noiseCorners {tt ss_hot}
    variable noiseHolds  {0.5 0.9 1.3}
    variable benches     {settle loop trim strike startup noise psrr}
}

# -----------------------------------------------------------------------------
# Files
# -----------------------------------------------------------------------------
proc plots::text {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set result [read $channel]
    close $channel
    return $result
}

proc plots::number {path value} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$path holds $value where a number belongs"
    }
    return [expr {double($value)}]
}

# A table is a header comment and rows of columns, with an empty row between
# blocks. Tables are written only after every input has been read, so a bad
# input leaves no table behind.
proc plots::table {header rows} {
    set lines [list "# $header"]
    foreach row $rows {
        if {$row eq ""} {
            lappend lines ""
        } else {
            lappend lines [join [lmap value $row {
                expr {[string is double -strict $value] ? [format %.6g $value] : $value}
            }] "  "]
        }
    }
    return "[join $lines \n]\n"
}

# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------
# Splits a run folder's name into its corner and its swept values, for
# example ss_cold_tfall_2e-10_vhold_0.5 or tt_sample_12.
proc plots::parse_run {name} {
    variable corners
    set found ""
    foreach corner $corners {
        if {($name eq $corner || [string match ${corner}_* $name])
                && [string length $corner] > [string length $found]} {
            set found $corner
        }
    }
    if {$found eq ""} {
        error "run folder $name names no corner of the run"
    }

    set rest [string range $name [expr {[string length $found] + 1}] end]
    set fields [expr {$rest eq "" ? {} : [split $rest _]}]
    if {[llength $fields] % 2} {
        error "run folder $name does not split into names and values"
    }
    set values [dict create]
    foreach {key value} $fields {
        if {![string is double -strict $value]} {
            error "run folder $name gives $key the value $value"
        }
        dict set values $key [expr {double($value)}]
    }
    return [list $found $values]
}

# The one folder of a bench at a corner with exactly the given values. The
# order of the swept names in a folder's name is not relied on.
proc plots::run_folder {bench corner args} {
    if {![file isdirectory $bench]} {
        error "no folder $bench"
    }
    set wanted [dict create]
    foreach {key value} $args {
        dict set wanted $key [expr {double($value)}]
    }

    set matches {}
    foreach path [lsort [glob -nocomplain -types d -directory $bench *]] {
        # folders of other corners, such as crossings, are passed over
        if {[catch {parse_run [file tail $path]} parsed]} {
            continue
        }
        lassign $parsed found values
        if {$found ne $corner || [lsort [dict keys $values]] ne [lsort [dict keys $wanted]]} {
            continue
        }
        set same 1
        dict for {key value} $wanted {
            if {abs([dict get $values $key] - $value) > 1e-9 * abs($value)} {
                set same 0
            }
        }
        if {$same} {
            lappend matches $path
        }
    }

    set name [string trim "$corner $args"]
    if {[llength $matches] == 0} {
        error "$bench holds no run at $name"
    }
    if {[llength $matches] > 1} {
        error "$bench holds [llength $matches] runs at $name"
    }
    return [lindex $matches 0]
}

# Which of the four blocks the run simulated as extracted, from the cells
# that signoff gave it: "four extracted blocks", "extracted core" (or
# another list), or "schematic core" when none was extracted.
proc plots::core_view {folder} {
    set path [file join $folder cells.spice]
    set text [text $path]
    if {![regexp -nocase -line {^\s*\.subckt\s+core\s} $text]} {
        error "$path holds no core"
    }
    set extracted {}
    foreach block {core ref outstage trimdac} {
        if {[regexp -line "^\\* $block, extracted by " $text]} {
            lappend extracted $block
        }
    }
    if {[llength $extracted] == 4} {
        return "four extracted blocks"
    }
    if {[llength $extracted] == 0} {
        return "schematic core"
    }
    return "extracted [join $extracted {, }]"
}

# One view for every run of a bench, or an error.
proc plots::bench_view {folders} {
    set views [lsort -unique [lmap folder $folders {core_view $folder}]]
    if {[llength $views] != 1} {
        error "the runs mix views of the core: [join $views {, }]"
    }
    return [lindex $views 0]
}

# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------
# Rising phase on out and hold against time after the input edge, with the
# distance from each node's final level as a percentage of the step on out.
proc plots::settle {folder} {
    set path [file join $folder settle.txt]
    set wave [waveform::read $path]
    set params [waveform::params [file join $folder settle.params] rise_at fall_at]
    set riseAt [dict get $params rise_at]
    set fallAt [dict get $params fall_at]
    set times [waveform::scale $wave]

    set window 100e-9
    dict for {node pair} [measure::levels $wave {v(out) v(hold)} [list $riseAt $fallAt] $window] {
        lassign $pair level_low level_final
        dict set low $node $level_low
        dict set final $node $level_final
    }
    set step [expr {[dict get $final v(out)] - [dict get $low v(out)]}]
    if {$step < 0.1} {
        error "$path shows no rising step on out ([format %.4g $step] V)"
    }

    set rows {}
    foreach time $times out [waveform::column $wave v(out)] hold [waveform::column $wave v(hold)] {
        if {$time < $riseAt - $window || $time > $fallAt} {
            continue
        }
        lappend rows [list [expr {($time - $riseAt) * 1e6}] $out $hold \
                          [expr {100.0 * abs($out - [dict get $final v(out)]) / $step}] \
                          [expr {100.0 * abs($hold - [dict get $final v(hold)]) / $step}]]
    }
    return [table "time_after_edge_us  out_v  hold_v  out_error_pct  hold_error_pct" $rows]
}

# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------
proc plots::loop {folder} {
    lassign [measure::tian_runs [file join $folder loop_voltage.txt] \
                 [file join $folder loop_current.txt]] frequencies gains
    lassign [measure::bode $gains] magnitudes phases

    set rows [lmap frequency $frequencies magnitude $magnitudes phase $phases {
        list $frequency $magnitude $phase
    }]
    return [table "frequency_hz  magnitude_db  phase_deg" $rows]
}

# -----------------------------------------------------------------------------
# Noise and supply rejection
# -----------------------------------------------------------------------------
# Output and input-referred noise densities in nV/sqrt(Hz)
proc plots::noise {folder} {
    set wave [spectrum::load [file join $folder noise_spectra.txt] onoise_spectrum inoise_spectrum]
    set rows [lmap frequency [waveform::scale $wave] output [waveform::column $wave onoise_spectrum] \
                  input [waveform::column $wave inoise_spectrum] {
        list $frequency [expr {$output * 1e9}] [expr {$input * 1e9}]
    }]
    return [table "frequency_hz  output_nv  input_nv" $rows]
}

# Gain from vdd to the hold capacitor, as it arrives and referred to the input
proc plots::psrr {folder} {
    set supply [spectrum::load [file join $folder psrr_supply.txt] v(hold) v(vdd)]
    set input [spectrum::load [file join $folder psrr_input.txt] v(hold) v(inp)]
    set frequencies [waveform::scale $supply]
    if {$frequencies ne [waveform::scale $input]} {
        error "$folder: the supply and input runs have other frequencies"
    }
    set fromSupply [spectrum::transfer $supply v(hold) v(vdd)]
    set fromInput [spectrum::transfer $input v(hold) v(inp)]
    set rows [lmap frequency $frequencies referred [spectrum::referred_db $fromSupply $fromInput] \
                  hold [spectrum::db $fromSupply] {
        list $frequency $referred $hold
    }]
    return [table "frequency_hz  referred_db  hold_db" $rows]
}

# -----------------------------------------------------------------------------
# Trimmed residual
# -----------------------------------------------------------------------------
# The trim bench prints nine residuals, at 27, -40 and 125 C and within each
# temperature at 1.8, 1.62 and 1.98 V. Returns the worst over supply for
# -40, 27 and 125 C, in that order.
proc plots::residuals {path} {
    set values {}
    foreach line [split [text $path] \n] {
        if {[regexp {^\s*residual_mv\s*=\s*(.*?)\s*$} $line -> value]} {
            lappend values [number $path $value]
        }
    }
    if {[llength $values] != 9} {
        error "$path prints [llength $values] residuals, not 9"
    }

    set worst {}
    foreach temperature {27 -40 125} first {0 3 6} {
        set largest 0.0
        foreach value [lrange $values $first [expr {$first + 2}]] {
            set largest [expr {max($largest, abs($value))}]
        }
        dict set worst $temperature $largest
    }
    return [lmap temperature {-40 27 125} {dict get $worst $temperature}]
}

# One block of three rows per sample, which gnuplot draws as one line.
proc plots::trim {bench corner {samples 30}} {
    set rows {}
    set folders {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set folder [run_folder $bench $corner sample $sample]
        lappend folders $folder
        foreach temperature {-40 27 125} value [residuals [file join $folder command.log]] {
            lappend rows [list $temperature $sample $value]
        }
        lappend rows {}
    }
    return [list [table "temperature_c  sample  worst_residual_mv" $rows] $folders]
}

# -----------------------------------------------------------------------------
# Strike recovery
# -----------------------------------------------------------------------------
# Returns the junctions in printed order and a dict of their recovery time
# (ns) and peak error (mV).
proc plots::recoveries {path} {
    set names {}
    set results [dict create]
    set figures 0
    set pattern {^junction\s+(\S+)\s+level\s+(\S+)\s+V\s+peak\s+(\S+)\s+mV\s+back after\s+(\S+)\s+ns\s*$}
    foreach line [split [text $path] \n] {
        if {[regexp {^\s*recovery_ns\s*=} $line]} {
            incr figures
        }
        if {![string match junction* $line]} {
            continue
        }
        if {![regexp $pattern $line -> name level peak back]} {
            error "$path has a junction line that does not parse: $line"
        }
        number $path $level
        if {[dict exists $results $name]} {
            error "$path reports junction $name twice"
        }
        lappend names $name
        dict set results $name [list [number $path $back] [number $path $peak]]
    }
    if {[llength $names] == 0} {
        error "$path reports no junction"
    }
    if {$figures != [llength $names]} {
        error "$path prints $figures recovery_ns figures for [llength $names] junctions"
    }
    return [list $names $results]
}

# Worst recovery time and worst peak error of each junction over the
# corners, one column for each pulse fall time and held level, with the
# corner that set the recovery time.
proc plots::strike {bench} {
    variable corners
    variable holds
    variable falls
    set order {}
    set worst [dict create]
    set folders {}
    foreach fall $falls {
        foreach hold $holds {
            foreach corner $corners {
                set folder [run_folder $bench $corner tfall $fall vhold $hold]
                lappend folders $folder
                set path [file join $folder post.log]
                lassign [recoveries $path] names results
                if {$order eq ""} {
                    set order $names
                } elseif {$names ne $order} {
                    error "$path reports junctions {$names}, not {$order}"
                }
                foreach name $names {
                    lassign [dict get $results $name] back peak
                    set key [list $fall $hold $name]
                    if {![dict exists $worst $key] || $back > [dict get $worst $key back]} {
                        dict set worst $key back $back
                        dict set worst $key corner $corner
                    }
                    if {![dict exists $worst $key peak] || $peak > [dict get $worst $key peak]} {
                        dict set worst $key peak $peak
                    }
                }
            }
        }
    }

    set header junction
    foreach part {recovery_ns peak_mv corner} {
        foreach fall $falls {
            foreach hold $holds {
                append header "  ${part}_tfall_${fall}_vhold_$hold"
            }
        }
    }
    set rows {}
    foreach name $order {
        set row [list $name]
        foreach part {back peak corner} {
            foreach fall $falls {
                foreach hold $holds {
                    lappend row [dict get $worst [list $fall $hold $name] $part]
                }
            }
        }
        lappend rows $row
    }
    return [list [table $header $rows] $folders]
}

# -----------------------------------------------------------------------------
# Start-up
# -----------------------------------------------------------------------------
# Both parts of the reference as fractions of their targets, and their
# distance from the targets in percent, against time after the supply
# passes 1.62 V.
proc plots::startup {folder ramp} {
    set path [file join $folder startup.txt]
    set params [waveform::params [file join $folder startup.params] target target_ctat tramp]
    set target [dict get $params target]
    set targetCtat [dict get $params target_ctat]
    if {$target <= 0 || $targetCtat <= 0} {
        error "[file join $folder startup.params] gives a target that is not positive"
    }
    if {abs([dict get $params tramp] - $ramp) > 1e-9 * $ramp} {
        error "[file join $folder startup.params] gives a ramp of [dict get $params tramp] s, not $ramp s"
    }
    set wave [waveform::read $path]
    set times [waveform::scale $wave]
    set ready [measure::crossing $times [waveform::column $wave v(vdd)] 1.62 0]

    set rows [lmap time $times reference [waveform::column $wave reference] ctat [waveform::column $wave ctat] {
        set fraction [expr {$reference / $target}]
        set fractionCtat [expr {$ctat / $targetCtat}]
        list [expr {($time - $ready) * 1e6}] $fraction $fractionCtat \
            [expr {100.0 * abs($fraction - 1.0)}] [expr {100.0 * abs($fractionCtat - 1.0)}]
    }]
    return [table "time_after_1.62v_us  reference_fraction  ctat_fraction  reference_error_pct  ctat_error_pct" $rows]
}

# -----------------------------------------------------------------------------
# Run
# -----------------------------------------------------------------------------
# Returns a dict of table file names and their text. Each bench also gets a
# gnuplot file that names the view of the core its runs simulated.
proc plots::extract {run benches} {
    variable corners
    variable holds
    variable ramps
    variable trimCorners
    variable samples
    variable noiseCorners
    variable noiseHolds
    set spec [file join $run spec]
    if {![file isdirectory $spec]} {
        error "no folder $spec"
    }

    set tables [dict create]
    foreach bench $benches {
        set folder [file join $spec $bench]
        set used {}
        switch -- $bench {
            settle {
                foreach corner $corners {
                    set path [run_folder $folder $corner]
                    lappend used $path
                    dict set tables settle_$corner.dat [settle $path]
                }
            }
            loop {
                foreach corner $corners {
                    foreach hold $holds {
                        set path [run_folder $folder $corner vhold $hold]
                        lappend used $path
                        dict set tables loop_${corner}_vhold_$hold.dat [loop $path]
                    }
                }
            }
            trim {
                foreach corner $trimCorners {
                    lassign [trim $folder $corner $samples] text runs
                    lappend used {*}$runs
                    dict set tables trim_$corner.dat $text
                }
            }
            strike {
                lassign [strike $folder] text used
                dict set tables strike.dat $text
            }
            startup {
                foreach corner $corners {
                    foreach ramp $ramps {
                        set path [run_folder $folder $corner tramp $ramp]
                        lappend used $path
                        dict set tables startup_${corner}_tramp_$ramp.dat [startup $path $ramp]
                    }
                }
            }
            noise {
                foreach corner $noiseCorners {
                    foreach hold $noiseHolds {
                        set path [run_folder $folder $corner vhold $hold]
                        lappend used $path
                        dict set tables noise_${corner}_vhold_$hold.dat [noise $path]
                    }
                }
            }
            psrr {
                foreach corner $corners {
                    set path [run_folder $folder $corner]
                    lappend used $path
                    dict set tables psrr_$corner.dat [psrr $path]
                }
            }
            default {
                error "unknown bench $bench"
            }
        }
        dict set tables view_$bench.gp "view = \"[bench_view $used]\"\n"
    }
    return $tables
}

proc plots::main {arguments} {
    variable benches
    if {[llength $arguments] < 2} {
        error "usage: extract.tcl RUN_FOLDER OUT_FOLDER ?BENCH ...?"
    }
    set chosen [lrange $arguments 2 end]
    if {$chosen eq ""} {
        set chosen $benches
    }
    set tables [extract [lindex $arguments 0] $chosen]

    set out [lindex $arguments 1]
    file mkdir $out
    dict for {name text} $tables {
        set channel [open [file join $out $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    return "extract: [dict size $tables] files in $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr "extract: $message"
        exit 1
    }
    puts $message
}

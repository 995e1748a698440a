# =============================================================================
# model.tcl  Fit of the Verilog-A model and its settling against transistors
# =============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib waveform.tcl]
source [file join $root benches lib measure.tcl]
source [file join $root benches lib fit.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists ::env($name)]} {
        error "model: $name is not set"
    }
}
set folder $::env(SIGNOFF_DIR)
set supply $::env(SIGNOFF_VDD)

# Values of the circuit that the model keeps as they are drawn: the Miller
# capacitor and nulling resistor of the output stage, the divider, and the
# fixture's hold capacitor, which loads out in every fit run. The Miller
# capacitor is read at the corner below. c2, the output node's own
# capacitance, is no drawn value: fit::with_output_capacitance raises it
# from zero in 0.1 pF steps until both phases are met.
set fixed [dict create rz 2e3 c2 0.0 rtop 90e3 rbottom 10e3 cl 2e-12]

# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
set transistors ".include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include [file join $root cells navarch_buffer.spice]
.include [file join $root benches lib fixture.spice]"

set model ".include $::env(SIGNOFF_HEADER)
.include [file join $root benches lib fixture.spice]
.include [file join $folder model_card.spice]"

# supply and code 32 with the trim enabled
set pins "vdd  vdd  0  {vdd}
vss  vss  0  0
ven  en   0  {vdd}
vt5  t5   0  {vdd}
vt4  t4   0  0
vt3  t3   0  0
vt2  t2   0  0
vt1  t1   0  0
vt0  t0   0  0"

set macro "xdut  vdd vss inp out en t5 t4 t3 t2 t1 t0  navarch_buffer
xroutes  vss inp xdut.fb xdut.fb out xdut.xamp.o1 xdut.xamp.pbias xdut.xamp.fold_p xdut.xamp.fold_m xdut.xamp.ibias_n xdut.xamp.ibias_p  routes"
set behaviour "ndut  vdd vss inp out en t5 t4 t3 t2 t1 t0  navarch_fit"
set sampler "xsample  vdd vss out hold  sampler"

# Writes a deck, runs it in batch and checks the session's log. The run
# must read signoff's start-up file for the kit's compatibility mode.
proc simulate {name text} {
    global folder
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set log [file join $folder $name.log]
    # wrdata writes into the run's own folder
    if {[catch {exec sh -c {cd "$1" && exec ngspice -b "$2"} sh $folder $deck > $log 2>@1} message]} {
        error "model: ngspice failed on $name: $message"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {Compatibility modes? selected:.*\mhs\M.*\ma\M} $text]} {
        error "model: the $name run does not show the kit's compatibility mode (hs a)"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|aborted|singular matrix|timestep too small} $line]} {
            error "model: $name reports '$line'"
        }
    }
    return $text
}

# Step of the input between two levels, with edges of edge seconds
proc step_source {low high edge} {
    return "vsource  source  0  pwl(0 $low 0.5u $low {0.5u+$edge} $high 3.5u $high {3.5u+$edge} $low)
rsource  source  inp  1k"
}

# -----------------------------------------------------------------------------
# Miller capacitor at the corner
# -----------------------------------------------------------------------------
# The MIM follows the corner's capacitance (about 2.3 pF to 2.9 pF), and a
# fixed value left the fitted phase margin 0.5 degrees off at ss_cold. The
# output stage's MIM units are simulated alone at 1 MHz, all in parallel.
# Every unit must lie between the same two nets, which holds for the
# schematic and for the extraction (where the parameters come as l, w).
set channel [open $::env(SIGNOFF_NETLIST) r]
set netlist [read $channel]
close $channel
if {![regexp -indices {\.subckt\s+outstage\M} $netlist start]} {
    error "model: the netlist holds no subcircuit outstage"
}
set start [lindex $start 0]
set body [string range $netlist $start [string first "\n.ends" $netlist $start]]
set units {}
set plates {}
foreach line [split [string map [list "\n+" " "] $body] \n] {
    if {![regexp {^\s*[xX]\S*\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+(.*)$} $line -> top bottom rest]} {
        continue
    }
    if {![regexp {\mw=(\S+)} $rest -> w] || ![regexp {\ml=(\S+)} $rest -> l]} {
        error "model: a Miller unit in outstage has no w or l: $line"
    }
    if {$plates eq ""} {
        set plates [list $top $bottom]
    } elseif {$plates ne [list $top $bottom]} {
        error "model: Miller units of outstage lie between [join $plates { and }] and between $top and $bottom"
    }
    lappend units "xmiller_[expr {[llength $units] + 1}]  top  0  sky130_fd_pr__cap_mim_m3_1  w=$w  l=$l"
}
if {![llength $units]} {
    error "model: the netlist holds no Miller capacitor in outstage"
}
set text [simulate miller "model miller  Miller capacitor at the corner
.include $::env(SIGNOFF_HEADER)
vmiller  top  0  dc 0.9  ac 1
[join $units \n]
.control
ac lin 1 1meg 1meg
let miller_pf = mag(i(vmiller)) / (2 * pi * 1e6) * 1e12
print miller_pf
.endc
.end"]
if {![regexp -line {^miller_pf\s*=\s*(\S+)} $text -> picofarads]
        || ![string is double -strict $picofarads] || $picofarads <= 0} {
    error "model: the Miller capacitor run printed no value"
}
dict set fixed cc [expr {$picofarads * 1e-12}]

# -----------------------------------------------------------------------------
# Open loop, broken between fb and inm, at both held levels
# -----------------------------------------------------------------------------
set levels {0.5 1.3}
set analyses {}
foreach level $levels {
    set tag [string map {. p} $level]
    append analyses "
alter vsource dc = [expr {$level / 10.0}]
destroy all
op
print v(out)
alter @vbreak\[acmag\] = 1
alter @ibreak\[acmag\] = 0
ac dec 20 1 1g
wrdata loop_${tag}_voltage.txt v(fb) v(inm)
destroy all
alter @vbreak\[acmag\] = 0
alter @ibreak\[acmag\] = 1
ac dec 20 1 1g
wrdata loop_${tag}_current.txt i(vbreak)"
}
set text [simulate loop "model loop  Open loop of the transistors
$transistors
$pins
vsource  source  0  0.09
rsource  source  inp  1k
xdut     vdd vss inp inm fb out en t5 t4 t3 t2 t1 t0  navarch_amp
xroutes  vss inp inm fb out xdut.o1 xdut.pbias xdut.fold_p xdut.fold_m xdut.ibias_n xdut.ibias_p  routes
$sampler
vbreak   inm  fb   dc 0  ac 0
ibreak   0    inm  dc 0  ac 0
.control
set wr_singlescale
set wr_vecnames
$analyses
.endc
.end"]

set held [fit::printed $text v(out)]
if {[llength $held] != [llength $levels]} {
    error "model: the loop run printed [llength $held] operating points, not [llength $levels]"
}
set sums {dc_db 0.0 ugf_hz 0.0 pm_deg 0.0 phase4_deg 0.0}
foreach level $levels out $held {
    if {abs($out - $level) > 0.1} {
        error "model: out sits at $out V, not at the held $level V"
    }
    set tag [string map {. p} $level]
    lassign [measure::tian_runs [file join $folder loop_${tag}_voltage.txt] \
                 [file join $folder loop_${tag}_current.txt]] frequencies gains
    set margins [measure::margins $frequencies $gains]
    dict set margins phase4_deg [fit::phase_at $frequencies $gains [expr {4.0 * [dict get $margins ugf_hz]}]]
    measure::figure loop_gain_db [dict get $margins dc_db]
    measure::figure ugf_mhz [expr {[dict get $margins ugf_hz] * 1e-6}]
    measure::figure pm_deg [dict get $margins pm_deg]
    foreach name {dc_db ugf_hz pm_deg phase4_deg} {
        dict set sums $name [expr {[dict get $sums $name] + [dict get $margins $name] / [llength $levels]}]
    }
}

# -----------------------------------------------------------------------------
# Slow ramp of the input for the output limits and the output stage's gain
# -----------------------------------------------------------------------------
simulate sweep "model sweep  Output against a slow input ramp
$transistors
$pins
vsource  source  0  pwl(0 0 20u 0.2)
rsource  source  inp  1k
$macro
$sampler
.control
set wr_singlescale
set wr_vecnames
save v(out) v(xdut.xamp.o1)
tran 20n 20u
wrdata sweep.txt v(out) v(xdut.xamp.o1)
.endc
.end"
set sweep [waveform::read [file join $folder sweep.txt]]
set out [waveform::column $sweep v(out)]
set limits [fit::limits $out $supply]
set a2 [fit::stage_gain $out [waveform::column $sweep v(xdut.xamp.o1)] 0.5 1.3]

# -----------------------------------------------------------------------------
# Small-signal parameters
# -----------------------------------------------------------------------------
set targets [dict merge $sums [dict create a2 $a2]]
set params [fit::with_output_capacitance $targets $fixed]

# -----------------------------------------------------------------------------
# Large step for the two slew limits
# -----------------------------------------------------------------------------
simulate slew "model slew  Large step with 1 ns edges
$transistors
$pins
[step_source 0.02 0.16 1n]
$macro
$sampler
.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(out) v(inp) v(xdut.fb)
tran 0.5n 6.5u 0 2n
wrdata slew.txt v(out) v(inp) v(xdut.fb)
.endc
.end"
set wave [waveform::read [file join $folder slew.txt]]
set times [waveform::scale $wave]
set difference [lmap p [waveform::column $wave v(inp)] f [waveform::column $wave v(xdut.fb)] {expr {$p - $f}}]
set out [waveform::column $wave v(out)]
set rise [fit::slew $times $out $difference 0.5e-6 3.5e-6 [dict get $params cc] [dict get $params gm1]]
set fall [fit::slew $times $out $difference 3.5e-6 6.5e-6 [dict get $params cc] [dict get $params gm1]]
if {[dict get $rise slope] <= 0 || [dict get $fall slope] >= 0} {
    error "model: the large step's edges move the wrong way"
}
dict set params irise [dict get $rise limit]
dict set params ifall [dict get $fall limit]
foreach {edge result} [list rising $rise falling $fall] {
    if {![dict get $result limited]} {
        puts "model: the $edge edge is not slew limited, its limit is set above the step's current"
    }
}

# -----------------------------------------------------------------------------
# Offset against enable and code at out = 0.9 V
# -----------------------------------------------------------------------------
proc code_settings {code enable} {
    global supply
    set lines [list "alter ven dc = [expr {$enable ? $supply : 0}]"]
    foreach bit {5 4 3 2 1 0} {
        lappend lines "alter vt$bit dc = [expr {($code >> $bit) & 1 ? $supply : 0}]"
    }
    return [join $lines \n]
}

set cases [dict create off {0 0} code0 {0 1} bit0 {1 1} bit1 {2 1} bit2 {4 1} bit3 {8 1} \
               bit4 {16 1} bit5 {32 1} code32 {32 1} code63 {63 1}]

# Offset v(fb) - v(inp) for every case. The model's divider tap is internal,
# so its fb is read as out times the divider ratio, which is exact there.
proc offset_run {name preamble instance tap cases} {
    global pins sampler
    set control ""
    dict for {case setting} $cases {
        lassign $setting code enable
        append control "
[code_settings $code $enable]
destroy all
op
print v(inp) $tap"
    }
    set text [simulate $name "model offsets  Offset at out = 0.9 V against code
$preamble
$pins
vsource  source  0  0.09
rsource  source  inp  1k
$instance
$sampler
.control
$control
.endc
.end"]
    set inputs [fit::printed $text v(inp)]
    set taps [fit::printed $text $tap]
    if {[llength $inputs] != [dict size $cases] || [llength $taps] != [dict size $cases]} {
        error "model: $name printed [llength $taps] offsets, not [dict size $cases]"
    }
    set result [dict create]
    foreach case [dict keys $cases] input $inputs value $taps {
        dict set result $case [expr {$value - $input}]
    }
    return $result
}

set offsets [offset_run offsets $transistors $macro v(xdut.fb) $cases]
set params [dict merge $params [fit::trim $offsets] $limits]

# -----------------------------------------------------------------------------
# Model card
# -----------------------------------------------------------------------------
set names {gm1 irise ifall r1 c1 cc rz gm2 r2 c2 headhi headlo rtop rbottom os0 shift w0 w1 w2 w3 w4 w5}
set card ".model navarch_fit navarch_buffer"
foreach name $names {
    append card "\n+ $name = [format %.6e [dict get $params $name]]"
}
set channel [open [file join $folder model_card.spice] w]
puts $channel "* Model card fitted at corner $::env(SIGNOFF_CORNER), written by benches/model.tcl\n$card"
close $channel

# -----------------------------------------------------------------------------
# Parameters
# -----------------------------------------------------------------------------
measure::figure gm1_us     [expr {[dict get $params gm1] * 1e6}]
measure::figure r1_mohm    [expr {[dict get $params r1] * 1e-6}]
measure::figure gm2_us     [expr {[dict get $params gm2] * 1e6}]
measure::figure r2_kohm    [expr {[dict get $params r2] * 1e-3}]
measure::figure irise_ua   [expr {[dict get $params irise] * 1e6}]
measure::figure ifall_ua   [expr {[dict get $params ifall] * 1e6}]
measure::figure headhi_mv  [expr {[dict get $params headhi] * 1e3}]
measure::figure headlo_mv  [expr {[dict get $params headlo] * 1e3}]
measure::figure os0_mv     [expr {[dict get $params os0] * 1e3}]
measure::figure shift_mv   [expr {[dict get $params shift] * 1e3}]
measure::figure c1_pf      [expr {[dict get $params c1] * 1e12}]
measure::figure cc_pf      [expr {[dict get $params cc] * 1e12}]
measure::figure c2_pf      [expr {[dict get $params c2] * 1e12}]
foreach bit {0 1 2 3 4 5} {
    measure::figure w${bit}_mv [expr {[dict get $params w$bit] * 1e3}]
}

# second pole of the fitted equations, with the fixture's load
set load [expr {[dict get $params cl] + [dict get $params c2]}]
set cc [dict get $params cc]
set c1 [dict get $params c1]
measure::figure p2_mhz [expr {[dict get $params gm2] * $cc / (2 * acos(-1) * ($c1 * $cc + $c1 * $load + $cc * $load)) * 1e-6}]

# code 32 and code 63 against the sum of the terms
foreach case {code32 code63} code {32 63} {
    set sum [expr {[dict get $params os0] + [dict get $params shift]}]
    foreach bit {0 1 2 3 4 5} {
        if {($code >> $bit) & 1} {
            set sum [expr {$sum + [dict get $params w$bit]}]
        }
    }
    measure::figure sum_error_mv [expr {abs($sum - [dict get $offsets $case]) * 1e3}]
}

# -----------------------------------------------------------------------------
# The model's own trim weights
# -----------------------------------------------------------------------------
set ratio [expr {[dict get $params rbottom] / ([dict get $params rtop] + [dict get $params rbottom])}]
set tapped "$behaviour\nefit  fit_tap  0  out  0  $ratio"
set modelled [offset_run model_offsets $model $tapped v(fit_tap) $cases]
set weights [lmap bit {0 1 2 3 4 5} {expr {[dict get $modelled bit$bit] - [dict get $modelled code0]}}]
foreach ratio [fit::ratios $weights] {
    measure::figure weight_ratio $ratio
}

# -----------------------------------------------------------------------------
# Settling of the transistors and of the model
# -----------------------------------------------------------------------------
foreach {name preamble instance} [list step $transistors $macro model_step $model $behaviour] {
    simulate $name "model step  Output step 0.5 V to 1.3 V and back
$preamble
$pins
[step_source 0.05 0.13 5n]
$instance
$sampler
.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(out) v(hold)
tran 0.5n 6.5u 0 2n
wrdata $name.txt v(out) v(hold)
.endc
.end"
}
set measured [fit::settling [file join $folder step.txt]]
set modelled [fit::settling [file join $folder model_step.txt]]
set worst 0.0
foreach transistor $measured behaviour $modelled {
    measure::figure settle_ns [expr {$transistor * 1e9}]
    measure::figure model_settle_ns [expr {$behaviour * 1e9}]
    set worst [expr {max($worst, 100.0 * abs($behaviour - $transistor) / $transistor)}]
}
measure::figure settle_error_pct $worst

# -----------------------------------------------------------------------------
# Trim transfer, a record outside CI
# -----------------------------------------------------------------------------
# With the argument transfer, the fitted model reads its offset at all 64
# codes, and the transistors at three codes that the fit never used.
if {[lindex $argv 0] eq "transfer"} {
    set codes [dict create]
    for {set code 0} {$code < 64} {incr code} {
        dict set codes [format code%02d $code] [list $code 1]
    }
    set transfer [offset_run model_transfer $model $tapped v(fit_tap) $codes]
    set channel [open [file join $folder transfer.txt] w]
    puts $channel "code offset_mv"
    dict for {case offset} $transfer {
        puts $channel "[scan $case code%d] [format %.6f [expr {$offset * 1e3}]]"
        measure::figure transfer_mv [expr {$offset * 1e3}]
    }
    close $channel

    set spots [dict create code11 {11 1} code42 {42 1} code53 {53 1}]
    set checked [offset_run spot_check $transistors $macro v(xdut.fb) $spots]
    dict for {case offset} $checked {
        measure::figure spot_mv [expr {$offset * 1e3}]
        measure::figure spot_error_mv [expr {abs([dict get $transfer $case] - $offset) * 1e3}]
    }
}


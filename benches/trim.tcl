# =============================================================================
# trim.tcl  Tester trim at 27 C, then residual over supply and temperature
# =============================================================================
#
# One ngspice session holds one mismatch sample, so every code, supply and
# temperature below is read from the same devices.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib measure.tcl]
source [file join $root tester trim.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists ::env($name)]} {
        error "trim: $name is not set"
    }
}
set folder $::env(SIGNOFF_DIR)

# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------
set deck [file join $folder trim.sp]
set channel [open $deck w]
puts $channel "trim  Tester trim of navarch_buffer
.include $::env(SIGNOFF_HEADER)
.include $::env(SIGNOFF_NETLIST)
.include [file join $root cells navarch_buffer.spice]
.include [file join $root benches lib fixture.spice]

vdd      vdd     0  1.8
vss      vss     0  0
ven      en      0  0
vt5      t5      0  0
vt4      t4      0  0
vt3      t3      0  0
vt2      t2      0  0
vt1      t1      0  0
vt0      t0      0  0
vsource  source  0  0.09
rsource  source  inp  1k

xdut     vdd vss inp out en t5 t4 t3 t2 t1 t0  navarch_buffer
xroutes  vss inp xdut.fb xdut.fb out xdut.xamp.o1 xdut.xamp.pbias xdut.xamp.fold_p xdut.xamp.fold_m xdut.xamp.ibias_n xdut.xamp.ibias_p  routes
xsample  vdd vss out hold                      sampler
.end"
close $channel

# -----------------------------------------------------------------------------
# ngspice session
# -----------------------------------------------------------------------------
set log [open [file join $folder trim.log] w]
# The session reads signoff's start-up file (SPICE_USERINIT_DIR), because the
# kit's models need its compatibility mode; -n would skip it.
set session [open "|stdbuf -oL ngspice -p [list $deck] 2>@1" r+]
fconfigure $session -buffering line

# Sends commands and returns what they print. Any sign of a failed
# analysis ends the bench.
proc ask {commands} {
    global session log
    foreach command $commands {
        puts $session $command
    }
    puts $session "echo @@end"
    flush $session
    set lines {}
    while {1} {
        if {[gets $session line] < 0} {
            error "trim: ngspice ended before answering '[join $commands {; }]'"
        }
        puts $log $line
        if {[string trim $line] eq "@@end"} {
            break
        }
        # A failed first try of gmin stepping is followed by another method
        # and is not a failure; an aborted analysis is.
        if {[regexp -nocase {error|aborted|singular|transient op|too small} $line]} {
            error "trim: ngspice reports '$line' on '[join $commands {; }]'"
        }
        lappend lines $line
    }
    return $lines
}

proc value {lines name} {
    foreach line $lines {
        if {[regexp "^\\s*[string map {( \\( ) \\)} $name]\\s*=\\s*(\\S+)\\s*$" $line -> number]} {
            if {[string is double -strict $number]} {
                return $number
            }
        }
    }
    error "trim: no value of $name in '[join $lines { | }]'"
}

# -----------------------------------------------------------------------------
# Settings
# -----------------------------------------------------------------------------
set supply 1.8

proc set_supply {volts} {
    global supply
    set supply $volts
    ask [list "alter vdd dc = $volts"]
}

proc set_code {code enable} {
    global supply
    set commands [list "alter ven dc = [expr {$enable ? $supply : 0}]"]
    foreach bit {5 4 3 2 1 0} {
        lappend commands "alter vt$bit dc = [expr {($code >> $bit) & 1 ? $supply : 0}]"
    }
    ask $commands
}

# Operating point at one input: out and the input offset v(inm) - v(inp).
proc point {vin} {
    # Old plots go first, so that a failed op cannot print stale values.
    set lines [ask [list "alter vsource dc = $vin" "destroy all" op \
                        "print v(out) v(xdut.fb) v(inp) v(xdut.xamp.xref.rtop)"]]
    if {[value $lines v(xdut.xamp.xref.rtop)] < 0.03} {
        error "trim: the reference is off at $vin V input"
    }
    set out [value $lines v(out)]
    set offset [expr {[value $lines v(xdut.fb)] - [value $lines v(inp)]}]
    return [list $out $offset]
}

# The tester's reader: out for a code and an input, trim enabled.
proc reader {code vin} {
    set_code $code 1
    return [lindex [point $vin] 0]
}

set opening [ask [list "echo session open"]]
if {![regexp -line {Compatibility modes? selected:.*\mhs\M.*\ma\M} [join $opening \n]]} {
    error "trim: the ngspice session does not show the kit's compatibility mode (hs a)"
}
ask [list "option temp = 27"]

# -----------------------------------------------------------------------------
# Untrimmed offset and the tester's search at 27 C and 1.8 V
# -----------------------------------------------------------------------------
set_supply 1.8
set_code 0 0
lassign [point 0.09] out raw
measure::figure offset_raw_mv [expr {$raw * 1e3}]

set found [trim::search reader]
set code [dict get $found code]
if {![dict get $found in_range]} {
    puts "note: the offset lies beyond the trim range, end code $code kept"
}
measure::figure code $code

# The gain of the sample from the tester's two readings at its code
measure::figure gain [dict get $found slope]

# -----------------------------------------------------------------------------
# Residual and step ratio over temperature and supply
# -----------------------------------------------------------------------------
# The step is read against the next code up, or down from the top code.
set other [expr {$code < 63 ? $code + 1 : $code - 1}]
foreach temperature {27 -40 125} {
    ask [list "option temp = $temperature"]
    foreach volts {1.8 1.62 1.98} {
        set_supply $volts
        set_code $code 1
        set residual [lindex [point 0.09] 1]
        set_code $other 1
        set step [expr {abs([lindex [point 0.09] 1] - $residual)}]
        if {$step == 0} {
            error "trim: the step is zero at $temperature C and $volts V"
        }
        if {$temperature == 27 && $volts == 1.8} {
            set nominal $step
        }
        measure::figure residual_mv [expr {abs($residual) * 1e3}]
        measure::figure step_ratio [expr {$step / $nominal}]
    }
}

puts $session quit
catch {close $session}
close $log

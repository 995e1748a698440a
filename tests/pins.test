# =============================================================================
# pins.test  Pin widths of the built blocks and of failing cells
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set checker [file join $root layout pin_check.py]
set cases [file join [temporaryDirectory] pin_cases]

# Exit status and last line of the checker
proc pins {gds args} {
    if {![info exists ::env(PYTHON_EXE)]} {
        error "pins: PYTHON_EXE names no Python with the klayout module"
    }
    set status 0
    if {[catch {exec $::env(PYTHON_EXE) $::checker $gds {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "pins: the checker did not run: $output"
        }
        set status [lindex $code 2]
    }
    set lines [lsearch -all -inline -regexp [split $output \n] {^pins: }]
    return [list $status [lindex $lines end]]
}

# Ports of a subcircuit, in order, from its .subckt line
proc ports {cell} {
    set handle [open [file join $::root cells $cell.spice]]
    set text [read $handle]
    close $handle
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $text -> list]} {
        error "pins: cells/$cell.spice has no subcircuit $cell"
    }
    return [join $list ,]
}

proc built {cell} {
    set path [file join $::root build layout $cell.gds]
    if {![file exists $path]} {
        error "pins: $path is not built (make layout)"
    }
    return $path
}

# The failing cells are drawn by Magic once, into the test's own folder
proc case {name} {
    if {![file exists [file join $::cases pin_pass.gds]]} {
        set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
        file mkdir $::cases
        exec sh -c {cd "$1" && magic -dnull -noconsole -rcfile "$2" "$3" > cases.log 2>&1} \
            pins $::cases $rcfile [file join $::here cases pin_cases.tcl]
    }
    set path [file join $::cases $name.gds]
    if {![file exists $path]} {
        error "pins: Magic drew no $name"
    }
    return $path
}

# -----------------------------------------------------------------------------
# Built blocks and macro
# -----------------------------------------------------------------------------
foreach cell {ref core outstage trimdac navarch_buffer} {
    test pins-$cell "every port of $cell has a pin of at least 0.5 um on the edge" -body {
        lindex [pins [built $cell] --cell $cell --ports [ports $cell]] 0
    } -result 0
}

# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------
test pins-pass {two 1 um pins on the edge pass} -body {
    pins [case pin_pass] --ports vdd,vss
} -result {0 {pins: PASS, 2 pins, narrowest 1.000 um}}

test pins-narrow {a 0.4 um pin fails} -body {
    pins [case pin_narrow] --ports vdd,vss
} -result {1 {pins: FAIL, 1 faults on 2 pins}}

test pins-narrow-fault {the fault names the pin and its width} -body {
    catch {exec $::env(PYTHON_EXE) $checker [case pin_narrow] 2>@1} output
    set output
} -match glob -result {*pins: pin vss on metal2 is 0.400 um wide, under 0.5 um*}

test pins-narrow-minimum {the same pin passes a 0.4 um minimum} -body {
    pins [case pin_narrow] --minimum 0.4
} -result {0 {pins: PASS, 2 pins, narrowest 0.400 um}}

# Magic clips the pin to the metal under its label, so a strap that stops
# short leaves a pin as narrow as the strap.
test pins-uncovered {a 1 um label on a 0.03 um strap fails} -body {
    catch {exec $::env(PYTHON_EXE) $checker [case pin_uncovered] 2>@1} output
    set output
} -match glob -result {*pins: pin vss on metal2 is 0.030 um wide, under 0.5 um*}

test pins-inside {a pin 1 um inside the edge fails} -body {
    catch {exec $::env(PYTHON_EXE) $checker [case pin_inside] 2>@1} output
    set output
} -match glob -result {*pins: pin vss on metal2 lies 1.000 um inside the bottom edge*}

test pins-port-absent {an expected port without a pin fails} -body {
    pins [case pin_pass] --ports vdd,vss,inp
} -result {2 {pins: no pin for port inp}}

test pins-missing {a missing GDS fails} -body {
    pins [file join [temporaryDirectory] no_such_layout.gds]
} -match glob -result {2 {pins: cannot read *}}

test pins-garbled {a file that is not GDS fails} -body {
    pins [makeFile "not a layout\n" garbled_pins.gds]
} -match glob -result {2 {pins: cannot read *}}

test pins-no-cell {a GDS without the named cell fails} -body {
    pins [case pin_pass] --cell absent_cell
} -match glob -result {2 {pins: * has no cell absent_cell}}

file delete -force $cases
cleanupTests

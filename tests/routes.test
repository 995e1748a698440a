# =============================================================================
# routes.test  Route loads from extracted netlists
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches lib route_caps.tcl]
set cases [file join $root tests cases routes]

# join carries 6 fF in the macro, 1.5 fF in left and 2 fF in right
set table {join join {left a right b}}

proc near {value expected} {
    expr {abs($value - $expected) < 1e-18}
}

# -----------------------------------------------------------------------------
# Net capacitance
# -----------------------------------------------------------------------------
test routes-net-both-ends {a capacitor counts on both of its nets} -body {
    set total [route_caps::net_capacitance [file join $cases good navarch_buffer.spice]]
    list [near [dict get $total join] 6e-15] [near [dict get $total vdd] 21e-15] \
        [near [dict get $total vss] 26e-15]
} -result {1 1 1}

test routes-net-missing {a missing netlist fails} -body {
    route_caps::net_capacitance [file join $cases good absent.spice]
} -returnCodes error -match glob -result {*no such file*}

test routes-net-garbled {a capacitor line without a value fails} -body {
    route_caps::net_capacitance [file join $cases garbled navarch_buffer.spice]
} -returnCodes error -match glob -result {*unparsed capacitor*}

test routes-net-none {a netlist without capacitors fails} -setup {
    set path [makeFile "* empty\n.subckt left a\n.ends" empty.spice]
} -body {
    route_caps::net_capacitance $path
} -cleanup {
    removeFile empty.spice
} -returnCodes error -match glob -result {*no capacitors*}

# -----------------------------------------------------------------------------
# Loads
# -----------------------------------------------------------------------------
test routes-load-difference {the route keeps what the blocks do not hold} -body {
    near [dict get [route_caps::loads [file join $cases good] $table] join] 2.5e-15
} -result 1

test routes-load-negative {blocks that hold more than the macro net fail} -body {
    route_caps::loads [file join $cases good] {join join {left a right b left a right b}}
} -returnCodes error -match glob -result {*negative load*}

test routes-load-no-net {a block net that the extraction lacks fails} -body {
    route_caps::loads [file join $cases good] {join join {left b}}
} -returnCodes error -match glob -result {*left extraction has no net b*}

test routes-load-no-macro-net {a route that the macro lacks fails} -body {
    route_caps::loads [file join $cases good] {fold fold_p {left a}}
} -returnCodes error -match glob -result {*macro extraction has no net fold_p*}

# -----------------------------------------------------------------------------
# Include
# -----------------------------------------------------------------------------
test routes-include-femtofarads {values are written in fF with the run} -body {
    set text [route_caps::include {join 2.5e-15} s0-case]
    list [regexp {cw_join\s+join\s+vss\s+2\.5f} $text] [regexp {ROUTESNAME=s0-case} $text]
} -result {1 1}

cleanupTests

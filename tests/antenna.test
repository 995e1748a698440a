# =============================================================================
# antenna.test  Magic's antenna count on a known gate
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout antenna_run.tcl]
set case [file join $root tests cases antenna_case.tcl]

proc strap {length} {
    antenna::magic $::case [file join [temporaryDirectory] antenna_$length] \
        [list ANTENNA_STRAP $length]
}

# -----------------------------------------------------------------------------
# Counts
# -----------------------------------------------------------------------------
test antenna-long {a 2000 um strap on one small gate is flagged} -body {
    expr {[strap 2000] > 0}
} -cleanup {
    file delete -force [file join [temporaryDirectory] antenna_2000]
} -result 1

test antenna-short {a 2 um strap on the same gate is clean} -body {
    strap 2
} -cleanup {
    file delete -force [file join [temporaryDirectory] antenna_2]
} -result 0

# -----------------------------------------------------------------------------
# Output
# -----------------------------------------------------------------------------
test antenna-parse {the count is read from its own line} -body {
    antenna::parse "Running antenna checks.\nantenna_feedback 12\n"
} -result 12

test antenna-parse-missing {output without a count fails} -body {
    antenna::parse "antenna: no cell\n"
} -returnCodes error -match glob -result {*no single count*}

test antenna-parse-twice {two counts fail} -body {
    antenna::parse "antenna_feedback 0\nantenna_feedback 3\n"
} -returnCodes error -match glob -result {*no single count*}

test antenna-missing-gds {a missing GDS fails} -body {
    antenna::cell nokit_cell [file join [temporaryDirectory] absent.gds] \
        [file join [temporaryDirectory] antenna_absent]
} -cleanup {
    file delete -force [file join [temporaryDirectory] antenna_absent]
} -returnCodes error -match glob -result {*antenna*}

test antenna-missing-cell {a GDS without the cell fails} -body {
    antenna::cell nokit_cell [file join $root build layout ref.gds] \
        [file join [temporaryDirectory] antenna_nocell]
} -cleanup {
    file delete -force [file join [temporaryDirectory] antenna_nocell]
} -returnCodes error -match glob -result {*antenna*}

cleanupTests

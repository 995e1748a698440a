# =============================================================================
# dcc.test  Facing-drain check on the built core and on failing arrays
# =============================================================================

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set checker [file join $root layout dcc_check.py]
set cases [file join $root build dcc_cases]

# Exit status and last line of the checker. make unit builds the cases and
# the core first; a missing one is a failure here, not a skip.
proc dcc {gds args} {
    if {![info exists ::env(PYTHON_EXE)]} {
        error "dcc: PYTHON_EXE names no Python with the klayout module"
    }
    set status 0
    if {[catch {exec $::env(PYTHON_EXE) $::checker $gds {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "dcc: the checker did not run: $output"
        }
        set status [lindex $code 2]
    }
    # exec adds its own line after a non-zero exit, so the checker's last
    # line is the last one that it wrote
    set lines [lsearch -all -inline -regexp [split $output \n] {^dcc: }]
    return [list $status [lindex $lines end]]
}

proc built {name} {
    set path [file join $::cases $name.gds]
    if {![file exists $path]} {
        error "dcc: $path is not built (make unit draws it)"
    }
    return $path
}

test dcc-core {every drain of the built pair faces the other half at 0.27 um} -body {
    set gds [file join $root build layout core.gds]
    if {![file exists $gds]} {
        error "dcc: $gds is not built (make layout)"
    }
    dcc $gds --cell core --drains 16
} -result {0 {dcc: PASS, 16 drains, each facing the other half at 0.27 um}}

test dcc-row {one facing pair of fingers passes} -body {
    dcc [built row_pass] --drains 2
} -result {0 {dcc: PASS, 2 drains, each facing the other half at 0.27 um}}

test dcc-common-centroid {a common-centroid array with the drains apart fails} -body {
    dcc [built common_centroid]
} -result {1 {dcc: FAIL, 4 of 4 drains}}

test dcc-same-half {drains of the same half facing at the minimum fail} -body {
    dcc [built same_half]
} -result {1 {dcc: FAIL, 4 of 4 drains}}

test dcc-twice-minimum {drains of the other half at twice the minimum fail} -body {
    dcc [built twice_minimum]
} -result {1 {dcc: FAIL, 2 of 2 drains}}

test dcc-flipped {one flipped finger fails both of the drains it leaves alone} -body {
    dcc [built one_flipped]
} -result {1 {dcc: FAIL, 2 of 4 drains}}

test dcc-mim {a MIM between the two halves keeps them apart} -body {
    set gds [file join [temporaryDirectory] row_mim.gds]
    exec $::env(PYTHON_EXE) [file join $here cases dcc_mim_case.py] [built row_pass] $gds
    dcc $gds --drains 2
} -cleanup {
    file delete $gds
} -result {0 {dcc: PASS, 2 drains, each facing the other half at 0.27 um}}

test dcc-missing {a missing layout fails} -body {
    dcc [file join [temporaryDirectory] no_such_layout.gds]
} -match glob -result {2 {dcc: cannot read *}}

test dcc-unreadable {a file that is not GDS fails} -body {
    dcc [makeFile "not a layout\n" garbled.gds]
} -match glob -result {2 {dcc: cannot read *}}

test dcc-no-pair {a layout without the pair's nets fails} -body {
    dcc [built row_pass] --halves fold_p,nothing
} -result {2 {dcc: no drains on both fold_p and nothing}}

cleanupTests

# =============================================================================
# views.test  Verilog stub of the macro
# =============================================================================

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root models verilog_stub.tcl]
set cases [file join $root tests cases]

# -----------------------------------------------------------------------------
# Ports
# -----------------------------------------------------------------------------
test views-ports-macro {the macro's ports in the port order of its netlist} -body {
    verilog_stub::ports [file join $root cells navarch_buffer.spice] navarch_buffer
} -result {vdd vss inp out en t5 t4 t3 t2 t1 t0}

test views-ports-continued {a continuation line and another cell before it} -body {
    verilog_stub::ports [file join $cases stub_continued.spice] navarch_buffer
} -result {vdd vss inp out en}

test views-ports-absent {a netlist without the cell fails} -body {
    verilog_stub::ports [file join $cases stub_continued.spice] absent_cell
} -returnCodes error -match glob -result {*no subcircuit absent_cell*}

test views-ports-missing {a missing netlist fails} -body {
    verilog_stub::ports [file join $cases absent.spice] navarch_buffer
} -returnCodes error -match glob -result {*no such file*}

# -----------------------------------------------------------------------------
# Module
# -----------------------------------------------------------------------------
test views-module-directions {supplies inout, out an output, the rest inputs} -body {
    set text [verilog_stub::module navarch_buffer {vss inp out} test]
    list [regexp {inout\s+wire vss,} $text] [regexp {input\s+wire inp,} $text] \
        [regexp {output wire out\n\);} $text]
} -result {1 1 1}

test views-module-unknown {a port without a direction fails} -body {
    verilog_stub::module navarch_buffer {vdd pd} test
} -returnCodes error -result {port pd has no direction}

cleanupTests

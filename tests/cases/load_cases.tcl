# =============================================================================
# load_cases.tcl  Step responses for the settling-against-load tests
# =============================================================================
# The settle bench's timing: the input steps from 50 mV to 130 mV at 0.5 us
# and back at 3.5 us, and the run stops at 6.5 us. Each node approaches its
# level at first order from the input edge, with one time constant for each
# edge. A first-order step settles to 0.1 % in 6.908 tau.

namespace eval load_cases {}

proc load_cases::approach {from to edge tau time} {
    return [expr {$to + ($from - $to) * exp(-($time - $edge) / $tau)}]
}

proc load_cases::level {time from to taus} {
    lassign $taus rise fall
    if {$time <= 0.5e-6} {
        return $from
    }
    if {$time <= 3.5e-6} {
        return [approach $from $to 0.5e-6 $rise $time]
    }
    return [approach $to $from 3.5e-6 $fall $time]
}

# Writes settle_load.txt and settle_load.params into folder. capacitance is
# the capacitor behind the meter, cload the value that the run asks for.
proc load_cases::write {folder outTaus holdTaus capacitance cload {inputStep 0.08}} {
    set step 1e-9
    set count 6500
    set times {}
    set holds {}
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend holds [level $time 0.5 1.3 $holdTaus]
    }

    # meter current, the rising phase closed at both of its edges so that a
    # window from edge to edge holds its whole charge
    lassign $holdTaus rise fall
    set currents {}
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $step}]
        if {$index < 500} {
            lappend currents 0.0
        } elseif {$index <= 3500} {
            lappend currents [expr {$capacitance * 0.8 / $rise * exp(-($time - 0.5e-6) / $rise)}]
        } else {
            lappend currents [expr {-$capacitance * 0.8 / $fall * exp(-($time - 3.5e-6) / $fall)}]
        }
    }

    set lines [list " time v(inp) v(out) v(hold) charging"]
    foreach time $times hold $holds current $currents {
        set input [expr {$time <= 0.5e-6 || $time > 3.5e-6 ? 0.05 : 0.05 + $inputStep}]
        lappend lines [format "%.9e %.9e %.12e %.12e %.12e" $time $input \
                           [level $time 0.5 1.3 $outTaus] $hold $current]
    }
    set channel [open [file join $folder settle_load.txt] w]
    puts $channel [join $lines \n]
    close $channel

    set channel [open [file join $folder settle_load.params] w]
    puts $channel "rise_at 5e-07\nfall_at 3.5e-06\nstop 6.5e-06\ncload $cload"
    close $channel
}

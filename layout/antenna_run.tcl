# =============================================================================
# antenna_run.tcl  Antenna count of built cells through Magic
# =============================================================================

namespace eval antenna {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Count from Magic's output: exactly one "antenna_feedback N" line
proc antenna::parse {output} {
    set counts [regexp -all -inline -line {^antenna_feedback (\d+)$} $output]
    if {[llength $counts] != 2} {
        error "antenna: no single count in Magic's output"
    }
    return [lindex $counts 1]
}

# Runs a Magic script in its own folder with the given environment
proc antenna::magic {script folder settings} {
    set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    file mkdir $folder
    set assignments [lmap {name value} $settings {string cat $name = $value}]
    set status [catch {
        exec env {*}$assignments sh -c {cd "$1" && magic -dnull -noconsole -rcfile "$2" "$3" 2>&1} \
            antenna $folder $rcfile $script
    } output]
    set handle [open [file join $folder magic.log] w]
    puts $handle $output
    close $handle
    if {$status} {
        error "antenna: Magic failed in $folder"
    }
    return [parse $output]
}

proc antenna::cell {cell gds folder} {
    variable root
    return [magic [file join $root layout antenna.tcl] $folder \
        [list ANTENNA_CELL $cell ANTENNA_GDS [file normalize $gds]]]
}

if {[info exists argv0] && [file tail $argv0] eq "antenna_run.tcl"} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh antenna_run.tcl FOLDER GDS..."
        exit 2
    }
    set folder [lindex $argv 0]
    set failed 0
    foreach gds [lrange $argv 1 end] {
        set cell [file rootname [file tail $gds]]
        set count [antenna::cell $cell $gds [file join $folder $cell]]
        puts [format "antenna %-16s %d" $cell $count]
        if {$count > 0} {
            set failed 1
        }
    }
    exit $failed
}

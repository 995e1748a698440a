# =============================================================================
# spectrum.tcl  Noise spectra, responses over frequency, noise sources
# =============================================================================

namespace eval spectrum {}

# -----------------------------------------------------------------------------
# Curves over frequency
# -----------------------------------------------------------------------------
proc spectrum::check {frequencies values} {
    if {[llength $frequencies] < 2 || [llength $frequencies] != [llength $values]} {
        error "spectrum: a curve needs two or more points and equal lengths"
    }
    set previous 0.0
    foreach frequency $frequencies {
        if {![string is double -strict $frequency] || $frequency <= $previous} {
            error "spectrum: frequency $frequency does not rise above $previous"
        }
        set previous $frequency
    }
    foreach value $values {
        if {![string is double -strict $value] || $value != $value} {
            error "spectrum: $value is not a number"
        }
    }
}

# Area under a power density between two samples. The density is taken as a
# power law of frequency between them, which is how ngspice integrates its
# own totals. A segment that reaches zero is taken as a straight line.
proc spectrum::segment_area {f0 f1 p0 p1} {
    if {$p0 == 0 || $p1 == 0} {
        return [expr {0.5 * ($p0 + $p1) * ($f1 - $f0)}]
    }
    set span [expr {log($f1 / $f0)}]
    set exponent [expr {log($p1 / $p0) / $span + 1.0}]
    if {abs($exponent) < 1e-9} {
        return [expr {$p0 * $f0 * $span}]
    }
    return [expr {$p0 * $f0 * (exp($exponent * $span) - 1.0) / $exponent}]
}

# Power (V^2) of a power density (V^2/Hz) over the whole sweep
proc spectrum::integral {frequencies powers} {
    check $frequencies $powers
    set area 0.0
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] \
            p0 [lrange $powers 0 end-1] p1 [lrange $powers 1 end] {
        if {$p0 < 0 || $p1 < 0} {
            error "spectrum: negative power density near $f0 Hz"
        }
        set area [expr {$area + [segment_area $f0 $f1 $p0 $p1]}]
    }
    return $area
}

proc spectrum::squares {values} {
    return [lmap value $values {expr {$value * $value}}]
}

# RMS voltage of a voltage density (V/sqrt(Hz)) over the whole sweep
proc spectrum::rms {frequencies densities} {
    return [expr {sqrt([integral $frequencies [squares $densities]])}]
}

# Segment that holds a frequency, and the share of the way through it on a
# logarithmic axis
proc spectrum::segment {frequencies frequency} {
    if {$frequency < [lindex $frequencies 0] || $frequency > [lindex $frequencies end]} {
        error "spectrum: $frequency Hz lies outside the sweep"
    }
    set count [llength $frequencies]
    for {set index 1} {$index < $count - 1} {incr index} {
        if {[lindex $frequencies $index] >= $frequency} {
            break
        }
    }
    set f0 [lindex $frequencies [expr {$index - 1}]]
    set f1 [lindex $frequencies $index]
    return [list $index [expr {log($frequency / $f0) / log($f1 / $f0)}]]
}

# Value of a curve in dB at a frequency, straight on a logarithmic axis
proc spectrum::at {frequencies values frequency} {
    check $frequencies $values
    lassign [segment $frequencies $frequency] index share
    set v0 [lindex $values [expr {$index - 1}]]
    set v1 [lindex $values $index]
    return [expr {$v0 + $share * ($v1 - $v0)}]
}

# Density at a frequency, straight between samples on log-log axes
proc spectrum::density_at {frequencies densities frequency} {
    check $frequencies $densities
    lassign [segment $frequencies $frequency] index share
    set d0 [lindex $densities [expr {$index - 1}]]
    set d1 [lindex $densities $index]
    if {$d0 <= 0 || $d1 <= 0} {
        error "spectrum: density is not positive near $frequency Hz"
    }
    return [expr {$d0 * pow($d1 / $d0, $share)}]
}

# Highest value of a curve and its frequency, the first of equal values
proc spectrum::worst {frequencies values} {
    check $frequencies $values
    set result [list [lindex $values 0] [lindex $frequencies 0]]
    foreach frequency $frequencies value $values {
        if {$value > [lindex $result 0]} {
            set result [list $value $frequency]
        }
    }
    return $result
}

# Points of a gain curve up to its -3 dB frequency, counted from the first
# point, which stands for the gain at low frequency
proc spectrum::band {frequencies gains} {
    check $frequencies $gains
    set floor [expr {[lindex $gains 0] / sqrt(2.0)}]
    if {!($floor > 0)} {
        error "spectrum: a gain of [lindex $gains 0] has no bandwidth"
    }
    set count 0
    foreach gain $gains {
        if {$gain < $floor} {
            break
        }
        incr count
    }
    if {$count < 2} {
        error "spectrum: the gain falls 3 dB before the second point"
    }
    return $count
}

# -----------------------------------------------------------------------------
# Tables written by wrdata
# -----------------------------------------------------------------------------
proc spectrum::load {path args} {
    set wave [waveform::read $path]
    set frequencies [waveform::scale $wave]
    check $frequencies $frequencies
    foreach name $args {
        waveform::column $wave $name
    }
    return $wave
}

# Magnitude of output over input at each frequency, from two complex columns
proc spectrum::transfer {wave output input} {
    set result {}
    foreach top [waveform::complex $wave $output] bottom [waveform::complex $wave $input] {
        set size [expr {hypot([lindex $bottom 0], [lindex $bottom 1])}]
        if {$size == 0} {
            error "spectrum: $input is zero in [dict get $wave path]"
        }
        lappend result [expr {hypot([lindex $top 0], [lindex $top 1]) / $size}]
    }
    return $result
}

proc spectrum::db {gains} {
    set result {}
    foreach gain $gains {
        if {![string is double -strict $gain] || !($gain > 0)} {
            error "spectrum: a gain of $gain has no level in dB"
        }
        lappend result [expr {20.0 * log10($gain)}]
    }
    return $result
}

# Gain from the supply over the closed-loop gain from the input, in dB
proc spectrum::referred_db {supply gain} {
    if {[llength $supply] == 0 || [llength $supply] != [llength $gain]} {
        error "spectrum: supply and input gains need equal lengths"
    }
    set ratios {}
    foreach fromSupply $supply fromInput $gain {
        if {!($fromInput > 0)} {
            error "spectrum: the gain from the input is $fromInput"
        }
        lappend ratios [expr {$fromSupply / $fromInput}]
    }
    return [db $ratios]
}

# -----------------------------------------------------------------------------
# Devices of a netlist
# -----------------------------------------------------------------------------
# Instances (X lines) of one subcircuit, as a dict of lower-case instance
# name to its nodes and model. Extraction renumbers the devices but keeps the
# labelled nets, so the nets tell the devices apart.
proc spectrum::devices {path subckt} {
    if {![file readable $path]} {
        error "spectrum: no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # continuations joined, comments dropped
    set lines {}
    foreach line [split $text \n] {
        set line [regsub {\$.*} $line {}]
        if {[regexp {^\s*\*} $line] || [string trim $line] eq ""} {
            continue
        }
        if {[regexp {^\s*\+(.*)} $line -> rest] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] $rest"
        } else {
            lappend lines $line
        }
    }

    set inside 0
    set found 0
    set result [dict create]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        set keyword [lindex $fields 0]
        if {$keyword eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq [string tolower $subckt]}]
            incr found $inside
            continue
        }
        if {$keyword eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match x* $keyword]} {
            continue
        }
        set words [lmap field [lrange $fields 1 end] {
            if {[string first = $field] >= 0} continue
            set field
        }]
        if {[llength $words] < 2} {
            error "spectrum: $path has an instance without nodes and model: $line"
        }
        dict set result $keyword [dict create nodes [lrange $words 0 end-1] model [lindex $words end]]
    }
    if {$found != 1} {
        error "spectrum: $path holds $found subcircuits named $subckt, not one"
    }
    if {[dict size $result] == 0} {
        error "spectrum: subcircuit $subckt in $path holds no instances"
    }
    return $result
}

# Poly resistors whose two ends are on different nets, which must make noise
proc spectrum::resistors {devices} {
    set result {}
    dict for {instance device} $devices {
        set nodes [dict get $device nodes]
        if {[string match *res_*_po* [dict get $device model]] && [llength $nodes] >= 2
                && [lindex $nodes 0] ne [lindex $nodes 1]} {
            lappend result $instance
        }
    }
    return $result
}

# -----------------------------------------------------------------------------
# Parts of the amplifier
# -----------------------------------------------------------------------------
proc spectrum::touches {nodes nets} {
    foreach node $nodes {
        if {$node in $nets} {
            return 1
        }
    }
    return 0
}

# Part of the core from the nets on a device's terminals (drain, gate,
# source, bulk). Extraction may swap drain and source.
proc spectrum::core_part {device} {
    set nodes [dict get $device nodes]
    if {[llength $nodes] != 4 || ![string match *fet* [dict get $device model]]} {
        return core_bias
    }
    lassign $nodes drain gate source
    set channel [list $drain $source]
    if {$gate in {inp inm}} {
        return pair
    }
    if {$gate eq "sink_gate" && [touches $channel {fold_p fold_m}]} {
        return sinks
    }
    if {$gate eq "mir" && [touches $channel {pmir1 pmir2}]} {
        return mirror
    }
    if {($gate eq "ncas_gate" && [touches $channel {fold_p fold_m}])
            || ($gate eq "pcas_gate" && [touches $channel {pmir1 pmir2}])} {
        return cascodes
    }
    return core_bias
}

# Part of the output stage. The divider's upper leg runs from out through
# tap1 to tap8 to fb, its lower leg from fb through mid_a and mid_b to vss.
proc spectrum::outstage_part {device} {
    set nodes [dict get $device nodes]
    if {[string match *res* [dict get $device model]] && [llength $nodes] >= 2} {
        set ends [lrange $nodes 0 1]
        if {[lindex $ends 0] ne [lindex $ends 1]} {
            if {[lsearch -not -regexp $ends {^(out|fb|tap[0-9]+)$}] < 0} {
                return divider_top
            }
            if {[lsearch -not -regexp $ends {^(fb|vss|mid_[a-z]+)$}] < 0} {
                return divider_bottom
            }
        }
    }
    return output_stage
}

# Number of devices in each part of a block
proc spectrum::census {devices classify} {
    set result [dict create]
    dict for {instance device} $devices {
        dict incr result [$classify $device]
    }
    return $result
}

# -----------------------------------------------------------------------------
# Noise sources
# -----------------------------------------------------------------------------
# Output noise vectors of one device each. With pts_per_summary, noise1
# holds each device's total and its generators (.id, .1overf, _thermal and
# so on), whose names extend the total's by a dot or an underscore.
proc spectrum::device_vectors {names} {
    set known [dict create]
    foreach name $names {
        dict set known $name 1
    }
    set result {}
    foreach name $names {
        if {![string match onoise* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set generator 0
        foreach position [regexp -all -indices -inline {[._]} $name] {
            if {[dict exists $known [string range $name 0 [expr {[lindex $position 0] - 1}]]]} {
                set generator 1
                break
            }
        }
        if {!$generator} {
            lappend result $name
        }
    }
    return $result
}

# Block instance (xref, xcore, xout, xdac) and device instance that an
# output noise vector of the amplifier belongs to, or nothing
proc spectrum::owner {vector} {
    if {[regexp {(?:^|\.)xdut\.xamp\.(x[a-z]+)\.([^.]+)\.} $vector -> block instance]} {
        return [list $block $instance]
    }
    return {}
}

# Part of the bench that an output noise vector belongs to. blocks maps
# xref, xcore, xout and xdac to the devices of those blocks.
proc spectrum::part_of {vector blocks} {
    set owner [owner $vector]
    if {[llength $owner] == 2} {
        lassign $owner block instance
        if {![dict exists $blocks $block]} {
            error "spectrum: $vector lies in block $block, which the bench does not know"
        }
        if {![dict exists $blocks $block $instance]} {
            error "spectrum: $vector names $instance, which the netlist of $block lacks"
        }
        set device [dict get $blocks $block $instance]
        switch -- $block {
            xref  { return reference }
            xdac  { return dac }
            xcore { return [core_part $device] }
            xout  { return [outstage_part $device] }
        }
    }
    if {[regexp {(?:^|\.)xsample\.} $vector]} {
        return gate
    }
    if {$vector eq "onoise_rsource"} {
        return source
    }
    error "spectrum: no part of the bench for noise vector $vector"
}

# Output noise of a bench from the noise1 table. The result holds under
# power each part's output noise power (V^2) from the sum of its devices'
# spectra, under total that of onoise_spectrum, and under resistors the
# output noise power of every poly resistor of blocks that has two nets.
proc spectrum::breakdown {wave blocks} {
    set frequencies [waveform::scale $wave]
    set zero [lmap frequency $frequencies {expr {0.0}}]
    set sums [dict create]
    set resistors [dict create]
    dict for {block devices} $blocks {
        foreach instance [resistors $devices] {
            dict set resistors $block.$instance 0.0
        }
    }

    foreach vector [device_vectors [dict get $wave names]] {
        set part [part_of $vector $blocks]
        if {![dict exists $sums $part]} {
            dict set sums $part $zero
        }
        set powers [squares [waveform::column $wave $vector]]
        dict set sums $part [lmap sum [dict get $sums $part] power $powers {expr {$sum + $power}}]

        set key [join [owner $vector] .]
        if {[dict exists $resistors $key]} {
            dict set resistors $key [expr {[dict get $resistors $key] + [integral $frequencies $powers]}]
        }
    }

    set result [dict create power {} resistors $resistors]
    dict for {part powers} $sums {
        dict set result power $part [integral $frequencies $powers]
    }
    dict set result total [integral $frequencies [squares [waveform::column $wave onoise_spectrum]]]
    return $result
}

# Poly resistors of a breakdown that make no output noise. A bench without
# any fails, since the kit's poly resistors can lose their noise in ngspice.
proc spectrum::quiet_resistors {result} {
    set resistors [dict get $result resistors]
    if {[dict size $resistors] == 0} {
        error "spectrum: the bench holds no poly resistor between two nets"
    }
    return [dict keys [dict filter $resistors script {name power} {expr {$power <= 0}}]]
}

# Power of each of parts from a breakdown. Every device must fall in one of
# them, every part must hold a device, and the parts must add up to the
# total, which shows that no device was missed or counted twice.
proc spectrum::parts {result parts} {
    set power [dict get $result power]
    foreach part $parts {
        if {![dict exists $power $part]} {
            error "spectrum: no device of the bench falls in part $part"
        }
    }
    dict for {part value} $power {
        if {$part ni $parts} {
            error "spectrum: part $part is not among the parts asked for"
        }
    }

    set sum 0.0
    foreach part $parts {
        set sum [expr {$sum + [dict get $power $part]}]
    }
    set total [dict get $result total]
    if {$total <= 0 || abs(sqrt($sum / $total) - 1.0) > 0.02} {
        error "spectrum: the parts add up to [expr {sqrt($sum)}] V rms against [expr {sqrt($total)}] V rms"
    }
    return $power
}

# Synthetic bench records

namespace eval synthetic {
    variable period 100e-9
    variable fall_offset 50e-9
    variable high_time 12.5e-9
    variable edge 100e-12
    variable high 1.8
    variable rail 1.2
    variable reference 0.6
}

# Write a record in the layout of ngspice wrdata
proc synthetic::write {path names rows} {
    set channel [open $path w]
    set header ""
    foreach name $names {
        append header [format " %-16s" $name]
    }
    puts $channel $header
    foreach row $rows {
        set line ""
        foreach value $row {
            append line [format " %.9e" $value]
        }
        puts $channel $line
    }
    close $channel
    return $path
}

# Phase level at a time
proc synthetic::phase_at {t} {
    variable period
    variable fall_offset
    variable high_time
    variable edge
    variable high
    set local [expr {fmod($t, $period)}]
    set rise_start [expr {$fall_offset - $high_time}]
    if {$local < $rise_start || $local >= $fall_offset + $edge} {
        return 0.0
    }
    if {$local < $rise_start + $edge} {
        return [expr {$high * ($local - $rise_start) / $edge}]
    }
    if {$local < $fall_offset} {
        return $high
    }
    return [expr {$high * (1.0 - ($local - $fall_offset) / $edge)}]
}

# Falling crossing of period k at half the high level
proc synthetic::fall_time {k} {
    variable period
    variable fall_offset
    variable edge
    return [expr {$k * $period + $fall_offset + $edge / 2.0}]
}

# Step level at a time
proc synthetic::step_at {t start} {
    variable edge
    variable high
    if {$t <= $start - $edge / 2.0} {
        return 0.0
    }
    if {$t >= $start + $edge / 2.0} {
        return $high
    }
    return [expr {$high * ($t - $start + $edge / 2.0) / $edge}]
}

# Build a record with one input and output level a period
# Currents change in the first nanosecond of each period, far from the
# sampling instants, so linear interpolation between rows is exact.
proc synthetic::record {path inputs outputs {en_time {}} {ready_time {}}} {
    variable rail
    variable reference
    variable period
    variable fall_offset
    variable high_time
    variable edge
    set count [llength $inputs]
    set times {}
    for {set k 0} {$k < $count} {incr k} {
        set base [expr {$k * $period}]
        foreach offset [list 0.0 1e-9 [expr {$fall_offset - $high_time}] \
                [expr {$fall_offset - $high_time + $edge}] $fall_offset \
                [expr {$fall_offset + $edge}]] {
            lappend times [expr {$base + $offset}]
        }
    }
    lappend times [expr {$count * $period}]
    foreach extra [list $en_time $ready_time] {
        if {$extra ne "" && $extra < $count * $period} {
            lappend times [expr {$extra - $edge / 2.0}] [expr {$extra + $edge / 2.0}]
        }
    }
    set times [lsort -real -unique $times]

    set names {time v(p1b) i(viinp) i(viinn) i(vioutp) i(vioutn) v(vddc) v(vq)}
    if {$en_time ne ""} {
        lappend names v(en) v(ready)
    }
    set rows {}
    foreach t $times {
        set k [expr {min(int($t / $period), $count - 1)}]
        set previous [expr {max($k - 1, 0)}]
        set fraction [expr {min(($t - $k * $period) / 1e-9, 1.0)}]
        set x [expr {[lindex $inputs $previous] + $fraction * ([lindex $inputs $k] - [lindex $inputs $previous])}]
        set y [expr {[lindex $outputs $previous] + $fraction * ([lindex $outputs $k] - [lindex $outputs $previous])}]
        set row [list $t [phase_at $t] [expr {15e-6 + $x}] [expr {15e-6 - $x}] [expr {15e-6 + $y}] [expr {15e-6 - $y}] $rail $reference]
        if {$en_time ne ""} {
            lappend row [step_at $t $en_time] [step_at $t $ready_time]
        }
        lappend rows $row
    }
    return [write $path $names $rows]
}

# Build a record whose input moves by a drift while the phase is high
# Period k holds inputs(k) from 1 ns and moves linearly to inputs(k) +
# drifts(k) between 4 ns and 0.2 ns before the phase's falling crossing.
# The output stays at zero.
proc synthetic::drift_record {path inputs drifts} {
    variable rail
    variable reference
    variable period
    variable fall_offset
    variable high_time
    variable edge
    set points {}
    set previous [lindex $inputs 0]
    for {set k 0} {$k < [llength $inputs]} {incr k} {
        set base [expr {$k * $period}]
        set level [lindex $inputs $k]
        set moved [expr {$level + [lindex $drifts $k]}]
        set fall [fall_time $k]
        lappend points [list $base $previous] [list [expr {$base + 1e-9}] $level] \
            [list [expr {$base + $fall_offset - $high_time}] $level] \
            [list [expr {$base + $fall_offset - $high_time + $edge}] $level] \
            [list [expr {$fall - 4e-9}] $level] [list [expr {$fall - 0.2e-9}] $moved] \
            [list [expr {$base + $fall_offset}] $moved] [list [expr {$base + $fall_offset + $edge}] $moved]
        set previous $moved
    }
    lappend points [list [expr {[llength $inputs] * $period}] $previous]

    set names {time v(p1b) i(viinp) i(viinn) i(vioutp) i(vioutn) v(vddc) v(vq)}
    set rows {}
    foreach point $points {
        lassign $point t x
        lappend rows [list $t [phase_at $t] [expr {15e-6 + $x}] [expr {15e-6 - $x}] 15e-6 15e-6 $rail $reference]
    }
    return [write $path $names $rows]
}

# Run the measurement command and collect its figures
proc synthetic::measure {args} {
    set output [exec [info nameofexecutable] $::synthetic::measure_script {*}$args]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

set synthetic::measure_script [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

# Model parameter fits

namespace eval fit {}

proc fit::number {name value} {
    if {![string is double -strict $value]} {
        error "fit: $name is not a number: '$value'"
    }
    return [expr {double($value)}]
}

# Solve a small linear system by Gaussian elimination with pivoting
proc fit::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "fit: the points do not determine $size coefficients"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set result {}
    for {set row 0} {$row < $size} {incr row} {
        lappend result [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $result
}

# Least-squares polynomial, coefficients from the constant term up
# The abscissa is scaled to its largest magnitude first, to keep the normal
# equations well conditioned for currents in amperes.
proc fit::polynomial {xs ys order} {
    if {[llength $xs] != [llength $ys]} {
        error "fit: [llength $xs] abscissae against [llength $ys] values"
    }
    set scale 0.0
    foreach x $xs {
        set scale [expr {max($scale, abs([number abscissa $x]))}]
    }
    if {[llength [lsort -real -unique $xs]] <= $order} {
        error "fit: [llength [lsort -real -unique $xs]] distinct points cannot fit order $order"
    }
    set size [expr {$order + 1}]
    set matrix [lrepeat $size [lrepeat $size 0.0]]
    set vector [lrepeat $size 0.0]
    foreach x $xs y $ys {
        set u [expr {$x / $scale}]
        set y [number value $y]
        for {set i 0} {$i < $size} {incr i} {
            lset vector $i [expr {[lindex $vector $i] + $y * $u ** $i}]
            for {set j 0} {$j < $size} {incr j} {
                lset matrix $i $j [expr {[lindex $matrix $i $j] + $u ** ($i + $j)}]
            }
        }
    }
    set result {}
    set k 0
    foreach coefficient [solve $matrix $vector] {
        lappend result [expr {$coefficient / $scale ** $k}]
        incr k
    }
    return $result
}

# Transconductor from a DC sweep, over the points within the output limit
proc fit::transconductor {voltages currents limit {minimum_points 8}} {
    set xs {}
    set ys {}
    foreach v $voltages i $currents {
        if {abs([number current $i]) <= $limit} {
            lappend xs [number voltage $v]
            lappend ys $i
        }
    }
    if {[llength $xs] < $minimum_points} {
        error [format "fit: %d sweep points within %g A, %d needed" [llength $xs] $limit $minimum_points]
    }
    lassign [polynomial $xs $ys 3] c0 c1 c2 c3
    if {$c1 <= 0} {
        error [format "fit: the transconductance is %.4g A/V, not positive" $c1]
    }
    return [dict create gm_s $c1 gm_offset_a $c0 \
        gm_a2_per_a [expr {$c2 / $c1 ** 2}] gm_a3_per_a2 [expr {$c3 / $c1 ** 3}]]
}

# Whole delay cell from staircase samples, each output taken one period after its input
proc fit::cell {inputs outputs} {
    if {[llength $inputs] < 5} {
        error "fit: a staircase of [llength $inputs] levels, 5 or more needed"
    }
    lassign [polynomial $inputs $outputs 3] c0 c1 c2 c3
    if {$c1 <= 0.5 || $c1 >= 1.5} {
        error [format "fit: cell gain %.4g is far from 1, the staircase did not pass the cell" $c1]
    }
    return [dict create cell_gain_error [expr {$c1 - 1.0}] cell_offset_a $c0 \
        cell_a2_per_a $c2 cell_a3_per_a2 $c3]
}

# One memory step from the whole cell
# Two equal steps f(x) = o + (1 + e) x + b x^2 + c x^3 in cascade give a gain
# (1 + e)^2, an offset about o (2 + e), a second-order term b (1 + e)(2 + e) and
# a third-order term c (1 + e)(1 + (1 + e)^2) + 2 b^2 (1 + e). Products of the
# offset with b and c are under a part in 10^6 and are left out.
proc fit::per_memory {cell} {
    set gain [expr {1.0 + [dict get $cell cell_gain_error]}]
    if {$gain <= 0} {
        error "fit: the cell gain $gain is not positive"
    }
    set step [expr {sqrt($gain)}]
    set b [expr {[dict get $cell cell_a2_per_a] / ($step * (1.0 + $step))}]
    set c [expr {([dict get $cell cell_a3_per_a2] - 2.0 * $b * $b * $step) / ($step * (1.0 + $step * $step))}]
    return [dict create memory_gain_error [expr {$step - 1.0}] \
        memory_offset_a [expr {[dict get $cell cell_offset_a] / (1.0 + $step)}] \
        memory_a2_per_a $b memory_a3_per_a2 $c]
}

# Apply one memory step, as the model does
proc fit::memory_step {memory x} {
    dict with memory {
        return [expr {(1.0 + $memory_gain_error) * $x + $memory_offset_a
            + $memory_a2_per_a * $x * $x + $memory_a3_per_a2 * $x * $x * $x}]
    }
}

# Settling time constant after en
# A signal that last leaves a band of a share of its step around the final
# value (the mean of the last 5 % of the record) at a time t after en is
# given the exponential that leaves that band at t, tau = t / ln(1 / share).
proc fit::settling_tau {times values en_time {share 0.01}} {
    if {[llength $times] != [llength $values] || [llength $times] < 20} {
        error "fit: a settling record needs 20 or more points of equal length"
    }
    if {$share <= 0 || $share >= 1} {
        error "fit: the band share must lie between 0 and 1, not $share"
    }
    set count [llength $values]
    set first [expr {int($count * 0.95)}]
    set sum 0.0
    foreach value [lrange $values $first end] {
        set sum [expr {$sum + [number value $value]}]
    }
    set final [expr {$sum / ($count - $first)}]
    set start {}
    foreach t $times value $values {
        if {$t >= $en_time} {
            set start [number value $value]
            break
        }
    }
    if {$start eq ""} {
        error "fit: en at $en_time s is after the record"
    }
    set step [expr {abs($final - $start)}]
    if {$step <= 1e-6 * max(abs($final), 1e-12)} {
        error "fit: the signal does not move after en, from $start to $final"
    }
    set band [expr {$step * $share}]
    set last $en_time
    foreach t $times value $values {
        if {$t >= $en_time && abs($value - $final) > $band} {
            set last $t
        }
    }
    set drift [expr {abs([lindex $values end] - [lindex $values $first])}]
    if {$last >= [lindex $times $first] || $drift > $band} {
        error "fit: the signal is still settling in the last 5 % of the record"
    }
    if {$last <= $en_time} {
        error "fit: the signal is settled at en, so it has no time constant"
    }
    return [expr {($last - $en_time) / log(1.0 / $share)}]
}

# Slowest of several time constants
proc fit::worst {values} {
    if {[llength $values] == 0} {
        error "fit: no values to take the worst of"
    }
    set worst {}
    foreach value $values {
        set value [number "time constant" $value]
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    return $worst
}

# Sampled noise current from the integrated node voltage noise
proc fit::sampled_noise {voltage_rms impedance_ohm} {
    set voltage_rms [number "noise voltage" $voltage_rms]
    set impedance_ohm [number impedance $impedance_ohm]
    if {$voltage_rms <= 0} {
        error "fit: integrated noise $voltage_rms V is not positive"
    }
    if {$impedance_ohm <= 0} {
        error "fit: node impedance $impedance_ohm Ohm is not positive"
    }
    return [expr {$voltage_rms / $impedance_ohm}]
}

# Transmission error from samples one period apart
# As the transmission bench does: the last +J input before the sign change,
# and the last -J input that has an output after it.
proc fit::transmission {inputs outputs} {
    set last [expr {[llength $inputs] - 2}]
    if {[llength $inputs] != [llength $outputs]} {
        error "fit: [llength $inputs] input samples against [llength $outputs] outputs"
    }
    if {$last < 1} {
        error "fit: transmission needs three or more samples, found [llength $inputs]"
    }
    set plus {}
    for {set k 0} {$k < $last} {incr k} {
        if {[lindex $inputs $k] > 0 && [lindex $inputs [expr {$k + 1}]] < 0} {
            set plus $k
            break
        }
    }
    if {$plus eq ""} {
        error "fit: the input never changes from positive to negative"
    }
    set input_plus [lindex $inputs $plus]
    set input_minus [lindex $inputs $last]
    if {$input_minus >= 0} {
        error "fit: input sample $last ($input_minus) is not negative"
    }
    set gain [expr {([lindex $outputs [expr {$plus + 1}]] - [lindex $outputs [expr {$last + 1}]])
        / ($input_plus - $input_minus)}]
    return [expr {100.0 * ($gain - 1.0)}]
}

# Agreement of model and transistors, in percentage points
proc fit::agreement {model_pct macro_pct} {
    return [expr {abs([number "model error" $model_pct] - [number "macro error" $macro_pct])}]
}

# SNDR of a coherent sine record
# A sine at the known bin and a constant are fitted by least squares, and
# everything left is noise and distortion.
proc fit::sndr_db {samples bin} {
    set count [llength $samples]
    if {$count < 16} {
        error "fit: a record of $count samples is too short"
    }
    if {$bin < 1 || 2 * $bin >= $count} {
        error "fit: bin $bin must lie between 1 and [expr {($count - 1) / 2}] for $count samples"
    }
    set pi [expr {acos(-1.0)}]
    set mean 0.0
    set real 0.0
    set imaginary 0.0
    set n 0
    foreach x $samples {
        set x [number sample $x]
        set angle [expr {2.0 * $pi * $bin * $n / $count}]
        set mean [expr {$mean + $x}]
        set real [expr {$real + $x * cos($angle)}]
        set imaginary [expr {$imaginary + $x * sin($angle)}]
        incr n
    }
    set mean [expr {$mean / $count}]
    set a [expr {2.0 * $real / $count}]
    set b [expr {2.0 * $imaginary / $count}]
    set residual 0.0
    set n 0
    foreach x $samples {
        set angle [expr {2.0 * $pi * $bin * $n / $count}]
        set error [expr {$x - $mean - $a * cos($angle) - $b * sin($angle)}]
        set residual [expr {$residual + $error * $error}]
        incr n
    }
    set signal [expr {($a * $a + $b * $b) / 2.0}]
    if {$signal <= 0} {
        error "fit: no signal in bin $bin"
    }
    set residual [expr {$residual / $count}]
    if {$residual <= 0} {
        error "fit: no noise or distortion, SNDR is infinite"
    }
    return [expr {10.0 * log10($signal / $residual)}]
}

# Read the model testbench's samples after a warm-up time
proc fit::read_samples {path {after_ns 0}} {
    if {![file exists $path]} {
        error "fit: no sample file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set times {}
    set inputs {}
    set outputs {}
    set ended 0
    set ready {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            "" - parameters {}
            sample {
                if {[llength $fields] != 4} {
                    error "fit: $path line $number has [llength $fields] fields, not 4"
                }
                lassign $fields -> t input output
                foreach name {t input output} {
                    number "$path line $number" [set $name]
                }
                if {$t > $after_ns} {
                    lappend times $t
                    lappend inputs $input
                    lappend outputs $output
                }
            }
            ready {
                set ready [number "$path line $number" [lindex $fields 1]]
            }
            end {
                set ended 1
            }
            default {
                error "fit: $path line $number is not a sample: '$line'"
            }
        }
    }
    if {!$ended} {
        error "fit: $path has no end line, so the run stopped early"
    }
    if {[llength $times] < 3} {
        error "fit: $path has [llength $times] samples after $after_ns ns"
    }
    return [dict create times $times inputs $inputs outputs $outputs ready $ready]
}

# Take one figure from a script's output
proc fit::figure {text name} {
    set found [regexp -all -inline -line "^$name = (\\S+)\$" $text]
    if {[llength $found] != 2} {
        error "fit: [expr {[llength $found] / 2}] lines of $name in the output, one needed"
    }
    return [number $name [lindex $found 1]]
}

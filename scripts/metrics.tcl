# Delay-cell figures of merit

namespace eval metrics {}

# Worst error of a pattern delayed by one sample
proc metrics::pattern_error {inputs outputs full_scale} {
    if {$full_scale <= 0} {
        error "metrics: full scale must be positive, not $full_scale"
    }
    set count [expr {min([llength $inputs], [llength $outputs] - 1)}]
    if {$count < 1} {
        error "metrics: a delayed pattern needs two or more output samples"
    }
    set worst 0.0
    for {set k 0} {$k < $count} {incr k} {
        set error [expr {abs([lindex $outputs [expr {$k + 1}]] - [lindex $inputs $k])}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return [expr {100.0 * $worst / $full_scale}]
}

# Largest magnitude of a list of samples
proc metrics::peak {values} {
    if {[llength $values] == 0} {
        error "metrics: no samples to take a peak from"
    }
    set peak 0.0
    foreach value $values {
        if {abs($value) > $peak} {
            set peak [expr {abs($value)}]
        }
    }
    return $peak
}

# Worst change from early to late samples in percent of full scale
proc metrics::drift_pct {early late full_scale} {
    if {$full_scale <= 0} {
        error "metrics: full scale must be positive, not $full_scale"
    }
    if {[llength $early] == 0 || [llength $early] != [llength $late]} {
        error "metrics: [llength $early] early against [llength $late] late samples"
    }
    set worst 0.0
    foreach first $early last $late {
        set change [expr {abs($last - $first)}]
        if {$change > $worst} {
            set worst $change
        }
    }
    return [expr {100.0 * $worst / $full_scale}]
}

# Gain from a +J and a -J pair
proc metrics::gain {input_plus input_minus output_plus output_minus} {
    set step [expr {double($input_plus) - $input_minus}]
    if {$step == 0.0} {
        error "metrics: the +J and -J inputs are equal"
    }
    return [expr {($output_plus - $output_minus) / $step}]
}

proc metrics::transmission_error {input_plus input_minus output_plus output_minus} {
    set gain [gain $input_plus $input_minus $output_plus $output_minus]
    return [expr {100.0 * ($gain - 1.0)}]
}

# Offset in percent of J
proc metrics::offset_pct {value j} {
    if {$j <= 0} {
        error "metrics: J must be positive, not $j"
    }
    return [expr {100.0 * $value / $j}]
}

# Error against a final value in percent
proc metrics::final_error {value final} {
    if {$final == 0} {
        error "metrics: final value is zero"
    }
    return [expr {100.0 * ($value - $final) / $final}]
}

# Figure-of-merit tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root scripts metrics.tcl]

proc rounded {value} {
    format %.4f $value
}

set inputs {-30e-6 -15e-6 0 15e-6 30e-6}

test metrics-1.1 {a pattern delayed by one sample has no error} -body {
    rounded [metrics::pattern_error $inputs [linsert $inputs 0 0] 30e-6]
} -result 0.0000

test metrics-1.2 {an undelayed copy is an error} -body {
    rounded [metrics::pattern_error $inputs $inputs 30e-6]
} -result 50.0000

test metrics-1.3 {the worst error is taken early or late} -body {
    set early {0 -30.3e-6 -15.15e-6 0 15e-6 30e-6}
    set late  {0 -30e-6 -15.15e-6 0 15e-6 30.3e-6}
    list [rounded [metrics::pattern_error $inputs $early 30e-6]] \
         [rounded [metrics::pattern_error $inputs $late 30e-6]]
} -result {1.0000 1.0000}

test metrics-1.4 {a low output counts by its size} -body {
    rounded [metrics::pattern_error $inputs {0 -30e-6 -15e-6 -0.45e-6 15e-6 30e-6} 30e-6]
} -result 1.5000

test metrics-1.5 {a bad full scale fails} -body {
    metrics::pattern_error $inputs $inputs 0
} -returnCodes error -result {metrics: full scale must be positive, not 0}

test metrics-2.1 {gain and error from a +J and -J pair} -body {
    list [rounded [metrics::gain 15e-6 -15e-6 14.97e-6 -14.97e-6]] \
         [rounded [metrics::transmission_error 15e-6 -15e-6 14.97e-6 -14.97e-6]]
} -result {0.9980 -0.2000}

test metrics-2.2 {an output offset cancels} -body {
    rounded [metrics::transmission_error 15e-6 -15e-6 15.27e-6 -14.67e-6]
} -result -0.2000

test metrics-2.3 {a swapped output reads a negative gain} -body {
    rounded [metrics::gain 15e-6 -15e-6 -14.97e-6 14.97e-6]
} -result -0.9980

test metrics-2.4 {equal inputs fail} -body {
    metrics::gain 15e-6 15e-6 1 0
} -returnCodes error -result {metrics: the +J and -J inputs are equal}

test metrics-3.1 {offset in percent of J keeps its sign} -body {
    list [rounded [metrics::offset_pct 0.15e-6 15e-6]] [rounded [metrics::offset_pct -0.3e-6 15e-6]]
} -result {1.0000 -2.0000}

test metrics-3.2 {error against the final value} -body {
    list [rounded [metrics::final_error 14.85e-6 15e-6]] [rounded [metrics::final_error -15.03e-6 -15e-6]]
} -result {-1.0000 0.2000}

test metrics-3.3 {a zero final value fails} -body {
    metrics::final_error 1e-6 0
} -returnCodes error -result {metrics: final value is zero}

test metrics-5.1 {the peak is the largest magnitude, first or last, either sign} -body {
    list [rounded [expr {1e6 * [metrics::peak {-30.6e-6 10e-6 29.4e-6}]}]] \
         [rounded [expr {1e6 * [metrics::peak {-29.4e-6 10e-6 30.6e-6}]}]]
} -result {30.6000 30.6000}

test metrics-5.2 {no samples give no peak} -body {
    metrics::peak {}
} -returnCodes error -result {metrics: no samples to take a peak from}

test metrics-6.1 {drift is the worst change from early to late, either sign} -body {
    set early {1e-6 2e-6 3e-6}
    list [rounded [metrics::drift_pct $early {1.3e-6 1.4e-6 3e-6} 30e-6]] \
         [rounded [metrics::drift_pct $early {1.6e-6 2.3e-6 3e-6} 30e-6]]
} -result {2.0000 2.0000}

test metrics-6.2 {drift needs one late sample for each early one} -body {
    metrics::drift_pct {1e-6 2e-6} {1e-6} 30e-6
} -returnCodes error -result {metrics: 2 early against 1 late samples}

test metrics-6.3 {drift needs a positive full scale} -body {
    metrics::drift_pct {1e-6} {1e-6} 0
} -returnCodes error -result {metrics: full scale must be positive, not 0}

cleanupTests

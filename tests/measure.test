# Bench post-processing tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root tests synthetic.tcl]

proc record_path {name} {
    file join [temporaryDirectory] $name
}

proc figure_of {figures name {digits 4}} {
    format %.${digits}f [dict get $figures $name]
}

# Run a failing measurement and keep its last line
proc run_failing {args} {
    set code [catch {exec [info nameofexecutable] $::synthetic::measure_script {*}$args} message]
    list $code [lindex [split $message \n] end]
}

# Pattern of ten levels from -2J to +2J, delayed by one period
set levels {}
for {set k 0} {$k < 10} {incr k} {
    lappend levels [expr {-30e-6 + $k * 60e-6 / 9}]
}
set delayed [linsert [lrange $levels 0 end-1] 0 0.0]

test measure-1.1 {pattern error of an exact delay is zero} -body {
    set path [synthetic::record [record_path pattern_exact.txt] $levels $delayed]
    figure_of [synthetic::measure pattern $path] error_pct
} -result 0.0000

test measure-1.2 {pattern error is the worst sample, early or late} -body {
    set early [lreplace $delayed 2 2 [expr {[lindex $delayed 2] + 0.45e-6}]]
    set early [lreplace $early 7 7 [expr {[lindex $early 7] - 0.15e-6}]]
    set late [lreplace $delayed 2 2 [expr {[lindex $delayed 2] + 0.15e-6}]]
    set late [lreplace $late 7 7 [expr {[lindex $late 7] - 0.45e-6}]]
    list [figure_of [synthetic::measure pattern [synthetic::record [record_path pattern_early.txt] $levels $early]] error_pct] \
         [figure_of [synthetic::measure pattern [synthetic::record [record_path pattern_late.txt] $levels $late]] error_pct]
} -result {1.5000 1.5000}

test measure-1.3 {full scale scales the pattern error} -body {
    set early [lreplace $delayed 2 2 [expr {[lindex $delayed 2] + 0.45e-6}]]
    set path [synthetic::record [record_path pattern_scale.txt] $levels $early]
    figure_of [synthetic::measure pattern $path -fullscale 15e-6] error_pct
} -result 3.0000

test measure-1.4 {warm-up periods are skipped} -body {
    set early [lreplace $delayed 1 1 [expr {[lindex $delayed 1] + 3e-6}]]
    set path [synthetic::record [record_path pattern_warmup.txt] $levels $early]
    list [figure_of [synthetic::measure pattern $path] error_pct] \
         [figure_of [synthetic::measure pattern $path -warmup 1] error_pct]
} -result {10.0000 0.0000}

# Transmission from +J then -J with gain 0.998 and an output offset
set inputs [concat [lrepeat 5 15e-6] [lrepeat 5 -15e-6]]
set outputs {0.0}
foreach x [lrange $inputs 0 end-1] {
    lappend outputs [expr {0.998 * $x + 0.3e-6}]
}

test measure-2.1 {transmission gain and error} -body {
    set figures [synthetic::measure transmission [synthetic::record [record_path transmission.txt] $inputs $outputs]]
    list [figure_of $figures gain] [figure_of $figures error_pct]
} -result {0.9980 -0.2000}

test measure-2.3 {a suffix renames every figure of the run} -body {
    set figures [synthetic::measure transmission [record_path transmission.txt] -suffix _3j]
    list [lsort [dict keys $figures]] [figure_of $figures error_pct_3j]
} -match glob -result {*error_pct_3j* -0.2000}

test measure-2.4 {a suffix with other characters fails} -body {
    run_failing transmission [record_path transmission.txt] -suffix 3J
} -result {1 {measure: option -suffix takes lower-case letters, digits and underscores, not '3J'}}

test measure-2.5 {a time window keeps only its own edges} -body {
    set path [synthetic::record [record_path transmission_window.txt] \
        [concat $inputs [lmap x $inputs {expr {3 * $x}}]] \
        [concat $outputs [lmap x $outputs {expr {3.03 * $x}}]]]
    set early [synthetic::measure transmission $path -to 1.0e-6]
    set late [synthetic::measure transmission $path -from 1.0e-6 -suffix _3j]
    list [figure_of $early error_pct] [figure_of $late error_pct_3j 2]
} -result {-0.2000 0.80}

test measure-2.6 {a window that is not a time fails} -body {
    run_failing transmission [record_path transmission.txt] -from soon
} -result {1 {measure: option -from needs a time, not 'soon'}}

test measure-2.2 {a record without a sign change fails} -body {
    set path [synthetic::record [record_path transmission_flat.txt] [lrepeat 6 15e-6] [lrepeat 6 15e-6]]
    run_failing transmission $path
} -result {1 {measure: the input never changes from positive to negative}}

# THD of a 32-sample sine, 1 % third harmonic at the output, 0.1 % second at the input
set pi [expr {acos(-1.0)}]
set inputs {}
set outputs {}
for {set k 0} {$k < 36} {incr k} {
    set phase [expr {2.0 * $pi * 3 * $k / 32}]
    lappend inputs [expr {30e-6 * (sin($phase) + 0.001 * sin(2 * $phase))}]
}
set outputs {0.0}
for {set k 0} {$k < 35} {incr k} {
    set phase [expr {2.0 * $pi * 3 * $k / 32}]
    lappend outputs [expr {30e-6 * (sin($phase) + 0.01 * sin(3 * $phase + 0.4))}]
}

test measure-3.1 {output and transconductor THD are told apart} -body {
    set figures [synthetic::measure thd [synthetic::record [record_path thd.txt] $inputs $outputs] -warmup 2]
    list [figure_of $figures thd_db 2] [figure_of $figures gm_thd_db 2]
} -result {-40.00 -60.00}

test measure-3.2 {too few samples after the warm-up fail} -body {
    run_failing thd [record_path thd.txt] -warmup 10
} -result {1 {measure: 26 samples after the warm-up, 32 needed}}

test measure-4.1 {offset in percent of J} -body {
    set path [synthetic::record [record_path offset.txt] [lrepeat 6 0.0] [lrepeat 6 -0.2e-6]]
    figure_of [synthetic::measure offset $path] offset_pct
} -result -1.3333

# Wake with ready 0.1 ns ahead of the phase edge of period 19
set ready_edge 19
set outputs [concat [lrepeat 20 0.0] [list 14.925e-6] [lrepeat 4 15e-6]]
set inputs [lrepeat 25 15e-6]

test measure-5.1 {wake time and the sample taken on the ready edge} -body {
    set ready_time [expr {[synthetic::fall_time $ready_edge] - 0.1e-9}]
    set outputs_at_edge [lreplace $outputs 19 19 14.925e-6]
    set outputs_at_edge [lreplace $outputs_at_edge 20 20 15e-6]
    set path [synthetic::record [record_path wake.txt] $inputs $outputs_at_edge 5e-9 $ready_time]
    set figures [synthetic::measure wake $path]
    list [figure_of $figures ready_us 6] [figure_of $figures error_pct]
} -result {1.944950 -0.5000}

test measure-5.2 {a ready that never rises fails} -body {
    set path [synthetic::record [record_path wake_stuck.txt] $inputs $outputs 5e-9 10e-6]
    run_failing wake $path
} -result {1 {measure: ready never rises above zero, so it has no high level}}

# Input amplitude, the largest differential input sample of either sign
test measure-7.1 {pattern input amplitude is the largest sample, early or late, either sign} -body {
    set early [lreplace $levels 0 0 -30.6e-6]
    set early [lreplace $early end end 29.4e-6]
    set late [lreplace $levels 0 0 -29.4e-6]
    set late [lreplace $late end end 30.6e-6]
    list [figure_of [synthetic::measure pattern [synthetic::record [record_path input_early.txt] $early $early]] input_ua] \
         [figure_of [synthetic::measure pattern [synthetic::record [record_path input_late.txt] $late $late]] input_ua]
} -result {30.6000 30.6000}

test measure-7.2 {transmission prints the +J and the -J input sample} -body {
    set inputs [concat [lrepeat 5 15.3e-6] [lrepeat 5 -14.7e-6]]
    set figures [synthetic::measure transmission [synthetic::record [record_path transmission_inputs.txt] $inputs $inputs]]
    list [figure_of $figures input_plus_ua] [figure_of $figures input_minus_ua]
} -result {15.3000 -14.7000}

test measure-7.3 {thd input amplitude comes from the samples it analyses} -body {
    figure_of [synthetic::measure thd [record_path thd.txt] -warmup 2] input_ua
} -result 30.0000

test measure-7.4 {headroom input amplitude, either sign, after the warm-up} -body {
    set held [concat [list 45e-6] [lrepeat 4 30.3e-6] [lrepeat 4 -29.7e-6]]
    set reversed [concat [list 45e-6] [lrepeat 4 29.7e-6] [lrepeat 4 -30.3e-6]]
    list [figure_of [synthetic::measure headroom [synthetic::record [record_path headroom.txt] $held $held] -warmup 1] input_ua] \
         [figure_of [synthetic::measure headroom [synthetic::record [record_path headroom_reversed.txt] $reversed $reversed] -warmup 1] input_ua]
} -result {30.3000 30.3000}

test measure-7.5 {headroom keeps the alive check} -body {
    set synthetic::rail 0.02
    set path [synthetic::record [record_path headroom_no_rail.txt] [lrepeat 6 30e-6] [lrepeat 6 30e-6]]
    set synthetic::rail 1.2
    run_failing headroom $path
} -result {1 {measure: composite rail is dead: vddc averages 0.020 V at the end of the record, under 0.80 V}}

test measure-7.6 {headroom without an input column fails} -body {
    set path [synthetic::write [record_path headroom_no_input.txt] {time v(p1b) v(vddc) v(vq)} \
        {{0 0 1.2 0.6} {50e-9 1.8 1.2 0.6} {50.1e-9 0 1.2 0.6} {100e-9 0 1.2 0.6}}]
    run_failing headroom $path
} -match glob -result {1 {measure: waves: no column iinp in *}}

test measure-7.7 {headroom on a garbled file fails} -body {
    set path [record_path headroom_garbled.txt]
    set channel [open $path w]
    puts $channel " time v(p1b)\n 0 0\n 1e-9 1.8e\n"
    close $channel
    run_failing headroom $path
} -match glob -result {1 {measure: waves: * is not a number}}

# Input drift while p1b is high, from 4 ns to 0.2 ns before its fall
proc drifts_with {changes} {
    set drifts [lrepeat 10 0.0]
    foreach {index change} $changes {
        lset drifts $index $change
    }
    return $drifts
}

test measure-8.1 {input drift is the differential change in percent of full scale} -body {
    set path [synthetic::drift_record [record_path drift.txt] $levels [drifts_with {5 0.6e-6}]]
    figure_of [synthetic::measure pattern $path] input_drift_pct
} -result 2.0000

test measure-8.2 {input drift is the worst of either sign, early or late} -body {
    set early [synthetic::drift_record [record_path drift_early.txt] $levels [drifts_with {4 -0.6e-6 7 0.3e-6}]]
    set late [synthetic::drift_record [record_path drift_late.txt] $levels [drifts_with {4 0.3e-6 7 -0.6e-6}]]
    list [figure_of [synthetic::measure pattern $early] input_drift_pct] \
         [figure_of [synthetic::measure pattern $late] input_drift_pct]
} -result {2.0000 2.0000}

test measure-8.3 {input drift outside the window is not counted} -body {
    set path [synthetic::drift_record [record_path drift_window.txt] $levels [drifts_with {5 0.6e-6}]]
    list [figure_of [synthetic::measure pattern $path -drift_from 1e-9] input_drift_pct] \
         [figure_of [synthetic::measure pattern $path -before 5e-9 -drift_from 8e-9] input_drift_pct]
} -result {0.4211 0.0000}

test measure-8.4 {input drift in a warm-up period is skipped} -body {
    set path [synthetic::drift_record [record_path drift_warmup.txt] $levels [drifts_with {1 3e-6}]]
    list [figure_of [synthetic::measure pattern $path] input_drift_pct] \
         [figure_of [synthetic::measure pattern $path -warmup 2] input_drift_pct]
} -result {10.0000 0.0000}

test measure-8.5 {a drift window that starts before the record fails} -body {
    run_failing pattern [record_path drift.txt] -drift_from 60e-9
} -match glob -result {1 {measure: samples: time * is outside the record*}}

test measure-8.6 {a drift window that ends before it starts fails} -body {
    run_failing pattern [record_path drift.txt] -drift_from 0.1e-9
} -result {1 {measure: option -drift_from 0.1e-9 must be earlier than -before 0.2e-9}}

test measure-8.7 {a non-numeric drift window fails} -body {
    run_failing pattern [record_path drift.txt] -drift_from soon
} -result {1 {measure: option -drift_from needs a number, not 'soon'}}

# Bad input
test measure-6.1 {a missing file fails with its name} -body {
    run_failing pattern [record_path absent.txt]
} -match glob -result {1 {measure: waves: no file *absent.txt}}

test measure-6.2 {a garbled file fails} -body {
    set path [record_path garbled.txt]
    set channel [open $path w]
    puts $channel " time v(p1b)\n 0 0\n 1e-9 x1.8\n"
    close $channel
    run_failing pattern $path
} -match glob -result {1 {measure: waves: * is not a number}}

test measure-6.3 {a missing column fails} -body {
    run_failing pattern [record_path pattern_exact.txt] -phase p2b
} -match glob -result {1 {measure: waves: no column p2b in *}}

test measure-6.4 {an unknown kind fails} -body {
    run_failing delay [record_path pattern_exact.txt]
} -match glob -result {1 {measure: unknown kind delay*}}

test measure-6.5 {an unknown option fails} -body {
    run_failing pattern [record_path pattern_exact.txt] -scale 2
} -match glob -result {1 {measure: unknown option -scale*}}

test measure-6.6 {a non-numeric option fails} -body {
    run_failing pattern [record_path pattern_exact.txt] -fullscale big
} -result {1 {measure: option -fullscale needs a number, not 'big'}}

# Remove the records
file delete {*}[glob -nocomplain -directory [temporaryDirectory] *.txt]

cleanupTests

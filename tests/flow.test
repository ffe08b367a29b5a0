# Flow report tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts flow_report.tcl]
set cases [file join $root tests cases]

proc case {name} {
    file join $::cases $name
}

# Run the report script and keep its exit code and output
proc run_report {args} {
    set code [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    list $code $output
}

# Figures printed as name = value
proc printed {output} {
    set figures [dict create]
    foreach {line name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}

test flow-1.1 {known values give the slow setup and the fast hold} -body {
    lassign [run_report [case flow_checks_slow_worst.rpt] [case flow_route_clean.log]] code output
    set figures [printed $output]
    list $code [dict get $figures violations] [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]
} -result {0 0 2.1350 0.1870}

test flow-1.2 {the worst comes from the other corner when the values swap} -body {
    lassign [run_report [case flow_checks_fast_worst.rpt] [case flow_route_clean.log]] code output
    set figures [printed $output]
    list $code [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]
} -result {0 -0.2500 0.1870}

test flow-1.3 {the last DRC and antenna counts are summed with unrouted nets} -body {
    lassign [run_report [case flow_checks_fast_worst.rpt] [case flow_route_violations.log]] code output
    set figures [printed $output]
    list $code [dict get $figures violations] [dict get $figures drc_violations] \
        [dict get $figures antenna_violations] [dict get $figures unrouted_nets] \
        [dict get $figures electrical_violations]
} -result {0 9 5 3 1 3}

test flow-1.4 {a slack that is not a number fails and prints no figure} -body {
    lassign [run_report [case flow_checks_garbled.rpt] [case flow_route_clean.log]] code output
    list $code [dict size [printed $output]] [string match "*unparsed line 4*" $output]
} -result {1 0 1}

test flow-1.5 {a stray line in the checks fails} -body {
    lassign [run_report [case flow_checks_stray_line.rpt] [case flow_route_clean.log]] code output
    list $code [dict size [printed $output]] [string match "*unparsed line 10*" $output]
} -result {1 0 1}

test flow-1.6 {a missing corner fails} -body {
    lassign [run_report [case flow_checks_one_corner.rpt] [case flow_route_clean.log]] code output
    list $code [string match "*no setup_slack_ns at corner fast*" $output]
} -result {1 1}

test flow-1.7 {a missing checks report fails and prints no figure} -body {
    lassign [run_report [case flow_checks_absent.rpt] [case flow_route_clean.log]] code output
    list $code [dict size [printed $output]] [string match "*no report*flow_checks_absent.rpt*" $output]
} -result {1 0 1}

test flow-1.8 {a missing route log fails} -body {
    lassign [run_report [case flow_checks_slow_worst.rpt] [case flow_route_absent.log]] code output
    list $code [dict size [printed $output]]
} -result {1 0}

test flow-1.9 {a route log without an antenna check fails} -body {
    lassign [run_report [case flow_checks_slow_worst.rpt] [case flow_route_no_antenna.log]] code output
    list $code [string match "*no antenna check*" $output]
} -result {1 1}

cleanupTests

# Logic runner tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root scripts logic.tcl]

proc case_path {name} {
    file join $::root tests cases $name
}

proc case_text {name} {
    set channel [open [case_path $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Log parsing
test logic-1.1 {a log gives its counts} -body {
    logic::read_log [case_path logic_counts.log] logic_tb
} -result {failures 2 unknown_outputs 1}

test logic-1.2 {counts of zero pass through} -body {
    set text [string map {
        "failures = 2" "failures = 0"
        "unknown_outputs = 1" "unknown_outputs = 0"
    } [case_text logic_counts.log]]
    set kept {}
    foreach line [split $text \n] {
        if {![regexp {^(FAIL|UNKNOWN) } $line]} {
            lappend kept $line
        }
    }
    logic::parse [join $kept \n] logic_tb
} -result {failures 0 unknown_outputs 0}

test logic-1.3 {a missing log fails} -body {
    logic::read_log [case_path logic_missing.log] logic_tb
} -returnCodes error -match glob -result {logic_tb: no log *logic_missing.log}

test logic-1.4 {an unparsed line fails} -body {
    logic::read_log [case_path logic_garbled.log] logic_tb
} -returnCodes error -result {logic_tb: unparsed line 3: phase table in cycle 5 at edge 14}

test logic-1.5 {a time-out fails} -body {
    logic::read_log [case_path logic_timeout.log] logic_tb
} -returnCodes error -result {logic_tb: time-out after 2001 clock edges}

test logic-1.6 {a log cut before its finish fails} -body {
    logic::parse [join [lrange [split [case_text logic_counts.log] \n] 0 end-2] \n] logic_tb
} -returnCodes error -result {logic_tb: no $finish in 9 lines}

test logic-1.7 {an empty log fails} -body {
    logic::parse "" logic_tb
} -returnCodes error -result {logic_tb: no $finish in 0 lines}

test logic-1.8 {a count that disagrees with the listed failures fails} -body {
    logic::parse [string map {"failures = 2" "failures = 0"} [case_text logic_counts.log]] logic_tb
} -returnCodes error -result {logic_tb: 0 failures counted but 2 listed}

test logic-1.9 {a count that disagrees with the listed unknown outputs fails} -body {
    logic::parse [string map {"unknown_outputs = 1" "unknown_outputs = 2"} [case_text logic_counts.log]] logic_tb
} -returnCodes error -result {logic_tb: 2 unknown outputs counted but 1 listed}

test logic-1.10 {a count printed twice fails} -body {
    logic::parse [string map {"failures = 2\n" "failures = 2\nfailures = 0\n"} [case_text logic_counts.log]] logic_tb
} -returnCodes error -result {logic_tb: failures printed twice}

test logic-1.11 {a missing count fails} -body {
    logic::parse [string map {"unknown_outputs = 1\n" ""} [case_text logic_counts.log]] logic_tb
} -returnCodes error -result {logic_tb: no unknown_outputs count}

test logic-1.12 {a line after the finish fails} -body {
    logic::parse "[case_text logic_counts.log]failures = 0\n" logic_tb
} -returnCodes error -result {logic_tb: line 11 follows $finish: failures = 0}

test logic-1.13 {progress of another bench is not taken} -body {
    logic::read_log [case_path logic_counts.log] logic_reset_tb
} -returnCodes error -result {logic_reset_tb: unparsed line 1: logic_tb: reset from unknown en}

# Icarus runs
test logic-2.1 {a bench runs and gives its counts} -body {
    set directory [makeDirectory logic_run]
    logic::run_bench logic_case_b [list [case_path logic_case_b.sv]] $directory
} -output {*logic_case_b: FAIL known outputs*UNKNOWN ioutp*} -match glob -result {failures 1 unknown_outputs 3}

test logic-2.2 {a compile error fails} -body {
    logic::run_bench logic_broken [list [case_path logic_broken.sv]] [makeDirectory logic_broken]
} -output * -match glob -returnCodes error -result {logic_broken does not compile: *}

test logic-2.3 {a bench stopped by a time-out fails} -body {
    logic::run_bench logic_fatal [list [case_path logic_fatal.sv]] [makeDirectory logic_fatal]
} -output * -match glob -returnCodes error -result {logic_fatal: vvp failed *}

test logic-2.4 {a bench that never calls finish fails} -body {
    logic::run_bench logic_no_finish [list [case_path logic_no_finish.sv]] [makeDirectory logic_no_finish]
} -output * -match glob -returnCodes error -result {logic_no_finish: no $finish in 2 lines}

test logic-2.5 {a missing source fails before compiling} -body {
    logic::run_bench logic_case_a [list [case_path logic_missing.sv]] [makeDirectory logic_missing]
} -returnCodes error -match glob -result {logic_case_a: missing source *logic_missing.sv}

# Totals over both benches
test logic-3.1 {the totals add the benches} -setup {
    set saved [list $logic::sources $logic::benches]
    set logic::sources {}
    set logic::benches {logic_case_a tests/cases/logic_case_a.sv logic_case_b tests/cases/logic_case_b.sv}
} -body {
    logic::main [list [makeDirectory logic_totals]]
} -cleanup {
    lassign $saved logic::sources logic::benches
} -output "*\nfailures = 3\nunknown_outputs = 3\n" -match glob

test logic-3.2 {a missing model stops the run} -setup {
    set saved $logic::sources
    set logic::sources {rtl/sequencer.sv tests/cases/logic_missing_model.sv}
} -body {
    logic::main [list [makeDirectory logic_no_model]]
} -cleanup {
    set logic::sources $saved
} -returnCodes error -match glob -result {logic_tb: missing source *logic_missing_model.sv}

test logic-3.3 {a wrong argument count fails} -body {
    logic::main {}
} -returnCodes error -result {usage: tclsh scripts/logic.tcl DIRECTORY}

cleanupTests

# Gate netlist to SPICE tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set script [file join $root scripts gates_to_spice.tcl]
set cases [file join $root tests cases]

# Convert the small netlist with one SPEF file and keep the exit code and output
proc convert {spef {ports {clk en q}}} {
    set out [file join [temporaryDirectory] gates_small.spice]
    file delete $out
    set code [catch {exec [info nameofexecutable] $::script [file join $::cases gates_small.v] \
        [file join $::cases gates_kit.spice] $out small vdd vss \
        -spef [file join $::cases $spef] -ports $ports 2>@1} output]
    set text ""
    if {[file exists $out]} {
        set channel [open $out r]
        set text [read $channel]
        close $channel
    }
    list $code $output $text
}

test gates-1.1 {each net gets its total capacitance in fF, ports in the order given} -body {
    lassign [convert gates_small.spef {en clk q}] code output text
    list $code [regexp -inline -line {^\.subckt .*$} $text] \
        [regexp -inline -line {^cw_gclk .*$} $text] [regexp -inline -line {^cw_count_0 .*$} $text] \
        [regexp -all -line {^cw_} $text]
} -result {0 {{.subckt small en clk q vdd vss}} {{cw_gclk gclk vss 4.2f}} {{cw_count_0 count_0 vss 0.5f}} 5}

test gates-1.2 {a SPEF file in fF gives a thousandth} -body {
    lassign [convert gates_small_ff.spef] code output text
    list $code [regexp -inline -line {^cw_gclk .*$} $text]
} -result {0 {{cw_gclk gclk vss 0.0042f}}}

test gates-1.3 {the file names the script that wrote it} -body {
    lassign [convert gates_small.spef] code output text
    string match "*Written by scripts/gates_to_spice.tcl from gates_small.v*" $text
} -result 1

test gates-1.4 {a SPEF net that the netlist lacks fails} -body {
    lassign [convert gates_small_extra_net.spef] code output text
    list $code [string match "*net count\\\[1\\\] of *gates_small_extra_net.spef is not in*" $output] $text
} -result {1 1 {}}

test gates-1.5 {a connected net without capacitance fails} -body {
    lassign [convert gates_small_missing_net.spef] code output text
    list $code [string match "*nets gclk have no capacitance*" $output] $text
} -result {1 1 {}}

test gates-1.6 {a SPEF file without a capacitance unit fails} -body {
    lassign [convert gates_small_no_unit.spef] code output text
    list $code [string match "*no \\*C_UNIT line*" $output]
} -result {1 1}

test gates-1.7 {ports that differ from the module's fail} -body {
    lassign [convert gates_small.spef {clk en ready}] code output text
    list $code [string match "*module small has ports*" $output]
} -result {1 1}

test gates-1.8 {a missing SPEF file fails} -body {
    lassign [convert gates_small_absent.spef] code output text
    list $code [string match "*cannot read*" $output]
} -result {1 1}

file delete -force [file join [temporaryDirectory] gates_small.spice]

cleanupTests

# Clock gate check tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root flow check_clock.tcl]

# Check one netlist and keep the exit code and last line
proc check {name} {
    set code [catch {exec [info nameofexecutable] $::script [file join $::root tests cases $name] 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $code [lindex [split $output \n] end]
}

test check_clock-1.1 {an AND gate alone on clk passes} -body {
    check clock_gate_good.v
} -result {0 {check_clock: the tree starts at gclk, which drives sky130_fd_sc_hd__clkbuf_4 A}}

test check_clock-1.2 {a buffer between clk and the gate fails} -body {
    check clock_gate_buffered.v
} -result {1 {check_clock: clk reaches sky130_fd_sc_hd__clkbuf_4 clkbuf_0_clk pin A, not an AND gate input}}

test check_clock-1.3 {a clock-gating cell on clk beside the gate fails} -body {
    lindex [check clock_gate_icg_at_pin.v] 0
} -result 1

test check_clock-1.4 {a NAND gate on clk fails} -body {
    check clock_gate_nand.v
} -result {1 {check_clock: clk reaches sky130_fd_sc_hd__nand2_1 _45_ pin A, not an AND gate input}}

test check_clock-1.5 {a missing netlist fails} -body {
    lindex [check clock_gate_absent.v] 0
} -result 1

cleanupTests

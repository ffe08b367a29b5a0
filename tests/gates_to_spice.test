# Gate netlist to SPICE tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
set script [file join $root scripts gates_to_spice.tcl]
set cases [file join $root tests cases]

# The SPEF cases are typed out here from one small text: five nets of
# round capacitances that the tests know, and four variants of it (the
# unit in fF, a net the netlist lacks, a connected net left out, no unit)
set spef_small {*SPEF "IEEE 1481-1998"
*DESIGN "small"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 PF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*NAME_MAP

*1 clk
*2 en
*3 q
*4 gclk
*5 count\[0\]
*6 clock_gate
*7 count_reg\[0\]
*8 output_inverter

*PORTS

*1 I
*2 I
*3 O

*D_NET *1 0.00125

*CONN
*P *1 I
*I *6:A I *D sky130_fd_sc_hd__and2_1

*CAP
1 *1 0.0006
2 *6:A 0.00065

*RES
1 *1 *6:A 1.2

*END

*D_NET *2 0.0031

*CONN
*P *2 I
*I *6:B I *D sky130_fd_sc_hd__and2_1
*I *7:RESET_B I *D sky130_fd_sc_hd__dfrtp_1

*CAP
1 *2 0.0031

*END

*D_NET *3 0.0008

*CONN
*P *3 O
*I *8:Y O *D sky130_fd_sc_hd__clkinv_1
*I *7:D I *D sky130_fd_sc_hd__dfrtp_1

*CAP
1 *3 0.0008

*END

*D_NET *4 0.0042

*CONN
*I *6:X O *D sky130_fd_sc_hd__and2_1
*I *7:CLK I *D sky130_fd_sc_hd__dfrtp_1

*CAP
1 *4 0.0042

*END

*D_NET *5 0.0005

*CONN
*I *7:Q O *D sky130_fd_sc_hd__dfrtp_1
*I *8:A I *D sky130_fd_sc_hd__clkinv_1

*CAP
1 *5 0.0005

*END
}

proc spef_case {name} {
    set text $::spef_small
    switch -- $name {
        gates_small.spef {}
        gates_small_ff.spef {set text [string map {"*C_UNIT 1 PF" "*C_UNIT 1 FF"} $text]}
        gates_small_extra_net.spef {set text [string map {"*5 count\\\[0\\\]" "*5 count\\\[1\\\]"} $text]}
        gates_small_missing_net.spef {
            set start [string first "*D_NET *4 " $text]
            set end [expr {[string first "*END" $text $start] + [string length "*END\n\n"]}]
            set text [string replace $text $start [expr {$end - 1}]]
        }
        gates_small_no_unit.spef {set text [string map {"*C_UNIT 1 PF\n" ""} $text]}
        default {return [file join [temporaryDirectory] $name]}
    }
    set path [file join [temporaryDirectory] $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Convert the small netlist with one SPEF file and keep the exit code and output
proc convert {spef {ports {clk en q}}} {
    set out [file join [temporaryDirectory] gates_small.spice]
    file delete $out
    set code [catch {exec [info nameofexecutable] $::script [file join $::cases gates_small.v] \
        [file join $::cases gates_kit.spice] $out small vdd vss \
        -spef [spef_case $spef] -ports $ports 2>@1} output]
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
foreach name {gates_small gates_small_ff gates_small_extra_net gates_small_missing_net gates_small_no_unit} {
    file delete -force [file join [temporaryDirectory] $name.spef]
}

cleanupTests

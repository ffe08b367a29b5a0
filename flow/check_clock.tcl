#!/usr/bin/env tclsh
# Clock gate at the clk pin

proc fail {message} {
    puts stderr "check_clock: $message"
    exit 1
}

if {[llength $argv] != 1} {
    fail "usage: check_clock.tcl ROUTED.v"
}
set path [lindex $argv 0]
if {![file readable $path]} {
    fail "cannot read $path"
}
set channel [open $path r]
set verilog [read $channel]
close $channel
regsub -all {/\*.*?\*/} $verilog {} verilog
regsub -all {//[^\n]*} $verilog {} verilog

# Refuse aliases, which would hide a load on clk
if {[regexp {\massign\M} $verilog]} {
    fail "$path has assign statements"
}

# Collect every cell pin on clk and on the gate's output
set pattern {(sky130_\w+)\s+(\S+)\s*\(((?:\s*\.\w+\s*\([^()]*\)\s*,?)*)\s*\)\s*;}
set instances [dict create]
foreach {match cell instance connections} [regexp -all -inline $pattern $verilog] {
    set pins [dict create]
    foreach {whole pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $connections] {
        dict set pins $pin [string trim $net]
    }
    dict set instances $instance [list $cell $pins]
}
if {[dict size $instances] == 0} {
    fail "no cell instances in $path"
}

set loads {}
dict for {instance entry} $instances {
    lassign $entry cell pins
    dict for {pin net} $pins {
        if {$net eq "clk"} {
            lappend loads [list $instance $cell $pin]
        }
    }
}

# Exactly one AND gate on clk
if {[llength $loads] != 1} {
    fail "clk reaches [llength $loads] cell pins ([join $loads {, }]); only the clock gate may load it"
}
lassign [lindex $loads 0] gate cell pin
if {![regexp {^sky130_fd_sc_hd__and2_\d+$} $cell] || $pin ni {A B}} {
    fail "clk reaches $cell $gate pin $pin, not an AND gate input"
}
set pins [lindex [dict get $instances $gate] 1]
set other [expr {$pin eq "A" ? "B" : "A"}]
if {![dict exists $pins X]} {
    fail "clock gate $gate has no output"
}
set gated [dict get $pins X]

# List what the gated clock drives
set sinks {}
dict for {instance entry} $instances {
    lassign $entry sink_cell sink_pins
    dict for {sink_pin net} $sink_pins {
        if {$net eq $gated && $instance ne $gate} {
            lappend sinks "$sink_cell $sink_pin"
        }
    }
}
if {[llength $sinks] == 0} {
    fail "the clock gate's output $gated drives nothing"
}
puts "check_clock: clk loads only $gate ($cell pin $pin, enable on [dict get $pins $other])"
puts "check_clock: the tree starts at $gated, which drives [join [lsort $sinks] {, }]"

#!/usr/bin/env tclsh
# Cell count after synthesis

if {[llength $argv] != 1} {
    puts stderr "usage: count_cells.tcl SYNTH_STAT.txt"
    exit 1
}
set path [lindex $argv 0]
if {![file readable $path]} {
    puts stderr "count_cells: cannot read $path"
    exit 1
}
set channel [open $path r]
set text [read $channel]
close $channel

# Sum the kit cells, and the registers among them
set cells 0
set registers 0
set gates 0
foreach {line count name} [regexp -all -inline -line {^\s*(\d+)\s+[0-9.]+\s+(sky130_fd_sc_hd__\w+)\s*$} $text] {
    incr cells $count
    if {[regexp {__(df|dl|sdf|edf)} $name]} {
        if {[regexp {__(dlclkp|sdlclkp)} $name]} {
            incr gates $count
        } else {
            incr registers $count
        }
    }
}
if {$cells == 0} {
    puts stderr "count_cells: no sky130_fd_sc_hd cells in $path"
    exit 1
}
puts "count_cells: $cells cells, $registers flops and latches, $gates clock-gating cells"

# The architecture allows 24 flops
if {$registers > 24} {
    puts stderr "count_cells: $registers flops and latches, over 24"
    exit 1
}

#!/usr/bin/env tclsh
# Gate netlist to SPICE

proc fail {message} {
    puts stderr "gates_to_spice: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Turn a Verilog name into a SPICE name
proc spice_name {name} {
    set name [string trim $name]
    if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
    }
    regsub -all {[\[\]\.:/]} $name _ name
    regsub {_$} $name {} name
    if {[string index $name 0] eq "_"} {
        set name n$name
    }
    return [string tolower $name]
}

# Map a net and refuse two nets on one node
proc node_name {net} {
    global node_source
    set net [string trim $net]
    if {[regexp {^[0-9]+'[bhd]} $net]} {
        fail "constant $net left in the netlist; tie it to a cell"
    }
    set node [spice_name $net]
    if {[info exists node_source($node)] && $node_source($node) ne $net} {
        fail "nets $node_source($node) and $net would share node $node"
    }
    set node_source($node) $net
    return $node
}

# Collect the pin order of every kit cell
proc kit_pins {text} {
    regsub -all {\n\+} $text " " text
    set pins [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell rest]} {
            set names {}
            foreach word $rest {
                if {[string first = $word] >= 0} break
                lappend names $word
            }
            dict set pins $cell $names
        }
    }
    return $pins
}

# Total capacitance of each net in a SPEF file, in farads
proc spef_caps {path} {
    set text [read_text $path]
    if {![regexp -line {^\*C_UNIT\s+([0-9.eE+-]+)\s+(FF|PF|NF|UF|F)\s*$} $text -> scale unit]} {
        fail "no *C_UNIT line in $path"
    }
    set farads [dict get {FF 1e-15 PF 1e-12 NF 1e-9 UF 1e-6 F 1.0} $unit]
    set names [dict create]
    set map ""
    set start [string first "*NAME_MAP" $text]
    if {$start >= 0} {
        set map [string range $text $start end]
        foreach section {*PORTS *POWER_NETS *GROUND_NETS *D_NET} {
            set stop [string first $section $map]
            if {$stop >= 0} {
                set map [string range $map 0 [expr {$stop - 1}]]
            }
        }
    }
    foreach {line key name} [regexp -all -inline -line {^(\*\d+)\s+(\S+)\s*$} $map] {
        dict set names $key $name
    }
    set caps [dict create]
    foreach {line name total} [regexp -all -inline -line {^\*D_NET\s+(\S+)\s+(\S+)\s*$} $text] {
        if {![string is double -strict $total]} {
            fail "net $name in $path has total capacitance '$total'"
        }
        if {[dict exists $names $name]} {
            set name [dict get $names $name]
        }
        regsub -all {\\(.)} $name {\1} name
        dict set caps $name [expr {$total * $scale * $farads}]
    }
    if {[dict size $caps] == 0} {
        fail "no *D_NET in $path"
    }
    return $caps
}

set usage "usage: gates_to_spice.tcl GATES.v KIT.spice OUT.spice SUBCKT VDD VSS ?-spef FILE? ?-ports {NAME ...}?"
if {[llength $argv] < 6 || [llength $argv] % 2 != 0} {
    fail $usage
}
set options [lassign $argv verilog_path kit_path out_path subckt vdd vss]
set spef_path ""
set port_order {}
foreach {key value} $options {
    switch -- $key {
        -spef {set spef_path $value}
        -ports {set port_order $value}
        default {fail "unknown option $key; $usage"}
    }
}

puts "gates_to_spice: reading $verilog_path"
set verilog [read_text $verilog_path]
regsub -all {/\*.*?\*/} $verilog {} verilog
regsub -all {//[^\n]*} $verilog {} verilog

if {[regexp {\massign\M} $verilog]} {
    fail "$verilog_path has assign statements; remove aliases before writing"
}
if {![regexp {\mmodule\s+(\S+)\s*\(([^)]*)\)\s*;} $verilog -> module port_text]} {
    fail "no module header in $verilog_path"
}
set ports {}
foreach port [split $port_text ,] {
    lappend ports [node_name $port]
}

# Put the ports in the order given
if {[llength $port_order] > 0} {
    if {[lsort $port_order] ne [lsort $ports]} {
        fail "module $module has ports {$ports}, not {$port_order}"
    }
    set ports $port_order
}

puts "gates_to_spice: reading $kit_path"
set pins [kit_pins [read_text $kit_path]]
set power [dict create VGND $vss VNB $vss VPB $vdd VPWR $vdd]

# Write one instance a cell
set lines {}
set cells [dict create]
set pin_count [dict create]
set pattern {(sky130_\w+)\s+(\S+)\s*\(((?:\s*\.\w+\s*\([^()]*\)\s*,?)*)\s*\)\s*;}
foreach {match cell instance connections} [regexp -all -inline $pattern $verilog] {
    if {![dict exists $pins $cell]} {
        fail "cell $cell of instance $instance is not in $kit_path"
    }
    set connected [dict create]
    foreach {whole pin net} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $connections] {
        dict set connected $pin [node_name $net]
    }
    set nodes {}
    foreach pin [dict get $pins $cell] {
        if {[dict exists $power $pin]} {
            lappend nodes [dict get $power $pin]
        } elseif {[dict exists $connected $pin] && [dict get $connected $pin] ne ""} {
            lappend nodes [dict get $connected $pin]
            dict incr pin_count [dict get $connected $pin]
            dict unset connected $pin
        } else {
            lappend nodes nc_[spice_name $instance]_[string tolower $pin]
        }
    }
    if {[dict size $connected] > 0} {
        fail "instance $instance uses pins [dict keys $connected] that $cell lacks"
    }
    lappend lines "x[spice_name $instance] [join $nodes] $cell"
    dict incr cells $cell
}

# Check every cell instance was read
set instance_count [regexp -all {\msky130_\w+\s+\S+\s*\(} $verilog]
if {$instance_count != [llength $lines] || $instance_count == 0} {
    fail "read [llength $lines] of $instance_count cell instances in $verilog_path"
}

# Add each net's wire capacitance to ground
# Coupling capacitance is lumped to ground with the rest of the net's total.
set wires {}
set wire_total 0.0
if {$spef_path ne ""} {
    puts "gates_to_spice: reading $spef_path"
    foreach port $ports {
        dict incr pin_count $port
    }
    set caps [dict create]
    dict for {net farads} [spef_caps $spef_path] {
        set node [spice_name $net]
        if {![dict exists $pin_count $node]} {
            fail "net $net of $spef_path is not in $verilog_path"
        }
        dict set caps $node $farads
    }
    set missing {}
    dict for {node count} $pin_count {
        if {$count >= 2 && ![dict exists $caps $node]} {
            lappend missing $node
        }
    }
    if {[llength $missing] > 0} {
        fail "nets [join $missing {, }] have no capacitance in $spef_path"
    }
    foreach node [lsort [dict keys $caps]] {
        set farads [dict get $caps $node]
        lappend wires [format "cw_%s %s %s %.4gf" $node $node $vss [expr {$farads * 1e15}]]
        set wire_total [expr {$wire_total + $farads}]
    }
}

set channel [open $out_path w]
puts $channel "* $subckt, sky130_fd_sc_hd gates of module $module"
if {$spef_path ne ""} {
    puts $channel "* Written by scripts/gates_to_spice.tcl from [file tail $verilog_path] and the"
    puts $channel "* wire capacitance of each net in [file tail $spef_path]."
} else {
    puts $channel "* Written by scripts/gates_to_spice.tcl from [file tail $verilog_path]."
}
puts $channel ""
puts $channel ".subckt $subckt [join $ports] $vdd $vss"
puts $channel [join $lines \n]
if {[llength $wires] > 0} {
    puts $channel ""
    puts $channel "* wire capacitance to ground"
    puts $channel [join $wires \n]
}
puts $channel ".ends $subckt"
close $channel

puts "gates_to_spice: wrote [llength $lines] instances of [dict size $cells] cells to $out_path"
if {$spef_path ne ""} {
    puts [format "gates_to_spice: added %d wire capacitors, %.1f fF in all" [llength $wires] [expr {$wire_total * 1e15}]]
}

# Power-on reset tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root tests synthetic.tcl]

set phases {p1 p1a p1b p2 p2a p2b dump hold}

# Level of a 0.5 ns edge that crosses half its height at a time
proc edge_at {t time height} {
    expr {$height * min(1.0, max(0.0, ($t - $time) / 0.5e-9 + 0.5))}
}

# Supply ramp, clock, en and outputs on a 0.5 ns grid
# rises maps a phase or ready to the time it rises, or to "supply" when it
# follows vdd from the start as a flop that powered up set would.
proc power_on_record {name rises args} {
    set settings [dict merge {ramp 200e-9 vdd 1.8 start 0.0 en 603.5e-9 end 615e-9} $args]
    dict with settings {}
    set names [list time v(vdd) v(clk) v(en) v(ready)]
    foreach phase $::phases {
        lappend names v($phase)
    }
    set rows {}
    for {set k 0} {$k * 0.5e-9 <= $end} {incr k} {
        set t [expr {$k * 0.5e-9}]
        set supply [expr {$t >= $ramp ? $vdd : $start + ($vdd - $start) * $t / $ramp}]
        set clock [expr {fmod($t, 6.25e-9) < 3.125e-9 ? $supply : 0.0}]
        set enable [edge_at $t $en $vdd]
        set row [list $t $supply $clock $enable]
        foreach output [concat ready $::phases] {
            set level 0.0
            if {[dict exists $rises $output]} {
                set rise [dict get $rises $output]
                if {$rise eq "supply"} {
                    set level $supply
                } else {
                    set level [edge_at $t $rise $supply]
                }
            }
            lappend row $level
        }
        lappend rows $row
    }
    synthetic::write [file join [temporaryDirectory] $name] $names $rows
}

# Run the power_on kind and keep its exit code and last line
proc run_power_on {path args} {
    set code [catch {exec [info nameofexecutable] $::synthetic::measure_script power_on $path {*}$args} message]
    list $code [lindex [split $message \n] end]
}

test power_on-1.1 {phases that start after en pass} -body {
    run_power_on [power_on_record power_on_good.txt {dump 606.5e-9 p2 613e-9}]
} -result {0 {measure: en at 603.50 ns, first phase dump at 606.50 ns, every phase and ready low before}}

test power_on-1.2 {a phase that powers up high fails} -body {
    run_power_on [power_on_record power_on_set_flop.txt {p1b supply dump 606.5e-9}]
} -result {1 {measure: p1b rises at 100.00 ns, before en at 603.50 ns}}

test power_on-1.3 {ready before en fails} -body {
    run_power_on [power_on_record power_on_early_ready.txt {ready 400e-9 dump 606.5e-9}]
} -result {1 {measure: ready rises at 400.00 ns, before en at 603.50 ns}}

test power_on-1.4 {ready after en but before the first phase fails} -body {
    run_power_on [power_on_record power_on_ready_first.txt {ready 605e-9 dump 606.5e-9}]
} -result {1 {measure: ready rises at 605.00 ns, before the sequence starts at 606.50 ns}}

test power_on-1.5 {a phase one step before en fails} -body {
    run_power_on [power_on_record power_on_phase_first.txt {hold 603e-9 dump 606.5e-9}]
} -result {1 {measure: hold rises at 603.00 ns, before en at 603.50 ns}}

test power_on-1.6 {no phase after en fails} -body {
    run_power_on [power_on_record power_on_no_start.txt {}]
} -result {1 {measure: no phase rises after en at 603.50 ns, so the sequence never starts}}

test power_on-1.7 {en raised too soon after the ramp fails} -body {
    run_power_on [power_on_record power_on_early_en.txt {dump 256e-9} en 250.5e-9 end 265e-9]
} -result {1 {measure: en rises at 250.50 ns, 60.50 ns after vdd is in range at 190.00 ns, under 100.00 ns}}

test power_on-1.8 {a supply that does not ramp from zero fails} -body {
    run_power_on [power_on_record power_on_no_ramp.txt {dump 606.5e-9} start 1.8]
} -result {1 {measure: vdd starts at 1.800 V, so the record has no ramp from zero}}

test power_on-1.9 {a missing phase column fails} -body {
    set path [power_on_record power_on_columns.txt {dump 606.5e-9}]
    run_power_on $path -phases {p1 p1a p1b p2 p2a p2b dump hold p3}
} -match glob -result {1 {measure: waves: no column p3 in *}}

test power_on-1.10 {a dead supply fails} -body {
    run_power_on [power_on_record power_on_dead.txt {dump 606.5e-9} vdd 0.3]
} -result {1 {measure: supply is missing: vdd ends at 0.300 V, under 1.50 V}}

file delete {*}[glob -nocomplain -directory [temporaryDirectory] power_on_*.txt]

cleanupTests

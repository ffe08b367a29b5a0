# Alive check tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root tests synthetic.tcl]

proc record_path {name} {
    file join [temporaryDirectory] $name
}

# Run a failing measurement and keep its last line
proc run_failing {args} {
    set code [catch {exec [info nameofexecutable] $::synthetic::measure_script {*}$args} message]
    list $code [lindex [split $message \n] end]
}

# Write columns of time and named levels
proc level_record {name names rows} {
    synthetic::write [record_path $name] [linsert $names 0 time] $rows
}

set levels {15e-6 15e-6 15e-6 -15e-6 -15e-6 -15e-6}
set delayed {0.0 15e-6 15e-6 15e-6 -15e-6 -15e-6}

test alive-1.1 {a live rail and bias pass and give the figure} -body {
    set path [synthetic::record [record_path alive_good.txt] $levels $delayed]
    format %.4f [dict get [synthetic::measure transmission $path] error_pct]
} -result 0.0000

test alive-1.2 {a dead vddc column fails the run} -body {
    set synthetic::rail 0.02
    set path [synthetic::record [record_path alive_no_rail.txt] $levels $delayed]
    set synthetic::rail 1.2
    run_failing transmission $path
} -result {1 {measure: composite rail is dead: vddc averages 0.020 V at the end of the record, under 0.80 V}}

test alive-1.3 {a dead vq column fails the run} -body {
    set synthetic::reference 0.05
    set path [synthetic::record [record_path alive_no_bias.txt] $levels $delayed]
    set synthetic::reference 0.6
    run_failing pattern $path
} -result {1 {measure: bias reference is dead: vq averages 0.050 V at the end of the record, under 0.30 V}}

test alive-1.4 {the alive kind alone fails on a dead rail and passes a live one} -body {
    set synthetic::rail 0.5
    set dead [synthetic::record [record_path alive_half.txt] $levels $delayed]
    set synthetic::rail 1.2
    set live [synthetic::record [record_path alive_live.txt] $levels $delayed]
    list [lindex [run_failing alive $dead] 0] [lindex [run_failing alive $live] 0]
} -result {1 0}

test alive-1.5 {only the end of the record counts, so a wake from power-down passes} -body {
    set rows {}
    for {set k 0} {$k < 100} {incr k} {
        set rail [expr {$k < 50 ? 0.0 : 1.2}]
        lappend rows [list [expr {$k * 1e-9}] $rail [expr {$rail / 2.0}]]
    }
    lindex [run_failing alive [level_record alive_wake.txt {v(vddc) v(vq)} $rows]] 0
} -result 0

test alive-1.6 {a rail that dies late fails though it was up at first} -body {
    set rows {}
    for {set k 0} {$k < 100} {incr k} {
        set rail [expr {$k < 90 ? 1.2 : 0.0}]
        lappend rows [list [expr {$k * 1e-9}] $rail 0.6]
    }
    lindex [run_failing alive [level_record alive_late.txt {v(vddc) v(vq)} $rows]] 0
} -result 1

test alive-1.7 {a record without vddc fails} -body {
    set rows {}
    for {set k 0} {$k < 10} {incr k} {
        lappend rows [list [expr {$k * 1e-9}] 0.6]
    }
    run_failing alive [level_record alive_missing.txt {v(vq)} $rows]
} -match glob -result {1 {measure: waves: no column vddc in *}}

test alive-1.8 {the thresholds take options} -body {
    set rows {}
    for {set k 0} {$k < 10} {incr k} {
        lappend rows [list [expr {$k * 1e-9}] 0.9 0.6]
    }
    set path [level_record alive_options.txt {v(vddc) v(vq)} $rows]
    list [lindex [run_failing alive $path] 0] [lindex [run_failing alive $path -rail 1.0] 0]
} -result {0 1}

# Powered-down records: supply and a running clock
proc sleep_record {name supply clock_high {periods 20}} {
    set rows {}
    for {set k 0} {$k < $periods} {incr k} {
        set t [expr {$k * 6.25e-9}]
        lappend rows [list $t $supply 0.0] [list [expr {$t + 0.1e-9}] $supply $clock_high] \
            [list [expr {$t + 3.1e-9}] $supply $clock_high] [list [expr {$t + 3.2e-9}] $supply 0.0]
    }
    level_record $name {v(vdd) v(clk)} $rows
}

test alive-2.1 {a powered-down record with supply and clock passes} -body {
    lindex [run_failing asleep [sleep_record asleep_good.txt 1.8 1.8]] 0
} -result 0

test alive-2.2 {a missing supply fails} -body {
    run_failing asleep [sleep_record asleep_nosupply.txt 0.0 1.8]
} -result {1 {measure: supply is missing: vdd averages 0.000 V, under 1.50 V}}

test alive-2.3 {a stopped clock fails} -body {
    run_failing asleep [sleep_record asleep_noclock.txt 1.8 0.0]
} -match glob -result {1 {measure: clock is not running: 0 rising edges*}}

test alive-2.4 {too few clock edges fail} -body {
    lindex [run_failing asleep [sleep_record asleep_short.txt 1.8 1.8 5]] 0
} -result 1

file delete {*}[glob -nocomplain -directory [temporaryDirectory] alive_*.txt asleep_*.txt]

cleanupTests

# Model fit and model tests
package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
file mkdir [file join $root build tests]
configure -tmpdir [file join $root build tests]
source [file join $root tests synthetic.tcl]
source [file join $root scripts model.tcl]

set cases [file join $root tests cases]
set j 15e-6

proc rounded {value {digits 4}} {
    format %.${digits}f $value
}

set scratch [file join [temporaryDirectory] model]
file delete -force $scratch
file mkdir $scratch

proc case_folder {name} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Write a DC sweep in the layout of the gm deck
proc write_sweep {folder gm a2 a3 offset {limit 45e-6}} {
    set lines [format " %-16s %-16s %-16s %-16s\n" v-sweep v(diff) outp outn]
    for {set k -50} {$k <= 50} {incr k} {
        set v [expr {$k * 0.01}]
        set x [expr {$gm * $v}]
        set i [expr {$offset + $x + $a2 * $x * $x + $a3 * $x * $x * $x}]
        set i [expr {max(-$limit, min($limit, $i))}]
        append lines [format " %.9e %.9e %.9e %.9e\n" $v $v [expr {$i + 2e-6}] [expr {-$i + 2e-6}]]
    }
    write_file [file join $folder gm_sweep.txt] $lines
    return $folder
}

# Staircase record: three settling periods, five levels, one read period
proc staircase_record {folder gain offset a3} {
    set levels [list -30e-6 -15e-6 0.0 15e-6 30e-6]
    set inputs [concat [lrepeat 3 -30e-6] $levels 30e-6]
    set outputs {0.0}
    foreach x [lrange $inputs 0 end-1] {
        lappend outputs [expr {$gain * $x + $offset + $a3 * $x * $x * $x}]
    }
    synthetic::record [file join $folder staircase.txt] $inputs $outputs
    return $folder
}

# Settling record: an exponential approach from en
proc settling_record {folder en_time taus} {
    set lines [format " %-16s %-16s %-16s %-16s %-16s\n" time v(en) v(vddc) v(vq) j]
    lassign $taus tau_vddc tau_vq tau_j
    for {set k 0} {$k <= 2100} {incr k} {
        set t [expr {$k * 1e-9}]
        set on [expr {$t >= $en_time}]
        set age [expr {max(0.0, $t - $en_time)}]
        append lines [format " %.9e %.9e %.9e %.9e %.9e\n" $t [expr {1.8 * $on}] \
            [expr {$on * 1.19 * (1.0 - exp(-$age / $tau_vddc))}] \
            [expr {$on * 0.58 * (1.0 - exp(-$age / $tau_vq))}] \
            [expr {$on * 15e-6 * (1.0 - exp(-$age / $tau_j))}]]
    }
    write_file [file join $folder wake_settle.txt] $lines
    return $folder
}

# Compile the model testbench once
set model_vvp [file join $scratch model_tb.vvp]
set model_build [catch {exec iverilog -g2012 -s model_tb -o $model_vvp \
    [file join $root rtl sequencer.sv] [file join $root rtl iwavehold_model.sv] \
    [file join $root benches model model_tb.sv] 2>@1} model_build_message]

# Parameters of an ideal model, after a test's own, since the first of a name counts
set baseline {+gm_s=75.46e-6 +gm_offset_a=0 +gm_a2_per_a=0 +gm_a3_per_a2=0
    +memory_gain_error=0 +memory_offset_a=0 +memory_a2_per_a=0 +memory_a3_per_a2=0
    +noise_a_rms=0 +wake_tau_s=100e-9}

# Run the model on DC steps and return its samples after the warm-up
proc model_run {name steps arguments {after 350}} {
    if {$::model_build} {
        error "the model did not compile: $::model_build_message"
    }
    set steps_path [write_file [file join $::scratch $name.steps] $steps]
    set out [file join $::scratch $name.txt]
    puts "model.test: running the model ($name)"
    exec vvp -n $::model_vvp +out=$out +steps=$steps_path {*}$arguments {*}$::baseline
    fit::read_samples $out $after
}

test model-1.1 {a cubic is fitted exactly} -body {
    set xs {-2 -1 0 1 2 3}
    set ys {}
    foreach x $xs {
        lappend ys [expr {0.5 - 2.0 * $x + 0.25 * $x * $x + 0.125 * $x * $x * $x}]
    }
    lmap value [fit::polynomial $xs $ys 3] {rounded $value}
} -result {0.5000 -2.0000 0.2500 0.1250}

test model-1.2 {too few points for the order fail} -body {
    fit::polynomial {1 2 3} {1 2 3} 3
} -returnCodes error -result {fit: 3 distinct points cannot fit order 3}

test model-1.3 {a garbled point fails} -body {
    fit::polynomial {1 2 3 x 5} {1 2 3 4 5} 3
} -returnCodes error -result {fit: abscissa is not a number: 'x'}

test model-2.1 {transconductor fit over the points within 2J} -body {
    set folder [write_sweep [case_folder gm_known] 75e-6 -400.0 2e8 -30e-9]
    set fitted [fit_transconductor $folder]
    list [rounded [expr {[dict get $fitted gm_s] * 1e6}]] \
         [rounded [expr {[dict get $fitted gm_offset_a] * 1e9}]] \
         [rounded [dict get $fitted gm_a2_per_a] 2] \
         [rounded [expr {[dict get $fitted gm_a3_per_a2] / 1e6}] 2]
} -result {75.0000 -30.0000 -400.00 200.00}

test model-2.2 {the sweep's clipped ends are left out} -body {
    # Clipping at 2.2J would bend the fit if its points were taken
    set folder [write_sweep [case_folder gm_clipped] 150e-6 0.0 0.0 0.0 33e-6]
    rounded [expr {[dict get [fit_transconductor $folder] gm_s] * 1e6}]
} -result 150.0000

test model-2.3 {a reversed transconductor fails} -body {
    fit_transconductor [write_sweep [case_folder gm_reversed] -75e-6 0.0 0.0 0.0]
} -returnCodes error -result {fit: the transconductance is -7.5e-05 A/V, not positive}

test model-2.4 {a sweep that never enters 2J fails} -body {
    fit_transconductor [write_sweep [case_folder gm_steep] 5e-3 0.0 0.0 0.0 100e-6]
} -returnCodes error -result {fit: 1 sweep points within 3e-05 A, 8 needed}

test model-2.5 {a garbled sweep fails} -body {
    set folder [case_folder gm_garbled]
    file copy [file join $cases gm_sweep_garbled.txt] [file join $folder gm_sweep.txt]
    fit_transconductor $folder
} -returnCodes error -match glob -result {*line 4 is not a number: 'nan-'}

test model-2.6 {a sweep without its output columns fails} -body {
    set folder [case_folder gm_columns]
    file copy [file join $cases gm_sweep_columns.txt] [file join $folder gm_sweep.txt]
    fit_transconductor $folder
} -returnCodes error -match glob -result {no column outp in *}

test model-3.1 {cell fit from a staircase: gain error, offset and third order} -body {
    set folder [staircase_record [case_folder staircase_known] 0.996 -60e-9 2e6]
    set cell [fit_cell $folder]
    list [rounded [expr {[dict get $cell cell_gain_error] * 100}]] \
         [rounded [expr {[dict get $cell cell_offset_a] * 1e9}] 2] \
         [rounded [expr {[dict get $cell cell_a2_per_a]}] 2] \
         [rounded [expr {[dict get $cell cell_a3_per_a2] / 1e6}] 3]
} -result {-0.4000 -60.00 0.00 2.000}

test model-3.2 {the offset keeps its sign} -body {
    set plus [fit_cell [staircase_record [case_folder staircase_plus] 1.0 45e-9 0.0]]
    rounded [expr {[dict get $plus cell_offset_a] * 1e9}] 2
} -result 45.00

test model-3.3 {a staircase that does not reach 2J fails} -body {
    set folder [case_folder staircase_short]
    set inputs [list -10e-6 -10e-6 -10e-6 -10e-6 -5e-6 0.0 5e-6 10e-6 10e-6]
    synthetic::record [file join $folder staircase.txt] $inputs [linsert [lrange $inputs 0 end-1] 0 0.0]
    fit_cell $folder
} -returnCodes error -match glob -result {staircase: the input levels * do not reach 2J}

test model-3.4 {a cell that inverts fails} -body {
    fit_cell [staircase_record [case_folder staircase_inverted] -1.0 0.0 0.0]
} -returnCodes error -result {fit: cell gain -1 is far from 1, the staircase did not pass the cell}

test model-3.5 {a missing staircase fails} -body {
    fit_cell [case_folder staircase_missing]
} -returnCodes error -match glob -result {waves: no file *staircase.txt}

test model-4.1 {two memory steps give back the whole cell within 1 nA} -body {
    # The cascade's terms of fourth order and up stay under 0.5 nA at 2J
    set cell [dict create cell_gain_error -0.004 cell_offset_a -60e-9 cell_a2_per_a 300.0 cell_a3_per_a2 2e6]
    set memory [fit::per_memory $cell]
    set worst 0.0
    foreach x {-30e-6 -15e-6 0.0 15e-6 30e-6} {
        set whole [expr {0.996 * $x - 60e-9 + 300.0 * $x * $x + 2e6 * $x * $x * $x}]
        set cascade [fit::memory_step $memory [fit::memory_step $memory $x]]
        set worst [expr {max($worst, abs($cascade - $whole))}]
    }
    expr {$worst < 1e-9}
} -result 1

test model-4.2 {each memory step takes about half the cell's error} -body {
    set memory [fit::per_memory [dict create cell_gain_error 0.01 cell_offset_a 1e-7 cell_a2_per_a 0.0 cell_a3_per_a2 0.0]]
    list [rounded [expr {[dict get $memory memory_gain_error] * 100}]] [rounded [expr {[dict get $memory memory_offset_a] * 1e9}] 2]
} -result {0.4988 49.88}

test model-5.1 {settling time constant of an exponential} -body {
    set folder [settling_record [case_folder settle_known] 100e-9 {80e-9 120e-9 60e-9}]
    rounded [expr {[fit_wake $folder] * 1e9}] 0
} -result 120

test model-5.2 {the slowest signal sets the time constant, whichever it is} -body {
    set first [fit_wake [settling_record [case_folder settle_vddc] 100e-9 {150e-9 50e-9 50e-9}]]
    set last [fit_wake [settling_record [case_folder settle_j] 100e-9 {50e-9 50e-9 150e-9}]]
    list [rounded [expr {$first * 1e9}] 0] [rounded [expr {$last * 1e9}] 0]
} -result {150 150}

test model-5.3 {the worst of unequal values in both orders} -body {
    list [fit::worst {1e-7 3e-7 2e-7}] [fit::worst {3e-7 1e-7 2e-7}] [fit::worst {2e-7 1e-7 3e-7}]
} -result {3e-7 3e-7 3e-7}

test model-5.4 {a signal still settling at the end fails} -body {
    fit_wake [settling_record [case_folder settle_slow] 100e-9 {50e-9 900e-9 50e-9}]
} -returnCodes error -result {fit: the signal is still settling in the last 5 % of the record}

test model-5.5 {a dead rail fails} -body {
    fit_wake [settling_record [case_folder settle_dead] 100e-9 {50e-9 50e-9 1.0}]
} -returnCodes error -match glob -result {fit: the signal*}

test model-6.1 {sampled noise current from the gate noise} -body {
    rounded [expr {[fit::sampled_noise 250e-6 5000] * 1e9}] 2
} -result 50.00

test model-6.2 {a missing noise figure fails} -body {
    echoed "node_impedance_ohm: 5445.13\n" gate_noise_v_rms
} -returnCodes error -result {the log has no line 'gate_noise_v_rms: value'}

test model-6.3 {zero noise fails} -body {
    fit::sampled_noise 0 5000
} -returnCodes error -result {fit: integrated noise 0.0 V is not positive}

test model-7.1 {transmission error from samples one period apart} -body {
    set inputs {15e-6 15e-6 15e-6 -15e-6 -15e-6 -15e-6 -15e-6}
    set outputs {0 14.97e-6 14.97e-6 14.97e-6 -14.97e-6 -14.97e-6 -14.97e-6}
    rounded [fit::transmission $inputs $outputs]
} -result -0.2000

test model-7.2 {an offset cancels and a gain above one reads positive} -body {
    set inputs {15e-6 15e-6 15e-6 -15e-6 -15e-6 -15e-6 -15e-6}
    set outputs {0 15.33e-6 15.33e-6 15.33e-6 -14.73e-6 -14.73e-6 -14.73e-6}
    rounded [fit::transmission $inputs $outputs]
} -result 0.2000

test model-7.3 {an input that never turns negative fails} -body {
    fit::transmission {15e-6 15e-6 15e-6 15e-6} {0 15e-6 15e-6 15e-6}
} -returnCodes error -result {fit: the input never changes from positive to negative}

test model-7.4 {agreement is the size of the difference, in both orders} -body {
    list [rounded [fit::agreement -0.30 -0.10]] [rounded [fit::agreement -0.10 -0.30]] \
         [rounded [fit::agreement 0.25 -0.05]] [rounded [fit::agreement -0.05 0.25]]
} -result {0.2000 0.2000 0.3000 0.3000}

test model-7.5 {a garbled error fails the agreement} -body {
    fit::agreement -0.3 {}
} -returnCodes error -result {fit: macro error is not a number: ''}

test model-7.6 {a figure is taken from a script's output once} -body {
    list [fit::figure "measure: done\ngain = 0.997\nerror_pct = -0.3\n" error_pct] \
         [catch {fit::figure "error_pct = 1\nerror_pct = 2\n" error_pct} message] $message \
         [catch {fit::figure "measure: waves: no file\n" error_pct} message] $message
} -result {-0.3 1 {fit: 2 lines of error_pct in the output, one needed} 1 {fit: 0 lines of error_pct in the output, one needed}}

# Sine with a third harmonic at a known level, and a constant
proc sine_record {count bin harmonic_db} {
    set pi [expr {acos(-1.0)}]
    set harmonic [expr {10 ** ($harmonic_db / 20.0)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        set angle [expr {2.0 * $pi * $bin * $n / $count + 0.3}]
        lappend samples [expr {1e-6 + 30e-6 * (sin($angle) + $harmonic * sin(3.0 * $angle))}]
    }
    return $samples
}

test model-8.1 {SNDR of a sine with one harmonic} -body {
    list [rounded [fit::sndr_db [sine_record 256 7 -60.0] 7] 2] [rounded [fit::sndr_db [sine_record 256 7 -40.0] 7] 2]
} -result {60.00 40.00}

test model-8.2 {SNDR of a sine with a known noise} -body {
    set samples {}
    set sign 1.0
    set pi [expr {acos(-1.0)}]
    foreach x [sine_record 4096 127 -200.0] {
        # alternating 30 nA, a power of 9e-16 A^2 against 4.5e-10 A^2
        lappend samples [expr {$x + $sign * 30e-9}]
        set sign [expr {-$sign}]
    }
    rounded [fit::sndr_db $samples 127] 2
} -result 56.99

test model-8.3 {a record too short or a bin out of range fails} -body {
    list [catch {fit::sndr_db {1 2 3} 1} first] $first [catch {fit::sndr_db [sine_record 64 32 -60.0] 32} second] $second
} -result {1 {fit: a record of 3 samples is too short} 1 {fit: bin 32 must lie between 1 and 31 for 64 samples}}

test model-9.1 {a model record without its end fails} -body {
    fit::read_samples [file join $cases model_cut.txt]
} -returnCodes error -match glob -result {fit: * has no end line, so the run stopped early}

test model-9.2 {a garbled model record fails} -body {
    fit::read_samples [file join $cases model_garbled.txt]
} -returnCodes error -match glob -result {fit: * line 3 is not a number: '1.5e-05x'}

test model-9.3 {a missing model record fails} -body {
    fit::read_samples [file join $cases no_such_file.txt]
} -returnCodes error -match glob -result {fit: no sample file *}

test model-10.1 {the model's Gm sets the output, positive in, positive out} -body {
    set samples [model_run gm_plus "0 0.2\n" {+gm_s=50e-6 +noise_a_rms=0}]
    list [rounded [expr {[lindex [dict get $samples inputs] end] * 1e6}]] \
         [rounded [expr {[lindex [dict get $samples outputs] end] * 1e6}]]
} -result {10.0000 10.0000}

test model-10.2 {the model's offset keeps its sign through both memories} -body {
    set plus [model_run offset_plus "0 0.0\n" {+memory_offset_a=50e-9}]
    set minus [model_run offset_minus "0 0.0\n" {+memory_offset_a=-50e-9}]
    list [rounded [expr {[lindex [dict get $plus outputs] end] * 1e9}] 2] \
         [rounded [expr {[lindex [dict get $minus outputs] end] * 1e9}] 2]
} -result {100.00 -100.00}

test model-10.3 {the model's third-order term, odd in the input} -body {
    # 30 uA through two steps of a3 = 1e6 /A^2 adds 27 nA and then 27.08 nA
    set plus [model_run cubic_plus "0 0.4\n" {+gm_s=75e-6 +memory_a3_per_a2=1e6}]
    set minus [model_run cubic_minus "0 -0.4\n" {+gm_s=75e-6 +memory_a3_per_a2=1e6}]
    list [rounded [expr {([lindex [dict get $plus outputs] end] - 30e-6) * 1e9}] 1] \
         [rounded [expr {([lindex [dict get $minus outputs] end] + 30e-6) * 1e9}] 1]
} -result {54.1 -54.1}

test model-10.4 {the transconductor's second-order term moves both signs alike} -body {
    set plus [model_run square_plus "0 0.2\n" {+gm_s=75e-6 +gm_a2_per_a=1000}]
    set minus [model_run square_minus "0 -0.2\n" {+gm_s=75e-6 +gm_a2_per_a=1000}]
    list [rounded [expr {[lindex [dict get $plus inputs] end] * 1e6}]] [rounded [expr {[lindex [dict get $minus inputs] end] * 1e6}]]
} -result {15.2250 -14.7750}

test model-10.5 {the model's transmission error is both steps' gain error} -body {
    set samples [model_run transmission "0 0.2\n664.5 -0.2\n" {+memory_gain_error=0.001 +memory_offset_a=40e-9} 350]
    rounded [fit::transmission [dict get $samples inputs] [dict get $samples outputs]]
} -result 0.2001

test model-10.6 {the output is the input of one period before} -body {
    set samples [model_run delay "0 0.2\n455 -0.1\n555 0.3\n" {} 350]
    lmap value [dict get $samples outputs] {rounded [expr {$value * 1e6}] 3}
} -result {15.092 15.092 -7.546 22.638 22.638 22.638 22.638}

test model-10.7 {the same seed gives the same noise, with the rms asked for} -body {
    set first [model_run noise_first "0 0.0\n" {+noise_a_rms=100e-9 +noise_seed=7 +stop_ns=20100} 350]
    set second [model_run noise_second "0 0.0\n" {+noise_a_rms=100e-9 +noise_seed=7 +stop_ns=20100} 350]
    set sum 0.0
    foreach value [dict get $first outputs] {
        set sum [expr {$sum + $value * $value}]
    }
    set rms [expr {sqrt($sum / [llength [dict get $first outputs]]) / sqrt(2.0)}]
    list [expr {[dict get $first outputs] eq [dict get $second outputs]}] [expr {$rms > 85e-9 && $rms < 115e-9}]
} -result {1 1}

test model-10.8 {the wake scale follows the time constant from en} -body {
    set samples [model_run wake "0 0.2\n" {+en_ns=500 +sequencer_ns=500 +wake_tau_s=200e-9 +gm_s=75e-6} 0]
    set times [dict get $samples times]
    set outputs [dict get $samples outputs]
    set input [lindex [dict get $samples inputs] 0]
    # The first sample after en is memory A's; its output comes a period later
    set taken [expr {[lindex $times 0] - 0.001}]
    set expected [expr {$input * (1.0 - exp(-($taken - 500.0) * 1e-9 / 200e-9))}]
    expr {abs([lindex $outputs 1] - $expected) < 1e-6 * $input}
} -result 1

# Run the model check and keep its last line
proc model_check {value} {
    set record [write_file [file join $::scratch check_record.txt] "agreement_pp 0.1\nmodel_error_pct $value\n"]
    set code [catch {exec [info nameofexecutable] [file join $::root scripts model_check.tcl] \
        $record [file join $::root signoff iwavehold.limits.toml]} message]
    list $code [lindex [split $message \n] 0]
}

test model-11.1 {the model check passes inside the transmission row and fails outside either end} -body {
    list [model_check -0.3] [model_check 1.7] [model_check -1.2]
} -result {{0 {model_check: model transmission error -0.3 % within -1.0 to 1.0 %}} {1 {model_check: model transmission error out of limits: 1.7 % against -1.0 to 1.0 %}} {1 {model_check: model transmission error out of limits: -1.2 % against -1.0 to 1.0 %}}}

test model-11.2 {a garbled or missing record fails the model check} -body {
    list [lindex [model_check nan-] 0] \
         [catch {exec [info nameofexecutable] [file join $::root scripts model_check.tcl] \
             [file join $::scratch no_record.txt] [file join $::root signoff iwavehold.limits.toml]}]
} -result {1 1}

file delete -force $scratch
cleanupTests

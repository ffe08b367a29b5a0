#!/usr/bin/env tclsh
# Model output spectrum plot

set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder model_fit.tcl]

proc progress {message} {
    puts "plot_model_spectrum: $message"
}

# Transform a record whose length is a power of two
# An iterative radix-2 FFT, since a direct DFT of 4096 samples takes minutes in Tcl.
proc fft {samples} {
    set count [llength $samples]
    if {$count < 2 || ($count & ($count - 1)) != 0} {
        error "fft: $count samples is not a power of two"
    }
    set bits [expr {int(round(log($count) / log(2)))}]
    set re [lrepeat $count 0.0]
    set im [lrepeat $count 0.0]
    for {set n 0} {$n < $count} {incr n} {
        set reversed 0
        for {set b 0} {$b < $bits} {incr b} {
            set reversed [expr {($reversed << 1) | (($n >> $b) & 1)}]
        }
        lset re $reversed [lindex $samples $n]
    }
    set pi [expr {acos(-1.0)}]
    for {set size 2} {$size <= $count} {set size [expr {$size * 2}]} {
        set half [expr {$size / 2}]
        for {set k 0} {$k < $half} {incr k} {
            set angle [expr {-2.0 * $pi * $k / $size}]
            set wr [expr {cos($angle)}]
            set wi [expr {sin($angle)}]
            for {set start $k} {$start < $count} {incr start $size} {
                set other [expr {$start + $half}]
                set ar [lindex $re $other]
                set ai [lindex $im $other]
                set tr [expr {$wr * $ar - $wi * $ai}]
                set ti [expr {$wr * $ai + $wi * $ar}]
                set ur [lindex $re $start]
                set ui [lindex $im $start]
                lset re $start [expr {$ur + $tr}]
                lset im $start [expr {$ui + $ti}]
                lset re $other [expr {$ur - $tr}]
                lset im $other [expr {$ui - $ti}]
            }
        }
    }
    return [list $re $im]
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh scripts/plot_model_spectrum.tcl MODEL_SINE_RECORD OUTPUT_PNG"
    exit 1
}
lassign $argv record output
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plot_model_spectrum: gnuplot is missing (Debian package gnuplot-nox)"
    exit 1
}

# Read the model's sine record as the model bench takes it
progress "reading $record"
set samples [fit::read_samples $record 400]
set outputs [dict get $samples outputs]
set count 4096
if {[llength $outputs] < $count} {
    error "the record has [llength $outputs] samples, $count needed"
}
set outputs [lrange $outputs 0 [expr {$count - 1}]]

# Find the fundamental and write each bin against it
lassign [fft $outputs] re im
set powers {}
for {set k 0} {$k <= $count / 2} {incr k} {
    lappend powers [expr {[lindex $re $k] ** 2 + [lindex $im $k] ** 2}]
}
set fundamental 1
for {set k 2} {$k <= $count / 2} {incr k} {
    if {[lindex $powers $k] > [lindex $powers $fundamental]} {
        set fundamental $k
    }
}
set peak [lindex $powers $fundamental]
set work [file join [file dirname $output] plot_model_data]
file mkdir $work
set data [open [file join $work model_spectrum.dat] w]
for {set k 1} {$k <= $count / 2} {incr k} {
    set level [expr {10.0 * log10(max([lindex $powers $k], 1e-30) / $peak)}]
    puts $data [format "%g %g" [expr {$k * 10.0 / $count}] $level]
}
close $data
progress "fundamental in bin $fundamental of $count"

# Draw the spectrum
set script [open [file join $work plot.gp] w]
puts $script [string map [list @work@ $work @output@ $output] {
set terminal pngcairo size 720,400 font "sans,10"
set output "@output@"
set xlabel "frequency (MHz), 10 MS/s"
set ylabel "level against the fundamental (dB)"
set yrange [-140:5]
set xrange [0:5]
set grid
unset key
plot "@work@/model_spectrum.dat" using 1:2 with lines lw 1
}]
close $script
if {[catch {exec gnuplot [file join $work plot.gp]} message]} {
    error "gnuplot failed: $message"
}
file delete -force $work
progress "wrote $output"

#!/usr/bin/env tclsh
# Datasheet plots

set script_folder [file dirname [file normalize [info script]]]
foreach part {waves samples spectrum} {
    source [file join $script_folder $part.tcl]
}

proc progress {message} {
    puts "plot_datasheet: $message"
}

if {[llength $argv] != 4} {
    puts stderr "usage: tclsh scripts/plot_datasheet.tcl PATTERN_WAVES THD_WAVES WAKE_WAVES OUTPUT_FOLDER"
    exit 1
}
lassign $argv pattern_file thd_file wake_file folder
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plot_datasheet: gnuplot is missing (Debian package gnuplot-nox)"
    exit 1
}
file mkdir $folder
set work [file join $folder plot_data]
file mkdir $work

# Write the pattern's input and output currents, one point in 20
progress "reading $pattern_file"
set waves [waves::read $pattern_file]
set times [waves::column $waves time]
set inp [waves::column $waves iinp]
set inn [waves::column $waves iinn]
set outp [waves::column $waves ioutp]
set outn [waves::column $waves ioutn]
set data [open [file join $work pattern.dat] w]
set index 0
foreach t $times a $inp b $inn c $outp d $outn {
    if {$index % 20 == 0} {
        puts $data [format "%g %g %g" [expr {$t * 1e9}] [expr {($a - $b) / 2e-6}] [expr {($c - $d) / 2e-6}]]
    }
    incr index
}
close $data

# Mark the samples the load takes
set phase [waves::column $waves p1b]
set edges [samples::crossings $times $phase [expr {[tcl::mathfunc::max {*}$phase] / 2.0}] falling]
set marks [open [file join $work pattern_samples.dat] w]
foreach edge $edges value [samples::differential $times $outp $outn $edges] {
    puts $marks [format "%g %g" [expr {$edge * 1e9}] [expr {$value * 1e6}]]
}
close $marks

# Write the output spectrum of the 32-sample sine record
progress "reading $thd_file"
set waves [waves::read $thd_file]
set times [waves::column $waves time]
set phase [waves::column $waves p1b]
set edges [samples::crossings $times $phase [expr {[tcl::mathfunc::max {*}$phase] / 2.0}] falling]
set outputs [samples::differential $times [waves::column $waves ioutp] [waves::column $waves ioutn] $edges]
if {[llength $outputs] < 36} {
    error "the sine record has [llength $outputs] samples, 36 needed"
}
set record [lrange $outputs 4 35]
set bins [spectrum::dft $record]
set fundamental [spectrum::power $bins 3]
set spectrum [open [file join $work spectrum.dat] w]
for {set k 1} {$k <= 16} {incr k} {
    set level [expr {10.0 * log10(max([spectrum::power $bins $k], 1e-30) / $fundamental)}]
    puts $spectrum [format "%d %g" $k $level]
}
close $spectrum

# Write the wake's rail, reference and output samples
progress "reading $wake_file"
set waves [waves::read $wake_file]
set times [waves::column $waves time]
set vddc [waves::column $waves v(vddc)]
set vq [waves::column $waves v(vq)]
set data [open [file join $work wake.dat] w]
set index 0
foreach t $times a $vddc b $vq {
    if {$index % 20 == 0} {
        puts $data [format "%g %g %g" [expr {$t * 1e6}] $a $b]
    }
    incr index
}
close $data
set phase [waves::column $waves v(p1b)]
set edges [samples::crossings $times $phase [expr {[tcl::mathfunc::max {*}$phase] / 2.0}] falling]
set outputs [samples::differential $times [waves::column $waves ioutp] [waves::column $waves ioutn] $edges]
set marks [open [file join $work wake_samples.dat] w]
foreach edge $edges value $outputs {
    puts $marks [format "%g %g" [expr {$edge * 1e6}] [expr {$value * 1e6}]]
}
close $marks
set ready [waves::column $waves v(ready)]
set rises [samples::crossings $times $ready [expr {[tcl::mathfunc::max {*}$ready] / 2.0}] rising]
if {[llength $rises] != 1} {
    error "the wake record has [llength $rises] rising edges of ready, 1 expected"
}
set ready_us [expr {[lindex $rises 0] * 1e6}]

# Draw the plots
set script [open [file join $work plots.gp] w]
puts $script [string map [list @work@ $work @folder@ $folder @ready@ $ready_us] {
set terminal pngcairo size 720,400 font "sans,10"
set output "@folder@/pattern.png"
set xlabel "time (ns)"
set ylabel "differential current (uA)"
set key top right
set grid
plot "@work@/pattern.dat" using 1:2 with lines title "input (transconductor)", \
     "" using 1:3 with lines title "output (into the next stage)", \
     "@work@/pattern_samples.dat" using 1:2 with points pt 7 ps 0.6 title "samples taken by the next stage"
set output "@folder@/spectrum.png"
set xlabel "bin (fundamental in bin 3, 32 samples)"
set ylabel "level against the fundamental (dB)"
set yrange [-120:5]
set xrange [0.5:16.5]
unset key
plot "@work@/spectrum.dat" using 1:(-120):(0):($2+120) with vectors nohead lw 4
set terminal pngcairo size 720,520 font "sans,10"
set output "@folder@/wake.png"
set multiplot layout 2,1
set key bottom right
set autoscale
set xrange [0:2.5]
set xlabel ""
set ylabel "voltage (V)"
set arrow 1 from @ready@, graph 0 to @ready@, graph 1 nohead dt 2
plot "@work@/wake.dat" using 1:2 with lines title "vddc", "" using 1:3 with lines title "vq"
set xlabel "time (us)"
set ylabel "output sample (uA)"
set label 1 "ready" at @ready@, graph 0.9 right offset -0.5,0
plot "@work@/wake_samples.dat" using 1:2 with linespoints pt 7 ps 0.5 title "samples taken by the next stage"
unset multiplot
}]
close $script
if {[catch {exec gnuplot [file join $work plots.gp]} message]} {
    error "gnuplot failed: $message"
}
file delete -force $work
progress "wrote $folder/pattern.png, $folder/spectrum.png and $folder/wake.png"

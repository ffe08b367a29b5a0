#!/usr/bin/env tclsh
# Model bench

set script_folder [file dirname [file normalize [info script]]]
source [file join $script_folder measure.tcl]
source [file join $script_folder model_fit.tcl]

set root [file dirname $script_folder]
set full_scale_j 15e-6
set sine_bin 127
set sine_count 4096

proc progress {message} {
    puts "model: $message"
    flush stdout
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; run this through signoff sim"
    }
    return $::env($name)
}

proc read_text {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Inline a deck's includes, relative to the file that names them
proc expand {path {depth 0}} {
    if {$depth > 4} {
        error "includes nested too deep at $path"
    }
    set folder [file dirname [file normalize $path]]
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?} $line -> name]} {
            lappend lines "* from $name" [expand [file join $folder $name] [expr {$depth + 1}]]
        } else {
            lappend lines $line
        }
    }
    return [join $lines \n]
}

# Write a block deck with the corner's header and netlist, and start ngspice
# on it in the background; finish waits for it. The block decks do not
# read each other's results, so they run side by side, one thread each.
# The title line and .end of the deck are replaced. ngspice lowers the case
# of d_cosim's sim_args, so the sequencer is linked into the run folder.
set running {}

proc launch {name deck outputs {parameters {}}} {
    set folder [setting SIGNOFF_DIR]
    set body [expand [file join $::root $deck]]
    set body [regsub {^[^\n]*\n} $body ""]
    set body [regsub -all -line {^\.end\s*$} $body ""]
    set body [string map [list {$ROOT/build/rtl/sequencer.vvp} ./sequencer.vvp] $body]
    set text "* $name for the model at [setting SIGNOFF_CORNER]\n"
    append text ".include \"[setting SIGNOFF_HEADER]\"\n.include \"[setting SIGNOFF_NETLIST]\"\n"
    append text $body \n
    dict for {key value} $parameters {
        append text ".param $key=$value\n"
    }
    append text ".end\n"
    write_text [file join $folder $name.sp] $text
    foreach output $outputs {
        file delete -force [file join $folder $output]
    }

    progress "starting $name ($deck)"
    set here [pwd]
    cd $folder
    set failed [catch {open |[list ngspice -b $name.sp >& $name.log] w} channel]
    cd $here
    if {$failed} {
        error "ngspice did not start on $name: $channel"
    }
    lappend ::running $channel
    return [dict create name $name channel $channel outputs $outputs start [clock milliseconds]]
}

# Wait for a run that launch started and check its log and outputs
proc finish {run} {
    set folder [setting SIGNOFF_DIR]
    set name [dict get $run name]
    set channel [dict get $run channel]
    set failed [catch {close $channel} message]
    set ::running [lsearch -all -inline -not -exact $::running $channel]
    set seconds [expr {([clock milliseconds] - [dict get $run start]) / 1000.0}]
    set log [file join $folder $name.log]
    set text [read_text $log]
    if {$failed} {
        error "ngspice failed on $name after $seconds s ([lindex [split $message \n] 0]); see $log"
    }
    foreach pattern {{(?m)^Error.*$} {(?mi)^.*simulation\(s\) aborted.*$} {(?mi)^.*timestep too small.*$} {(?mi)^.*no such vector.*$}} {
        if {[regexp $pattern $text found]} {
            error "ngspice on $name: $found; see $log"
        }
    }
    foreach output [dict get $run outputs] {
        if {![file exists [file join $folder $output]]} {
            error "$name wrote no $output; see $log"
        }
    }
    progress [format "%s took %.1f s" $name $seconds]
    return $text
}

# Run a block deck and wait for it
proc simulate {name deck outputs {parameters {}}} {
    return [finish [launch $name $deck $outputs $parameters]]
}

# Stop the runs still going when the bench fails
proc stop_running {} {
    foreach channel $::running {
        foreach id [pid $channel] {
            catch {exec kill $id}
        }
        catch {close $channel}
    }
    set ::running {}
}

# Read a wrdata table into columns by name
proc read_table {path} {
    set lines {}
    foreach line [split [read_text $path] \n] {
        if {[string trim $line] ne ""} {
            lappend lines [regexp -all -inline {\S+} $line]
        }
    }
    if {[llength $lines] < 3} {
        error "$path has [llength $lines] lines"
    }
    set names [lindex $lines 0]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set number 1
    foreach fields [lrange $lines 1 end] {
        incr number
        if {[llength $fields] != [llength $names]} {
            error "$path line $number has [llength $fields] fields, not [llength $names]"
        }
        foreach name $names field $fields {
            dict lappend columns $name [fit::number "$path line $number" $field]
        }
    }
    return $columns
}

proc column {columns name path} {
    if {![dict exists $columns $name]} {
        error "no column $name in $path (columns: [dict keys $columns])"
    }
    return [dict get $columns $name]
}

# Find a value that a deck echoed as "name: value"
proc echoed {text name} {
    if {![regexp -line "^$name: (\\S+)\$" $text -> value]} {
        error "the log has no line '$name: value'"
    }
    return [fit::number $name $value]
}

# Transconductor from its sweep
proc fit_transconductor {folder} {
    set path [file join $folder gm_sweep.txt]
    set columns [read_table $path]
    set voltages [column $columns v(diff) $path]
    set currents {}
    foreach p [column $columns outp $path] n [column $columns outn $path] {
        lappend currents [expr {($p - $n) / 2.0}]
    }
    return [fit::transconductor $voltages $currents [expr {2.0 * $::full_scale_j}]]
}

# Delay cell from its staircase
proc fit_cell {folder} {
    set path [file join $folder staircase.txt]
    set waves [waves::read $path]
    lassign [alive::check $waves] rail reference
    progress [format "staircase: rail %.3f V, reference %.3f V" $rail $reference]
    set options [parse_options {-warmup 3}]
    lassign [phase_samples $waves $options] edges inputs outputs
    if {[llength $inputs] < 6} {
        error "staircase: [llength $inputs] samples after the warm-up, 6 needed"
    }
    set levels [lrange $inputs 0 4]
    set previous {}
    foreach level $levels {
        if {$previous ne "" && $level <= $previous} {
            error "staircase: the input levels [join $levels {, }] A do not rise"
        }
        set previous $level
    }
    if {[lindex $levels 0] > -1.5 * $::full_scale_j || [lindex $levels end] < 1.5 * $::full_scale_j} {
        error "staircase: the input levels [join $levels {, }] A do not reach 2J"
    }
    progress "staircase: inputs [join $levels { }] A"
    progress "staircase: outputs [join [lrange $outputs 1 5] { }] A"
    return [fit::cell $levels [lrange $outputs 1 5]]
}

# Wake time constant, the slowest of the rail, reference and J
proc fit_wake {folder} {
    set path [file join $folder wake_settle.txt]
    set waves [waves::read $path]
    set times [waves::column $waves time]
    set en [waves::column $waves en]
    set edges [samples::crossings $times $en [expr {[tcl::mathfunc::max {*}$en] / 2.0}] rising]
    if {[llength $edges] != 1} {
        error "wake: en rises [llength $edges] times"
    }
    set taus {}
    foreach name {vddc vq j} {
        set tau [fit::settling_tau $times [waves::column $waves $name] [lindex $edges 0]]
        progress [format "wake: %s time constant %.1f ns" $name [expr {$tau * 1e9}]]
        lappend taus $tau
    }
    lassign [alive::check $waves] rail reference
    return [fit::worst $taus]
}

# Run the model testbench
proc run_model {name parameters arguments} {
    set folder [setting SIGNOFF_DIR]
    set plusargs {}
    dict for {key value} $parameters {
        lappend plusargs +$key=$value
    }
    set out [file join $folder $name.txt]
    file delete -force $out
    progress "running the model: $name"
    if {[catch {exec vvp -n [file join $folder model.vvp] +out=$out {*}$plusargs {*}$arguments \
            >& [file join $folder $name.log]} message]} {
        error "the model run $name failed: $message"
    }
    return $out
}

proc main {} {
    set folder [setting SIGNOFF_DIR]
    set corner [setting SIGNOFF_CORNER]
    setting SIGNOFF_HEADER
    setting SIGNOFF_NETLIST
    progress "corner $corner in $folder"

    # Link the sequencer for d_cosim
    set sequencer [file join $::root build rtl sequencer.vvp]
    if {![file exists $sequencer]} {
        error "no $sequencer; run make build"
    }
    file delete -force [file join $folder sequencer.vvp]
    file link -symbolic [file join $folder sequencer.vvp] $sequencer

    # Block runs, and the whole macro on transistors beside them; the
    # noise and staircase decks take the transconductor's source from gm
    set macro [launch macro_transmission benches/transmission.sp waves.txt]
    set wake [launch wake benches/model/wake.sp wake_settle.txt]
    set gm_log [simulate gm benches/model/gm.sp gm_sweep.txt]
    set source [dict create rsource [echoed $gm_log source_resistance_ohm] csource [echoed $gm_log source_capacitance_f]]
    if {[dict get $source rsource] <= 0 || [dict get $source csource] <= 0} {
        error "the transconductor's output admittance at 200 MHz is not a resistor and capacitor: $source"
    }
    progress [format "source: %.4g Ohm and %.4g F between iinp and iinn" [dict get $source rsource] [dict get $source csource]]
    set noise [launch noise benches/model/noise.sp {} $source]
    set staircase [launch staircase benches/model/staircase.sp staircase.txt $source]
    finish $wake
    set noise_log [finish $noise]
    finish $staircase

    # Fit the parameters
    set parameters [fit_transconductor $folder]
    set cell [fit_cell $folder]
    set parameters [dict merge $parameters [fit::per_memory $cell]]
    set impedance [echoed $noise_log node_impedance_ohm]
    set noise_v [echoed $noise_log gate_noise_v_rms]
    dict set parameters noise_a_rms [fit::sampled_noise $noise_v $impedance]
    dict set parameters wake_tau_s [fit_wake $folder]
    set fitted [dict merge $cell $parameters [dict create source_resistance_ohm [dict get $source rsource] \
        source_capacitance_f [dict get $source csource]]]
    dict for {name value} $fitted {
        progress [format "%s %.6g" $name $value]
    }

    # Whole macro on transistors
    finish $macro
    set measured [exec [info nameofexecutable] [file join $::script_folder measure.tcl] \
        transmission [file join $folder waves.txt] -warmup 3 2>@1]
    set macro_pct [fit::figure $measured error_pct]
    progress [format "macro transmission error %.4f %%" $macro_pct]

    # Build the model
    progress "compiling the model"
    if {[catch {exec iverilog -g2012 -s model_tb -o [file join $folder model.vvp] \
            [file join $::root rtl sequencer.sv] [file join $::root rtl iwavehold_model.sv] \
            [file join $::root benches model model_tb.sv] 2>@1} message]} {
        error "iverilog: $message"
    }

    # Model transmission, noiseless like the transistors' transient
    set steps [file join $folder model_steps.txt]
    write_text $steps "0 0.2\n664.5 -0.2\n"
    set path [run_model model_transmission [dict replace $parameters noise_a_rms 0] \
        [list +steps=$steps +stop_ns=1062.5]]
    set samples [fit::read_samples $path 350]
    set model_pct [fit::transmission [dict get $samples inputs] [dict get $samples outputs]]
    progress [format "model transmission error %.4f %%" $model_pct]

    # Model SNDR, 2J sine with the sampled noise
    set amplitude [expr {2.0 * $::full_scale_j / [dict get $parameters gm_s]}]
    set stop [expr {400.0 + ($::sine_count + 2) * 100.0}]
    set path [run_model model_sine $parameters [list +sine_amplitude_v=$amplitude \
        +sine_bin=$::sine_bin +sine_count=$::sine_count +noise_seed=1 +stop_ns=$stop]]
    set samples [fit::read_samples $path 400]
    set outputs [dict get $samples outputs]
    if {[llength $outputs] < $::sine_count} {
        error "model sine: [llength $outputs] samples, $::sine_count needed"
    }
    set sndr [fit::sndr_db [lrange $outputs 0 [expr {$::sine_count - 1}]] $::sine_bin]

    # Record and print
    set record "# Model parameters and figures at $corner, written by scripts/model.tcl\n"
    dict for {name value} $fitted {
        append record [format "%s %.9g\n" $name $value]
    }
    append record [format "model_error_pct %.6g\nmacro_error_pct %.6g\n" $model_pct $macro_pct]
    append record [format "agreement_pp %.6g\nsndr_db %.6g\n" [fit::agreement $model_pct $macro_pct] $sndr]
    write_text [file join $folder model_parameters.txt] $record
    progress "SNDR is an estimate: the noise comes from .noise of one memory, added at each memory step"
    dict for {name value} $fitted {
        figure $name $value
    }
    figure model_error_pct $model_pct
    figure macro_error_pct $macro_pct
    figure agreement_pp [fit::agreement $model_pct $macro_pct]
    figure sndr_db $sndr
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main} message]} {
        stop_running
        puts stderr "model: $message"
        exit 1
    }
}

# Sequencer logic benches in Icarus

namespace eval logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable sources {rtl/sequencer.sv rtl/iwavehold_model.sv}
    variable benches {logic_tb tests/logic_tb.sv logic_reset_tb tests/logic_reset_tb.sv}
    variable shown 20
}

proc logic::progress {message} {
    puts "logic: $message"
    flush stdout
}

# Read the counts from a bench log, refusing anything unexpected
proc logic::parse {text top} {
    set counts [dict create]
    set fail_lines 0
    set unknown_lines 0
    set finished 0
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {$finished} {
            error "$top: line $number follows \$finish: $line"
        }
        if {[regexp {^(failures|unknown_outputs) = ([0-9]+)$} $line -> name value]} {
            if {[dict exists $counts $name]} {
                error "$top: $name printed twice"
            }
            dict set counts $name $value
        } elseif {[string match "FAIL *" $line]} {
            incr fail_lines
        } elseif {[string match "UNKNOWN *" $line]} {
            incr unknown_lines
        } elseif {[regexp {^\S+:[0-9]+: \$finish called at [0-9]+ } $line]} {
            set finished 1
        } elseif {[string match "$top: time-out *" $line]} {
            error "$line"
        } elseif {![string match "$top: *" $line]} {
            error "$top: unparsed line $number: $line"
        }
    }
    if {!$finished} {
        error "$top: no \$finish in $number lines"
    }
    foreach name {failures unknown_outputs} {
        if {![dict exists $counts $name]} {
            error "$top: no $name count"
        }
    }
    if {[dict get $counts failures] != $fail_lines} {
        error "$top: [dict get $counts failures] failures counted but $fail_lines listed"
    }
    if {[dict get $counts unknown_outputs] != $unknown_lines} {
        error "$top: [dict get $counts unknown_outputs] unknown outputs counted but $unknown_lines listed"
    }
    return $counts
}

proc logic::read_log {path top} {
    if {![file isfile $path]} {
        error "$top: no log $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [parse $text $top]
}

# Compile one bench, run it and read its counts
proc logic::run_bench {top files directory} {
    variable shown
    foreach path $files {
        if {![file isfile $path]} {
            error "$top: missing source $path"
        }
    }
    set image [file join $directory $top.vvp]
    set log [file join $directory $top.log]
    file delete -force $image $log

    progress "compile $top"
    if {[catch {exec iverilog -g2012 -s $top -o $image {*}$files 2>@1} message]} {
        error "$top does not compile: $message"
    }
    foreach line [split $message \n] {
        if {$line ne ""} {
            progress "iverilog: $line"
        }
    }

    progress "run $top (log in $log)"
    if {[catch {exec vvp -n $image > $log 2>@1} message]} {
        error "$top: vvp failed ($message), log in $log"
    }
    set counts [read_log $log $top]

    # Show the first failures
    set channel [open $log r]
    set listed 0
    while {[gets $channel line] >= 0} {
        if {[regexp {^(FAIL|UNKNOWN) } $line]} {
            if {$listed < $shown} {
                progress "$top: $line"
            }
            incr listed
        }
    }
    close $channel
    if {$listed > $shown} {
        progress "$top: [expr {$listed - $shown}] more in $log"
    }
    return $counts
}

proc logic::main {arguments} {
    variable root
    variable sources
    variable benches
    if {[llength $arguments] != 1} {
        error "usage: tclsh scripts/logic.tcl DIRECTORY"
    }
    set directory [file normalize [lindex $arguments 0]]
    file mkdir $directory

    set failures 0
    set unknown_outputs 0
    foreach {top bench} $benches {
        set files {}
        foreach path [concat $sources [list $bench]] {
            lappend files [file join $root $path]
        }
        set counts [run_bench $top $files $directory]
        progress "$top: [dict get $counts failures] failures, [dict get $counts unknown_outputs] unknown outputs"
        incr failures [dict get $counts failures]
        incr unknown_outputs [dict get $counts unknown_outputs]
    }

    puts "failures = $failures"
    puts "unknown_outputs = $unknown_outputs"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {logic::main $argv} message]} {
        puts stderr "logic: $message"
        exit 1
    }
}

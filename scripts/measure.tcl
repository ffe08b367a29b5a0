#!/usr/bin/env tclsh
# Bench post-processing

set script_folder [file dirname [file normalize [info script]]]
foreach part {waves samples spectrum metrics alive} {
    source [file join $script_folder $part.tcl]
}

proc usage {} {
    return "usage: tclsh scripts/measure.tcl pattern|transmission|thd|offset|wake|headroom|alive|asleep|power_on FILE ?-option value ...?"
}

set figure_suffix ""

proc figure {name value} {
    puts [format "%s%s = %.6g" $name $::figure_suffix $value]
}

proc progress {message} {
    puts "measure: $message"
}

# Parse the options over their defaults
proc parse_options {arguments} {
    set options [dict create \
        phase p1b outp ioutp outn ioutn inp iinp inn iinn en en ready ready \
        fullscale 30e-6 j 15e-6 threshold {} warmup 0 before 0.2e-9 drift_from 4e-9 \
        count 32 bin 3 plus {} minus {} tolerance 1e-9 rail 0.8 reference 0.3 \
        phases {p1 p1a p1b p2 p2a p2b dump hold} settle 100e-9 suffix {} from {} to {}]
    if {[llength $arguments] % 2 != 0} {
        error "options come in pairs: $arguments"
    }
    foreach {key value} $arguments {
        set name [string trimleft $key -]
        if {[string index $key 0] ne "-" || ![dict exists $options $name]} {
            error "unknown option $key (known: -[join [dict keys $options] { -}])"
        }
        dict set options $name $value
    }
    foreach name {fullscale j warmup before drift_from count bin tolerance rail reference settle} {
        if {![string is double -strict [dict get $options $name]]} {
            error "option -$name needs a number, not '[dict get $options $name]'"
        }
    }
    foreach name {warmup count bin} {
        set value [dict get $options $name]
        if {![string is integer -strict $value] || $value < 0} {
            error "option -$name needs a whole number, not '$value'"
        }
    }
    return $options
}

# Threshold at half a column's own high level
proc threshold_of {name values given} {
    if {$given ne ""} {
        if {![string is double -strict $given]} {
            error "option -threshold needs a number, not '$given'"
        }
        return $given
    }
    set high [tcl::mathfunc::max {*}$values]
    if {$high <= 0} {
        error "$name never rises above zero, so it has no high level"
    }
    return [expr {$high / 2.0}]
}

# Sample input and output at the phase's falling edges
proc phase_samples {waves options} {
    set times [waves::column $waves time]
    set phase [waves::column $waves [dict get $options phase]]
    set threshold [threshold_of [dict get $options phase] $phase [dict get $options threshold]]
    set edges [samples::crossings $times $phase $threshold falling]
    foreach bound {from to} {
        set value [dict get $options $bound]
        if {$value ne "" && ![string is double -strict $value]} {
            error "option -$bound needs a time, not '$value'"
        }
    }
    set from [dict get $options from]
    set to [dict get $options to]
    if {$from ne "" || $to ne ""} {
        set kept {}
        foreach edge $edges {
            if {($from eq "" || $edge >= $from) && ($to eq "" || $edge <= $to)} {
                lappend kept $edge
            }
        }
        progress "[llength $kept] of [llength $edges] falling edges between [expr {$from eq {} ? {the start} : $from}] and [expr {$to eq {} ? {the end} : $to}] s"
        set edges $kept
    }
    set warmup [dict get $options warmup]
    if {[llength $edges] <= $warmup} {
        error "[llength $edges] falling edges of [dict get $options phase], none after $warmup warm-up periods"
    }
    set edges [lrange $edges $warmup end]
    progress "[llength $edges] falling edges of [dict get $options phase] after $warmup warm-up periods"
    set before [dict get $options before]
    set inputs [samples::differential $times \
        [waves::column $waves [dict get $options inp]] \
        [waves::column $waves [dict get $options inn]] $edges $before]
    set outputs [samples::differential $times \
        [waves::column $waves [dict get $options outp]] \
        [waves::column $waves [dict get $options outn]] $edges $before]
    return [list $edges $inputs $outputs]
}

# Input amplitude in uA from the differential input samples
proc input_figure {inputs} {
    figure input_ua [expr {1e6 * [metrics::peak $inputs]}]
}

# Pattern error, input amplitude and the input's drift before each sample
# The drift is the change of the input from -drift_from to -before.
proc measure_pattern {waves options} {
    lassign [phase_samples $waves $options] edges inputs outputs
    figure error_pct [metrics::pattern_error $inputs $outputs [dict get $options fullscale]]
    input_figure $inputs

    set early [dict get $options drift_from]
    if {$early <= [dict get $options before]} {
        error "option -drift_from $early must be earlier than -before [dict get $options before]"
    }
    set times [waves::column $waves time]
    set settled [samples::differential $times \
        [waves::column $waves [dict get $options inp]] \
        [waves::column $waves [dict get $options inn]] $edges $early]
    figure input_drift_pct [metrics::drift_pct $settled $inputs [dict get $options fullscale]]
}

# Take the +J sample before the sign change and the -J sample at the end
proc measure_transmission {waves options} {
    lassign [phase_samples $waves $options] edges inputs outputs
    set last [expr {[llength $inputs] - 2}]
    if {$last < 1} {
        error "transmission needs three or more samples, found [llength $inputs]"
    }
    set plus [dict get $options plus]
    if {$plus eq ""} {
        for {set k 0} {$k < $last} {incr k} {
            if {[lindex $inputs $k] > 0 && [lindex $inputs [expr {$k + 1}]] < 0} {
                set plus $k
                break
            }
        }
        if {$plus eq ""} {
            error "the input never changes from positive to negative"
        }
    }
    set minus [dict get $options minus]
    if {$minus eq ""} {
        set minus $last
    }
    foreach name {plus minus} {
        set index [set $name]
        if {![string is integer -strict $index] || $index < 0 || $index > $last} {
            error "sample -$name $index is outside 0 to $last"
        }
    }
    set input_plus [lindex $inputs $plus]
    set input_minus [lindex $inputs $minus]
    if {$input_plus <= 0 || $input_minus >= 0} {
        error "input samples $plus ($input_plus) and $minus ($input_minus) are not a +J and -J pair"
    }
    set output_plus [lindex $outputs [expr {$plus + 1}]]
    set output_minus [lindex $outputs [expr {$minus + 1}]]
    progress "input samples $plus and $minus, output samples [expr {$plus + 1}] and [expr {$minus + 1}]"
    figure input_plus_ua [expr {1e6 * $input_plus}]
    figure input_minus_ua [expr {1e6 * $input_minus}]
    figure gain [metrics::gain $input_plus $input_minus $output_plus $output_minus]
    figure error_pct [metrics::transmission_error $input_plus $input_minus $output_plus $output_minus]
}

proc measure_thd {waves options} {
    lassign [phase_samples $waves $options] edges inputs outputs
    set count [dict get $options count]
    if {[llength $outputs] < $count} {
        error "[llength $outputs] samples after the warm-up, $count needed"
    }
    figure thd_db [spectrum::thd_db [lrange $outputs 0 [expr {$count - 1}]] [dict get $options bin]]
    figure gm_thd_db [spectrum::thd_db [lrange $inputs 0 [expr {$count - 1}]] [dict get $options bin]]
    input_figure [lrange $inputs 0 [expr {$count - 1}]]
}

proc measure_offset {waves options} {
    lassign [phase_samples $waves $options] edges inputs outputs
    set sum 0.0
    foreach value $outputs {
        set sum [expr {$sum + $value}]
    }
    figure offset_pct [metrics::offset_pct [expr {$sum / [llength $outputs]}] [dict get $options j]]
}

# Wake time and the first sample against the settled output
# The buffered phase bus lags ready by the buffer delay, so a p1b edge up to
# -tolerance after ready's crossing still counts as the ready edge.
proc measure_wake {waves options} {
    set times [waves::column $waves time]
    set en [waves::column $waves [dict get $options en]]
    set ready [waves::column $waves [dict get $options ready]]
    set en_edges [samples::crossings $times $en [threshold_of [dict get $options en] $en {}] rising]
    set ready_edges [samples::crossings $times $ready [threshold_of [dict get $options ready] $ready {}] rising]
    if {[llength $en_edges] == 0} {
        error "en never rises"
    }
    if {[llength $ready_edges] == 0} {
        error "ready never rises"
    }
    set en_time [lindex $en_edges 0]
    set ready_time [lindex $ready_edges 0]
    if {$ready_time < $en_time} {
        error "ready rises at $ready_time, before en at $en_time"
    }
    figure ready_us [expr {($ready_time - $en_time) * 1e6}]

    lassign [phase_samples $waves [dict replace $options warmup 0]] edges inputs outputs
    set index -1
    set limit [expr {$ready_time + [dict get $options tolerance]}]
    for {set k 0} {$k < [llength $edges]} {incr k} {
        if {[lindex $edges $k] <= $limit} {
            set index $k
        }
    }
    if {$index < 0} {
        error "no falling edge of [dict get $options phase] at or before ready"
    }
    if {[llength $outputs] - $index < 4} {
        error "fewer than 3 samples after the ready sample to set the final value"
    }
    set final [expr {([lindex $outputs end] + [lindex $outputs end-1] + [lindex $outputs end-2]) / 3.0}]
    progress "ready sample $index at [lindex $edges $index] s, final value $final A"
    figure error_pct [metrics::final_error [lindex $outputs $index] $final]
}

# Input amplitude of a deck that prints its own margins
proc measure_headroom {waves options} {
    lassign [phase_samples $waves $options] edges inputs outputs
    input_figure $inputs
}

# Only the alive check, for decks that print their own figures
proc measure_alive {waves options} {
}

# Supply and clock of a powered-down macro
proc measure_asleep {waves options} {
    lassign [alive::supply $waves] supply edges
    progress [format "supply %.3f V, %d clock edges" $supply $edges]
}

# Supply ramp from zero with en low: no phase and not ready before en
# The supply counts as in range at 95 % of its final level, and every
# threshold is half that level.
proc measure_power_on {waves options} {
    set times [waves::column $waves time]
    set vdd [waves::column $waves vdd]
    set supply [alive::tail_mean $vdd 0.2]
    if {$supply < 1.5} {
        error [format "supply is missing: vdd ends at %.3f V, under 1.50 V" $supply]
    }
    if {[lindex $vdd 0] > 0.1 * $supply} {
        error [format "vdd starts at %.3f V, so the record has no ramp from zero" [lindex $vdd 0]]
    }
    set in_range [lindex [samples::crossings $times $vdd [expr {0.95 * $supply}] rising] 0]
    if {$in_range eq ""} {
        error "vdd never comes within 5 % of its final level"
    }
    set threshold [expr {$supply / 2.0}]

    # Clock running through the ramp
    set clock [waves::column $waves clk]
    set clock_edges [llength [samples::crossings $times $clock $threshold rising]]
    if {$clock_edges < 10} {
        error "clock is not running: $clock_edges rising edges"
    }

    # Enable held low for the settling time after the ramp
    set en [waves::column $waves [dict get $options en]]
    if {[lindex $en 0] >= $threshold} {
        error "en is high at the start of the record"
    }
    set en_time [lindex [samples::crossings $times $en $threshold rising] 0]
    if {$en_time eq ""} {
        error "en never rises"
    }
    set settle [dict get $options settle]
    if {$en_time < $in_range + $settle} {
        error [format "en rises at %.2f ns, %.2f ns after vdd is in range at %.2f ns, under %.2f ns" \
            [expr {$en_time * 1e9}] [expr {($en_time - $in_range) * 1e9}] \
            [expr {$in_range * 1e9}] [expr {$settle * 1e9}]]
    }

    # First rise of each phase and of ready
    set start ""
    set first_phase ""
    set rises [dict create]
    foreach name [concat [dict get $options phases] [list [dict get $options ready]]] {
        set values [waves::column $waves $name]
        if {[lindex $values 0] >= $threshold} {
            error "$name is high at the start of the record"
        }
        set rise [lindex [samples::crossings $times $values $threshold rising] 0]
        if {$rise ne "" && $rise < $en_time} {
            error [format "%s rises at %.2f ns, before en at %.2f ns" $name [expr {$rise * 1e9}] [expr {$en_time * 1e9}]]
        }
        dict set rises $name $rise
        if {$name in [dict get $options phases] && $rise ne "" && ($start eq "" || $rise < $start)} {
            set start $rise
            set first_phase $name
        }
    }
    if {$start eq ""} {
        error [format "no phase rises after en at %.2f ns, so the sequence never starts" [expr {$en_time * 1e9}]]
    }
    set ready_rise [dict get $rises [dict get $options ready]]
    if {$ready_rise ne "" && $ready_rise <= $start} {
        error [format "ready rises at %.2f ns, before the sequence starts at %.2f ns" [expr {$ready_rise * 1e9}] [expr {$start * 1e9}]]
    }
    progress [format "supply %.3f V, in range at %.2f ns, %d clock edges" $supply [expr {$in_range * 1e9}] $clock_edges]
    progress [format "en at %.2f ns, first phase %s at %.2f ns, every phase and ready low before" \
        [expr {$en_time * 1e9}] $first_phase [expr {$start * 1e9}]]
}

proc main {arguments} {
    if {[llength $arguments] < 2} {
        error [usage]
    }
    set arguments [lassign $arguments kind path]
    if {$kind ni {pattern transmission thd offset wake headroom alive asleep power_on}} {
        error "unknown kind $kind; [usage]"
    }
    set options [parse_options $arguments]
    set suffix [dict get $options suffix]
    if {![regexp {^[a-z0-9_]*$} $suffix]} {
        error "option -suffix takes lower-case letters, digits and underscores, not '$suffix'"
    }
    set ::figure_suffix $suffix
    progress "$kind from $path"
    set waves [waves::read $path]
    progress "[dict get $waves rows] rows of [join [dict get $waves names] { }]"
    if {$kind ni {asleep power_on}} {
        lassign [alive::check $waves [dict get $options rail] [dict get $options reference]] rail reference
        progress [format "rail %.3f V, bias reference %.3f V" $rail $reference]
    }
    measure_$kind $waves $options
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "measure: $message"
        exit 1
    }
}

#!/usr/bin/env tclsh
# Flow figures of the routed sequencer

namespace eval flow {
    variable corners {slow fast}
    variable slack_names {setup_slack_ns hold_slack_ns gating_setup_slack_ns gating_hold_slack_ns}
}

proc flow::progress {message} {
    puts "flow_report: $message"
}

proc flow::read_text {path} {
    if {![file exists $path]} {
        error "no report $path"
    }
    if {[catch {open $path r} channel]} {
        error "cannot open $path: $channel"
    }
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }
    return $text
}

# Last DRC count and last antenna check of the detailed route log
proc flow::route_log {text} {
    set drc [regexp -all -inline -line {^\[INFO DRT-\d+\]\s+Number of violations = (\S+)\.\s*$} $text]
    if {[llength $drc] == 0} {
        error "the route log has no DRC count"
    }
    set nets [regexp -all -inline -line {^\[INFO ANT-\d+\] Found (\S+) net violations\.\s*$} $text]
    if {[llength $nets] == 0} {
        error "the route log has no antenna check"
    }
    set drc [lindex $drc end]
    set nets [lindex $nets end]
    foreach {name value} [list DRC $drc antenna $nets] {
        if {![string is integer -strict $value] || $value < 0} {
            error "the route log's last $name count is '$value'"
        }
    }
    return [dict create drc $drc antenna $nets]
}

# Slack at each corner, unrouted nets and electrical violations
# Every line above the first path report must parse.
proc flow::checks {text} {
    variable corners
    variable slack_names
    set lines [split $text \n]
    if {![string match "flow checks *" [lindex $lines 0]]} {
        error "the checks report starts with '[lindex $lines 0]', not its title"
    }
    set result [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string match "====*" $line]} {
            break
        }
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^corner (\S+) (\S+) (\S+)$} $line -> corner name value]} {
            # Tcl takes Inf and NaN as numbers, so match the digits
            if {$name ni $slack_names || ![regexp {^-?\d+(\.\d+)?([eE][-+]?\d+)?$} $value]} {
                error "unparsed line $number of the checks report: '$line'"
            }
            if {[dict exists $result $corner $name]} {
                error "line $number repeats $name at corner $corner"
            }
            dict set result $corner $name $value
        } elseif {[regexp {^unrouted net \S+$} $line]} {
            continue
        } elseif {[regexp {^(unrouted_nets|max_slew_violations|max_capacitance_violations|max_fanout_violations) (\d+)$} $line -> name value]} {
            dict set result $name $value
        } else {
            error "unparsed line $number of the checks report: '$line'"
        }
    }
    foreach corner $corners {
        foreach name $slack_names {
            if {![dict exists $result $corner $name]} {
                error "the checks report has no $name at corner $corner"
            }
        }
    }
    foreach name {unrouted_nets max_slew_violations max_capacitance_violations max_fanout_violations} {
        if {![dict exists $result $name]} {
            error "the checks report has no $name line"
        }
    }
    return $result
}

# Least value of one slack over the corners
proc flow::worst {checks name} {
    variable corners
    set worst ""
    set where ""
    foreach corner $corners {
        set value [dict get $checks $corner $name]
        if {$worst eq "" || $value < $worst} {
            set worst $value
            set where $corner
        }
    }
    return [list $worst $where]
}

proc flow::figures {checks_path route_path} {
    set checks [checks [read_text $checks_path]]
    set route [route_log [read_text $route_path]]
    lassign [worst $checks setup_slack_ns] setup setup_corner
    lassign [worst $checks hold_slack_ns] hold hold_corner
    set unrouted [dict get $checks unrouted_nets]
    set electrical 0
    foreach name {max_slew_violations max_capacitance_violations max_fanout_violations} {
        incr electrical [dict get $checks $name]
    }
    progress "DRC [dict get $route drc], antenna [dict get $route antenna], unrouted $unrouted, electrical $electrical"
    progress "worst setup at $setup_corner, worst hold at $hold_corner"
    return [dict create \
        violations [expr {[dict get $route drc] + [dict get $route antenna] + $unrouted}] \
        drc_violations [dict get $route drc] \
        antenna_violations [dict get $route antenna] \
        unrouted_nets $unrouted \
        electrical_violations $electrical \
        setup_slack_ns $setup \
        hold_slack_ns $hold]
}

proc flow::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh scripts/flow_report.tcl CHECKS.rpt ROUTE.log"
    }
    set figures [figures {*}$arguments]
    dict for {name value} $figures {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $argv} message]} {
        puts stderr "flow_report: $message"
        exit 1
    }
}

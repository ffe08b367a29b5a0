#!/usr/bin/env tclsh
# Model transmission against the transmission row

proc read_text {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Take one row's bounds from a limits file
proc row_bounds {path row} {
    set text [read_text $path]
    foreach block [lrange [regexp -all -inline -indices {\[\[spec\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        set end [string first {[[} $rest]
        set body [expr {$end < 0 ? $rest : [string range $rest 0 [expr {$end - 1}]]}]
        if {[regexp -line {^name\s*=\s*"([^"]+)"} $body -> name] && $name eq $row} {
            if {![regexp -line {^min\s*=\s*(\S+)} $body -> low] || ![regexp -line {^max\s*=\s*(\S+)} $body -> high]} {
                error "row $row in $path has no min and max"
            }
            return [list $low $high]
        }
    }
    error "no row $row in $path"
}

proc main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: tclsh scripts/model_check.tcl MODEL_PARAMETERS LIMITS"
    }
    lassign $arguments record limits
    lassign [row_bounds $limits transmission] low high
    if {![regexp -line {^model_error_pct (\S+)$} [read_text $record] -> value] || ![string is double -strict $value]} {
        error "no model_error_pct in $record"
    }
    if {$value < $low || $value > $high} {
        puts "model_check: model transmission error out of limits: $value % against $low to $high %"
        exit 1
    }
    puts "model_check: model transmission error $value % within $low to $high %"
}

if {[catch {main $argv} message]} {
    puts stderr "model_check: $message"
    exit 1
}

# Flow checks after extraction

set report_path $::env(REPORTS_DIR)/6_flow_checks.rpt
set channel [open $report_path w]
puts $channel "flow checks on the routed sequencer, extracted parasitics, derated"

# Worst slack at each corner, over every path group
foreach corner $::env(CORNERS) {
    foreach {figure delay} {setup_slack_ns max hold_slack_ns min} {
        set worst ""
        foreach path_end [find_timing_paths -path_delay $delay -scenes $corner \
                              -group_path_count 1 -sort_by_slack] {
            set slack [sta::format_time [$path_end slack] 4]
            if {$worst eq "" || $slack < $worst} {
                set worst $slack
            }
        }
        if {$worst eq ""} {
            close $channel
            error "no $delay paths at corner $corner"
        }
        puts $channel "corner $corner $figure $worst"
    }
}

# Gating checks on the AND at the clk pin
set clock_pins [get_pins -of_objects [get_nets clk] -filter "direction == input"]
if {[llength $clock_pins] != 1} {
    close $channel
    error "clk reaches [llength $clock_pins] cell inputs"
}
set gate [get_cells -of_objects $clock_pins]
set enable_pins {}
foreach pin [get_pins -of_objects $gate -filter "direction == input"] {
    if {[get_full_name $pin] ne [get_full_name $clock_pins]} {
        lappend enable_pins $pin
    }
}
foreach corner $::env(CORNERS) {
    foreach {figure delay} {gating_setup_slack_ns max gating_hold_slack_ns min} {
        set worst ""
        foreach path_end [find_timing_paths -path_delay $delay -scenes $corner -to $enable_pins] {
            if {[$path_end is_gated_clock]} {
                set slack [sta::format_time [$path_end slack] 4]
                if {$worst eq "" || $slack < $worst} {
                    set worst $slack
                }
            }
        }
        if {$worst eq ""} {
            close $channel
            error "no clock gating check on [get_full_name $gate] at corner $corner"
        }
        puts $channel "corner $corner $figure $worst"
    }
}

# Nets with pins but no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        puts $channel "unrouted net [$net getName]"
        incr unrouted
    }
}
puts $channel "unrouted_nets $unrouted"

# Electrical limits
puts $channel "max_slew_violations [sta::max_slew_violation_count]"
puts $channel "max_capacitance_violations [sta::max_capacitance_violation_count]"
puts $channel "max_fanout_violations [sta::max_fanout_violation_count]"
close $channel

# Worst paths at each corner
foreach corner $::env(CORNERS) {
    set file [open $report_path a]
    puts $file "\n==== corner $corner"
    close $file
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded \
        -fields {slew cap input net fanout} >> $report_path
    report_check_types -scenes $corner -recovery -removal -clock_gating_setup \
        -clock_gating_hold -max_slew -max_capacitance >> $report_path
}
puts "final_checks: wrote $report_path"

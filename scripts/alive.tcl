# Macro alive check

namespace eval alive {}

# Mean of the last share of a column
proc alive::tail_mean {values share} {
    set count [llength $values]
    if {$count == 0} {
        error "alive: empty column"
    }
    set first [expr {min($count - 1, int(floor($count * (1.0 - $share))))}]
    set tail [lrange $values $first end]
    set sum 0.0
    foreach value $tail {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $tail]}]
}

# Stop on a dead rail or bias
# The wake record starts powered down, so only the end of a record counts.
proc alive::check {waves {rail_min 0.8} {reference_min 0.3} {share 0.2}} {
    set rail [tail_mean [waves::column $waves vddc] $share]
    set reference [tail_mean [waves::column $waves vq] $share]
    if {$rail < $rail_min} {
        error [format "composite rail is dead: vddc averages %.3f V at the end of the record, under %.2f V" $rail $rail_min]
    }
    if {$reference < $reference_min} {
        error [format "bias reference is dead: vq averages %.3f V at the end of the record, under %.2f V" $reference $reference_min]
    }
    return [list $rail $reference]
}

# Stop on a missing supply or a stopped clock while powered down
proc alive::supply {waves {supply_min 1.5} {edges_min 10}} {
    set supply [tail_mean [waves::column $waves vdd] 1.0]
    if {$supply < $supply_min} {
        error [format "supply is missing: vdd averages %.3f V, under %.2f V" $supply $supply_min]
    }
    set clock [waves::column $waves clk]
    set high [tcl::mathfunc::max {*}$clock]
    set edges [llength [samples::crossings [waves::column $waves time] $clock [expr {$high / 2.0}] rising]]
    if {$high < $supply_min || $edges < $edges_min} {
        error [format "clock is not running: %d rising edges up to %.3f V" $edges $high]
    }
    return [list $supply $edges]
}

#!/usr/bin/env tclsh
# Transconductor offset by device group
#
# Usage: tclsh sweeps/offset_contributions.tcl ?SEEDS? ?FOLDER? ?GROUP ...?
# Runs the transconductor with its own bias, rail and cmfb at tt with the
# kit's mismatch models, and gives mismatch to one device group at a time:
# every other device gets mult=1e12, which scales its mismatch to nothing.
# Prints three sigma of the differential output at zero input, in % of J.
# Needs the block netlists of make netlists.

set seeds [expr {[llength $argv] > 0 ? [lindex $argv 0] : 20}]
set folder [expr {[llength $argv] > 1 ? [lindex $argv 1] : "build/offset_contributions"}]
set root [file dirname [file dirname [file normalize [info script]]]]
set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set j 15e-6

# device groups of the transconductor, by instance name
set groups {
    tails            {XMTA XMTB}
    followers        {XMSA XMSB}
    sense_mirrors    {XMXA XMXB XMNA XMNB}
    gain_loads       {XMGA XMGB}
    output_sinks     {XMKA XMKB}
    in_loop          {XMIA XMIB XMEA XMEB}
    references       {XMBD XMBM XMBE XMPD XMPU XMPO XMNO XMRP XMRX XMRS XMRN XRR}
    degeneration     {XRD}
    all              *
}

proc progress {message} {
    puts "offset_contributions: $message"
    flush stdout
}

proc read_file {path} {
    if {![file exists $path]} {
        error "no netlist $path: run make netlists first"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Give every device outside the kept names mult=1e12
proc without_mismatch {text keep} {
    set out {}
    set current {}
    foreach line [split $text \n] {
        if {[regexp {^(X\S+)\s} $line -> name]} {
            set current $name
        }
        set kept [expr {$keep eq "*" || $current in $keep}]
        if {!$kept} {
            set line [string map {{mult=1 } {mult=1e12 }} $line]
        }
        lappend out $line
    }
    return [join $out \n]
}

file mkdir $folder
foreach block {bias rail_regulator cmfb} {
    write_file [file join $folder $block.spice] \
        [without_mismatch [read_file [file join $root build xschem $block.spice]] {}]
}
set transconductor [read_file [file join $root build xschem transconductor.spice]]

set deck_head "* transconductor offset at zero input
.lib $pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt_mm
.include transconductor.spice
.include bias.spice
.include rail_regulator.spice
.include cmfb.spice
vsupply vdd 0 1.8
ven en 0 1.8
vmixp vcm vinp 0
vmixn vcm vinn 0
xbias vdd 0 en ib_gm ib_cm ib_reg ij bias
xreg vdd 0 vddc vq ib_reg ij en rail_regulator
vhold hold 0 0
vhold_b hold_b 0 1.8
xgm vdd 0 vinp vinn gmp gmn cm_ctl ib_gm en vcm transconductor
xcm vdd 0 iinp iinn vq cm_ctl ib_cm en hold hold_b cmfb
vgmp gmp iinp 0
vgmn gmn iinn 0
xloadpn iinp iinp 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1
xloadpp iinp iinp vddc vddc sky130_fd_pr__pfet_01v8_lvt L=1 W=24 nf=1
xloadnn iinn iinn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1
xloadnp iinn iinn vddc vddc sky130_fd_pr__pfet_01v8_lvt L=1 W=24 nf=1
.control
op
let offset = (i(vgmp) - i(vgmn))/2
print offset
.endc
.end
"

set chosen [lrange $argv 2 end]
foreach group $chosen {
    if {![dict exists $groups $group]} {
        error "unknown group $group (known: [dict keys $groups])"
    }
}

set results {}
foreach {group names} $groups {
    if {[llength $chosen] > 0 && $group ni $chosen} {
        continue
    }
    set run [file join $folder $group]
    file mkdir $run
    write_file [file join $run transconductor.spice] [without_mismatch $transconductor $names]
    foreach block {bias rail_regulator cmfb} {
        file copy -force [file join $folder $block.spice] [file join $run $block.spice]
    }
    write_file [file join $run offset.sp] $deck_head
    set values {}
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        write_file [file join $run .spiceinit] "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset rndseed=$seed\n"
        set log [exec sh -c "cd [list $run] && ngspice -b offset.sp 2>&1"]
        if {![regexp -line {^offset = (\S+)} $log -> value] || ![string is double -strict $value]} {
            error "group $group, seed $seed: no offset in the ngspice log"
        }
        lappend values $value
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($seeds)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($seeds - 1))}]
    set percent [expr {300.0 * $sigma / $j}]
    progress [format "%-15s sigma %.3f uA, three sigma %.2f %% of J" $group [expr {1e6 * $sigma}] $percent]
    lappend results $group $percent
}
foreach {group percent} $results {
    puts [format "%s = %.2f" $group $percent]
}

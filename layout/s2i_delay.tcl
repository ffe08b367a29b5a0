# s2i_delay layout

set output [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $output

# Work in Magic internal units of 5 nm
units internal
snap internal
cellname rename (UNNAMED) scratch
load scratch
box values 0 0 0 0

# Grid
set stub_width 46
set pad 64
set via1_size 52
set via2_size 56
set track_pitch 132
set trunk_pitch 180
set trunk_width 80
set link_pitch 240
set row_margin 100
set element_gap 120
set port_order {iinp iinn ioutp ioutn vddc vq vss p1 p1_b p1a p1a_b p1b p1b_b p2 p2_b p2a p2a_b p2b p2b_b dump dump_b}

# Side of a stored NMOS gate's hold capacitor in um, as in the schematic
set hold_size 8.4

proc rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

set scratch_count 0
proc scratch_name {} {
    global scratch_count
    incr scratch_count
    return scratch$scratch_count
}

proc bbox_of {layer} {
    select clear
    select area $layer
    set result [select bbox]
    select clear
    return $result
}

# Device cells from the kit generators, measured once
array set cells {}
proc device_cell {model width length gate} {
    global cells
    set key [list $model $width $length $gate]
    if {[info exists cells($key)]} {
        return $cells($key)
    }
    set top [expr {$gate eq "up"}]
    set before [cellname list allcells]
    load scratch
    box values 0 0 0 0
    magic::gencell sky130::$model [scratch_name] w $width l $length nf 1 guard 0 \
        topc $top botc [expr {!$top}] full_metal 1
    set name {}
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0 && [string match ${model}_* $cell]} {
            set name $cell
        }
    }
    if {$name eq {}} {
        error "no new cell for $key"
    }
    load $name
    select top cell
    set contact [expr {[string match *nfet* $model] ? "ndiffc" : "pdiffc"}]
    set cells($key) [dict create name $name gate [bbox_of polycont] \
        diffusion [bbox_of $contact] metal [bbox_of metal1] \
        half [expr {round($length * 100) + 58}]]
    load scratch
    return $cells($key)
}

# MIM capacitors from the kit generator, one cell per size
array set mim_cells {}
proc mim_def {size} {
    global mim_cells
    if {[info exists mim_cells($size)]} {
        return $mim_cells($size)
    }
    set before [cellname list allcells]
    load scratch
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 [scratch_name] w $size l $size
    foreach cell [cellname list allcells] {
        if {[lsearch -exact $before $cell] < 0 && [string match sky130_fd_pr__cap_mim_m3_1_* $cell]} {
            set mim_cells($size) $cell
        }
    }
    if {![info exists mim_cells($size)]} {
        error "no new cell for a $size um MIM"
    }
    return $mim_cells($size)
}

# Elements of a row
# A terminal is {net x_offset y_offset direction}: a stub runs from that
# point up or down to the net's track.
proc mos {model width length gate drain gate_net source {tie 0}} {
    set cell [device_cell $model $width $length $gate]
    lassign [dict get $cell gate] gx1 gy1 gx2 gy2
    lassign [dict get $cell diffusion] dx1 dy1 dx2 dy2
    set other [expr {$gate eq "up" ? "down" : "up"}]
    set middle [expr {($dy1 + $dy2) / 2}]
    set terminals [list \
        [list $source [expr {$dx1 + 17}] $middle $other] \
        [list $drain [expr {$dx2 - 17}] $middle $other] \
        [list $gate_net [expr {($gx1 + $gx2) / 2}] [expr {($gy1 + $gy2) / 2}] $gate]]
    lassign [dict get $cell metal] mx1 my1 mx2 my2
    return [dict create kind mos cell [dict get $cell name] half [dict get $cell half] \
        terminals $terminals low $my1 high $my2 tie $tie geometry $cell gate $gate]
}

proc nmos {width length gate drain gate_net source} {
    mos sky130_fd_pr__nfet_01v8_lvt $width $length $gate $drain $gate_net $source
}

proc pmos {width length gate drain gate_net source} {
    mos sky130_fd_pr__pfet_01v8_lvt $width $length $gate $drain $gate_net $source
}

proc nmos_dummy {width length gate net} {
    mos sky130_fd_pr__nfet_01v8_lvt $width $length $gate $net $net $net 1
}

proc pmos_dummy {width length gate net} {
    mos sky130_fd_pr__pfet_01v8_lvt $width $length $gate $net $net $net 1
}

proc tap {kind net direction} {
    dict create kind $kind half 41 terminals [list [list $net 0 0 $direction]] low -116 high 116
}

# The terminals leave on the side of the row's stubs, below the plate in a
# PMOS row and above it in an NMOS row. A MIM larger than 7 um is moved
# away from that side by its extra size, so that the plate's edge and the
# terminal vias stay where the 7 um cell has them.
proc mim {top bottom {size 7} {direction down}} {
    set rise [expr {round(($size - 7) * 100)}]
    set sign [expr {$direction eq "up" ? 1 : -1}]
    set far [expr {740 + 2 * $rise}]
    dict create kind mim cell [mim_def $size] half [expr {1036 + $rise}] \
        shift [expr {-$sign * $rise}] sign $sign \
        terminals [list [list $top -300 [expr {$sign * 1280}] $direction] \
            [list $bottom 300 [expr {$sign * 1280}] $direction]] \
        low [expr {$sign > 0 ? -$far : -1330}] high [expr {$sign > 0 ? 1330 : $far}]
}

# Memory rows
# The coarse and fine composites of both sides share one array, each split
# in two halves in the order C+ F- C- F+ F+ C- F- C+.
proc memory_rows {memory coarse fine} {
    set m [string tolower $memory]
    set order {{c p} {f n} {c n} {f p} {f p} {c n} {f n} {c p}}
    set nrow [list [tap ptap vss down] [nmos_dummy 4 1 up vss]]
    set prow [list [tap ntap vddc up] [pmos_dummy 12 1 down vddc]]
    foreach item $order {
        lassign $item kind side
        append_items nrow [nmos 4 1 up x$m$side g${kind}n$m$side vss]
        append_items prow [pmos 12 1 down x$m$side g${kind}p$m$side vddc]
    }
    append_items nrow [nmos_dummy 4 1 up vss] [tap ptap vss down]
    append_items prow [pmos_dummy 12 1 down vddc] [tap ntap vddc up]

    # Coupling devices
    foreach side {p n} other {n p} {
        foreach kind {c f} {
            append_items nrow [nmos 4 1 up x$m$other g${kind}n$m$side x$m$other]
            append_items prow [pmos 12 1 down x$m$other g${kind}p$m$side x$m$other]
        }
    }
    append_items nrow [tap ptap vss down]
    append_items prow [tap ntap vddc up]

    # Path switches, then gate switches, dummies and park switches
    # Keep the tap node y inside the memory's middle channel. With the path
    # switches in a row of their own, the tap node's wiring moved the
    # transmission error at ff_hot by more than 1 %.
    foreach side {p n} {
        foreach spec [path_switches $memory $side] {
            lassign $spec drain gate source
            append_items nrow [nmos 4 0.15 down $drain $gate $source]
        }
        append_items nrow [tap ptap vss down]
        foreach kind {c f} phase [list $coarse $fine] {
            foreach half {n p} {
                set node g$kind$half$m$side
                append_items nrow [nmos 0.84 0.15 down $node $phase y$m$side]
                append_items nrow [nmos 0.42 0.15 down $node ${phase}_b $node]
            }
        }
        append_items nrow [nmos 0.84 0.15 down gfn$m$side $coarse vq]
        append_items nrow [nmos 0.84 0.15 down gfp$m$side $coarse vq]
        append_items nrow [tap ptap vss down]
    }

    # Hold capacitors of the stored NMOS gates at the end of the switch row
    foreach side {p n} {
        foreach kind {c f} {
            append_items nrow [mim g${kind}n$m$side vss $::hold_size up]
        }
    }

    # Stored-gate capacitors beside the PMOS array
    foreach side {p n} {
        foreach kind {c f} {
            append_items prow [mim g${kind}p$m$side vddc]
        }
    }
    return [list $nrow $prow]
}

proc append_items {listname args} {
    upvar 1 $listname items
    foreach item $args {
        lappend items $item
    }
}

# Signal path and matching switches of each memory
proc path_switches {memory side} {
    if {$memory eq "A"} {
        return [list [list ya$side p1 iin$side] [list xa$side p1 ya$side]]
    }
    return [list [list yb$side p2 xa$side] [list mb$side p2 yb$side] \
        [list xb$side p2 mb$side] [list iout$side p1 xb$side]]
}

# Dump switches and composites
proc dump_rows {} {
    set nrow [list [tap ptap vss down]]
    set prow [list [tap ntap vddc up]]
    foreach side {p n} {
        append_items nrow [nmos 4 0.15 down xd$side dump iin$side] [tap ptap vss down]
    }
    foreach dump {p n n p} {
        append_items nrow [nmos 4 1 down xd$dump xd$dump vss]
        append_items prow [pmos 12 1 down xd$dump xd$dump vddc]
    }
    append_items nrow [tap ptap vss down]
    append_items prow [tap ntap vddc up]
    return [list $nrow $prow]
}

# Rows from the bottom: memory A, memory B, dump
# Every memory row carries its memory's MIMs at its end.
set rows {}
lassign [memory_rows A p1a p1b] nrow prow
lappend rows [dict create elements $nrow well 0] [dict create elements $prow well 1]
lassign [memory_rows B p2a p2b] nrow prow
lappend rows [dict create elements $nrow well 0] [dict create elements $prow well 1]
lassign [dump_rows] nrow prow
lappend rows [dict create elements $nrow well 0] [dict create elements $prow well 1]
set row_count [llength $rows]
puts "s2i_delay: $row_count rows"

# Channel contents
# Channel k lies under row k: its lower half takes the up stubs of row
# k-1, its upper half the down stubs of row k. Each half holds one met2
# track per net, reached by met1 stubs. Nets that leave a channel run on
# met3 trunks in a spine on the left, and a net in both halves of one
# channel is linked on met1 at the right.
for {set k 0} {$k <= $row_count} {incr k} {
    set halves($k,0) {}
    set halves($k,1) {}
}
for {set r 0} {$r < $row_count} {incr r} {
    foreach element [dict get [lindex $rows $r] elements] {
        foreach terminal [dict get $element terminals] {
            lassign $terminal net dx dy direction
            if {$direction eq "up"} {
                set key "[expr {$r + 1}],0"
            } else {
                set key "$r,1"
            }
            if {[lsearch -exact $halves($key) $net] < 0} {
                lappend halves($key) $net
            }
        }
    }
}

# Nets that leave a channel, and every port, get a trunk
array set channels_of {}
for {set k 0} {$k <= $row_count} {incr k} {
    foreach net [lsort -unique [concat $halves($k,0) $halves($k,1)]] {
        lappend channels_of($net) $k
    }
}
set trunk_nets $port_order
foreach net [lsort [array names channels_of]] {
    if {[llength $channels_of($net)] > 1 && [lsearch -exact $trunk_nets $net] < 0} {
        lappend trunk_nets $net
    }
}
set index 0
foreach net $trunk_nets {
    set trunk_x($net) [expr {100 + $index * $trunk_pitch}]
    incr index
}
set row_left [expr {100 + $index * $trunk_pitch + 200}]

# Row widths and the link column start
set row_right $row_left
for {set r 0} {$r < $row_count} {incr r} {
    set x $row_left
    set placed {}
    foreach element [dict get [lindex $rows $r] elements] {
        set half [dict get $element half]
        dict set element x [expr {$x + $half}]
        lappend placed $element
        set x [expr {$x + 2 * $half + $element_gap}]
    }
    dict set rows_placed($r) elements $placed
    set row_right [expr {max($row_right, $x)}]
}

# Lift the switches of an NMOS row to the row's top
# The hold capacitors set the row's height, and a gate switch at the
# middle of the row ran its tap-node and stored-gate stubs side by side,
# 0.2 um apart, for 7 um before they reached the channel. Those 1.5 to
# 2.2 fF passed the tap node's jump, when p1 or p2 falls, onto the held
# gates.
for {set r 0} {$r < $row_count} {incr r} {
    set well [dict get [lindex $rows $r] well]
    set top 0
    foreach element [dict get $rows_placed($r) elements] {
        set top [expr {max($top, [dict get $element high])}]
    }
    set placed {}
    foreach element [dict get $rows_placed($r) elements] {
        set lift 0
        if {!$well && [dict get $element kind] eq "mos" && [dict get $element gate] eq "down"} {
            set lift [expr {$top - [dict get $element high]}]
        }
        dict set element lift $lift
        lappend placed $element
    }
    dict set rows_placed($r) elements $placed
}
set link_left [expr {$row_right + 200}]

# Channel order: taps, shield, stored gates, shield, the rest
# A held NMOS gate carries about 220 fF, so a fF of coupling from a net
# that moves 0.1 V while it holds (the input, or a drain or tap of either
# memory) moves its current by about 0.3 % of full scale. The tap nodes
# lie next to the row so that their stubs stay short, and two vss shield
# tracks keep the stored gates away from every other track.
proc stored_gate {net} {
    regexp {^g[cf][np][ab][pn]$} $net
}

for {set k 0} {$k <= $row_count} {incr k} {
    foreach half {0 1} {
        set supplies {}
        set taps {}
        set stored {}
        set others {}
        foreach net $halves($k,$half) {
            if {$net in {vss vddc}} {
                lappend supplies $net
            } elseif {[stored_gate $net]} {
                lappend stored $net
            } elseif {[regexp {^y[ab][pn]$} $net]} {
                lappend taps $net
            } else {
                lappend others $net
            }
        }
        if {[llength $stored] == 0} {
            continue
        }
        set order [concat $supplies $taps]
        if {[llength $taps] > 0} {
            lappend order shield_taps
        }
        lappend order {*}$stored
        if {[llength $others] > 0} {
            lappend order shield
        }
        set halves($k,$half) [concat $order $others]
    }
}

# Vertical placement, bottom up
set y 0
for {set k 0} {$k <= $row_count} {incr k} {
    set y [expr {$y + $row_margin}]
    foreach half {0 1} {
        set index 0
        set previous {}
        foreach net $halves($k,$half) {

            # Twin tap nodes lie apart in x, so they share one track height
            # and their stubs have equal lengths
            if {[regexp {^(y[ab])([pn])$} $net -> stem side] && $previous eq "$stem[string map {p n n p} $side]"} {
                set track($k,$half,$net) $track($k,$half,$previous)
                set previous {}
                continue
            }
            set track($k,$half,$net) [expr {$y + $index * $track_pitch + $pad / 2}]
            set previous $net
            incr index
        }
        set y [expr {$y + max(1, $index) * $track_pitch}]
    }
    if {$k == $row_count} {
        break
    }
    set low 0
    set high 0
    foreach element [dict get $rows_placed($k) elements] {
        set low [expr {min($low, [dict get $element low])}]
        set high [expr {max($high, [dict get $element high])}]
    }
    set row_y($k) [expr {$y + $row_margin - $low}]
    set y [expr {$row_y($k) + $high + $row_margin}]
}
set cell_top [expr {$y + $row_margin}]

# Place the devices
load s2i_delay
set placed_count 0
for {set r 0} {$r < $row_count} {incr r} {
    set ry $row_y($r)
    set well_left {}
    set well_right {}
    foreach element [dict get $rows_placed($r) elements] {
        set x [dict get $element x]
        set kind [dict get $element kind]
        switch $kind {
            mos {
                set my [expr {$ry + [dict get $element lift]}]
                box values $x $my $x $my
                getcell [dict get $element cell] child 0 0
                incr placed_count
            }
            mim {
                set my [expr {$ry + [dict get $element shift]}]
                box values $x $my $x $my
                getcell [dict get $element cell] child 0 0
                incr placed_count
            }
            ptap {
                rect psubdiff [expr {$x - 41}] [expr {$ry - 124}] [expr {$x + 41}] [expr {$ry + 124}]
                rect psubdiffcont [expr {$x - 17}] [expr {$ry - 100}] [expr {$x + 17}] [expr {$ry + 100}]
            }
            ntap {
                rect nsubdiff [expr {$x - 41}] [expr {$ry - 124}] [expr {$x + 41}] [expr {$ry + 124}]
                rect nsubdiffcont [expr {$x - 17}] [expr {$ry - 100}] [expr {$x + 17}] [expr {$ry + 100}]
            }
        }
        if {$kind in {ptap ntap}} {
            rect locali [expr {$x - 17}] [expr {$ry - 116}] [expr {$x + 17}] [expr {$ry + 116}]
            rect viali [expr {$x - 17}] [expr {$ry - 100}] [expr {$x + 17}] [expr {$ry + 100}]
            rect metal1 [expr {$x - 23}] [expr {$ry - 112}] [expr {$x + 23}] [expr {$ry + 112}]
        }
        if {$kind ne "mim"} {
            if {$well_left eq {}} {
                set well_left [expr {$x - [dict get $element half]}]
            }
            set well_right [expr {$x + [dict get $element half]}]
            set well_low [expr {$ry + [dict get $element low]}]
        }

        # Tie a dummy's gate to its source
        if {$kind eq "mos" && [dict get $element tie]} {
            set geometry [dict get $element geometry]
            lassign [dict get $geometry gate] gx1 gy1 gx2 gy2
            lassign [dict get $geometry diffusion] dx1 dy1 dx2 dy2
            set sx [expr {$x + $dx1 + 17}]
            set gx [expr {$x + ($gx1 + $gx2) / 2}]
            if {[dict get $element gate] eq "up"} {
                rect metal1 [expr {$sx - 23}] [expr {$ry + $dy2 - 40}] $gx [expr {$ry + $gy2}]
            } else {
                rect metal1 [expr {$sx - 23}] [expr {$ry + $gy1}] $gx [expr {$ry + $dy1 + 40}]
            }
        }

        # Capacitor terminals to met1
        # The top plate's via3 sits 1.3 um beyond the plate, because the kit
        # keeps unrelated met3 1.2 um from a bottom plate and 1.34 um from capm.
        if {$kind eq "mim"} {
            set sign [dict get $element sign]
            foreach {dx top} {-300 1 300 0} {
                set cx [expr {$x + $dx}]
                if {$top} {
                    rect metal4 [expr {$cx - 40}] [expr {$ry + $sign * 600}] [expr {$cx + 40}] [expr {$ry + $sign * 1080}]
                    square via3 $cx [expr {$ry + $sign * 1040}] 64
                    rect metal3 [expr {$cx - 40}] [expr {$ry + $sign * 1000}] [expr {$cx + 40}] [expr {$ry + $sign * 1200}]
                } else {
                    rect metal3 [expr {$cx - 40}] [expr {$ry + $sign * 700}] [expr {$cx + 40}] [expr {$ry + $sign * 1200}]
                }
                square via2 $cx [expr {$ry + $sign * 1160}] $via2_size
                rect metal2 [expr {$cx - 32}] [expr {$ry + $sign * 1120}] [expr {$cx + 32}] [expr {$ry + $sign * 1312}]
                square via1 $cx [expr {$ry + $sign * 1280}] $via1_size
                square metal1 $cx [expr {$ry + $sign * 1280}] $pad
            }
        }
    }

    # One n-well over the PMOS row
    if {[dict get [lindex $rows $r] well]} {
        set high 0
        set low 0
        foreach element [dict get $rows_placed($r) elements] {
            if {[dict get $element kind] ne "mim"} {
                set low [expr {min($low, [dict get $element low])}]
                set high [expr {max($high, [dict get $element high])}]
            }
        }
        rect nwell [expr {$well_left - 100}] [expr {$ry + $low - 100}] [expr {$well_right + 100}] [expr {$ry + $high + 100}]
    }
}
puts "s2i_delay: placed $placed_count devices"

# Stubs and track pads
array set track_x {}
for {set r 0} {$r < $row_count} {incr r} {
    set ry $row_y($r)
    foreach element [dict get $rows_placed($r) elements] {
        set x [dict get $element x]
        foreach terminal [dict get $element terminals] {
            lassign $terminal net dx dy direction
            if {$direction eq "up"} {
                set key "[expr {$r + 1}],0,$net"
            } else {
                set key "$r,1,$net"
            }
            set ty $track($key)
            set sx [expr {$x + $dx}]
            set sy [expr {$ry + [dict get $element lift] + $dy}]
            rect metal1 [expr {$sx - $stub_width / 2}] $sy [expr {$sx + $stub_width / 2}] $ty
            square metal1 $sx $ty $pad
            square via1 $sx $ty $via1_size
            lappend track_x($key) $sx
        }
    }
}

# Tap posts
# Each tap of an NMOS row under a shielded channel rises on met1 to the
# upper shield, so that the stubs on either side of it do not see each
# other. A tap stands between each group of switches.
for {set r 0} {$r < $row_count} {incr r} {
    set k [expr {$r + 1}]
    if {![info exists track($k,0,shield)]} {
        continue
    }
    set ty $track($k,0,shield)
    foreach element [dict get $rows_placed($r) elements] {
        if {[dict get $element kind] ne "ptap"} {
            continue
        }
        set x [dict get $element x]
        rect metal1 [expr {$x - $stub_width / 2}] [expr {$row_y($r) + 112}] [expr {$x + $stub_width / 2}] $ty
        square metal1 $x $ty $pad
        square via1 $x $ty $via1_size
    }
}

# Tracks, trunk joins and links
array set trunk_y {}
set link_index 0
for {set k 0} {$k <= $row_count} {incr k} {
    set both {}
    foreach net $halves($k,0) {
        if {![string match shield* $net] && [lsearch -exact $halves($k,1) $net] >= 0 && ![info exists trunk_x($net)]} {
            lappend both $net
            set link_x($k,$net) [expr {$link_left + $link_index * $link_pitch}]
            incr link_index
        }
    }
    foreach half {0 1} {
        set half_right 0
        set crossing {}
        foreach net $halves($k,$half) {
            if {[string match shield* $net]} {
                continue
            }
            set xs [lsort -integer $track_x($k,$half,$net)]
            set right [lindex $xs end]
            if {[info exists link_x($k,$net)]} {
                set right $link_x($k,$net)
            }
            set half_right [expr {max($half_right, $right)}]
            if {[lsearch -exact $halves($k,$half) shield] >= 0 && [lsearch -exact $halves($k,$half) $net] > [lsearch -exact $halves($k,$half) shield]} {
                lappend crossing {*}$xs
            }
        }
        foreach net $halves($k,$half) {
            set key "$k,$half,$net"
            set ty $track($key)

            # Shield from the vss trunk to the half's last pad or link
            if {[string match shield* $net]} {
                square via2 $trunk_x(vss) $ty $via2_size
                lappend trunk_y(vss) $ty
                rect metal2 [expr {$trunk_x(vss) - 60}] [expr {$ty - $pad / 2}] [expr {$half_right + 60}] [expr {$ty + $pad / 2}]
                continue
            }
            set xs [lsort -integer $track_x($key)]
            set left [lindex $xs 0]
            set right [lindex $xs end]

            # Join close pads of one net
            foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
                if {$b - $a < $pad + 40} {
                    rect metal1 $a [expr {$ty - $pad / 2}] $b [expr {$ty + $pad / 2}]
                }
            }
            if {[info exists trunk_x($net)]} {
                set left $trunk_x($net)
                square via2 $left $ty $via2_size
                lappend trunk_y($net) $ty
            }
            if {[info exists link_x($k,$net)]} {
                set right $link_x($k,$net)
                square metal1 $right $ty $pad
                square via1 $right $ty $via1_size
            }

            # Run each stored gate over every stub that rises past it, so that twins cross the same stubs
            # and see the input and the drains of both sides alike
            if {[stored_gate $net] && [llength $crossing] > 0} {
                set left [tcl::mathfunc::min $left {*}$crossing]
                set right [tcl::mathfunc::max $right {*}$crossing]
            }

            # Stop if two tracks at one height come closer than a pad
            if {![info exists spans($ty)]} {
                set spans($ty) {}
            }
            foreach span $spans($ty) {
                lassign $span other other_left other_right
                if {$left < $other_right + 120 + $pad && $right + 120 + $pad > $other_left} {
                    error "tracks of $net and $other share a height and overlap"
                }
            }
            lappend spans($ty) [list $net $left $right]
            rect metal2 [expr {$left - 60}] [expr {$ty - $pad / 2}] [expr {$right + 60}] [expr {$ty + $pad / 2}]
        }
    }
    foreach net $both {
        set lx $link_x($k,$net)
        rect metal1 [expr {$lx - $stub_width / 2}] $track($k,0,$net) [expr {$lx + $stub_width / 2}] $track($k,1,$net)
    }
}
set link_right [expr {$link_left + $link_index * $link_pitch + 100}]

# Trunks
foreach net $trunk_nets {
    set x $trunk_x($net)

    # A port that no device uses still gets its labelled trunk
    if {![info exists trunk_y($net)]} {
        set trunk_y($net) [expr {$row_margin + 60}]
    }
    set ys [lsort -integer $trunk_y($net)]
    set low [expr {[lindex $ys 0] - 60}]
    set high [expr {max([lindex $ys end] + 60, $low + 400)}]
    rect metal3 [expr {$x - $trunk_width / 2}] $low [expr {$x + $trunk_width / 2}] $high
    set trunk_span($net) [list $low $high]
}

# Port labels on the trunks
set index 1
foreach net $port_order {
    set x $trunk_x($net)
    lassign $trunk_span($net) low high
    box values [expr {$x - $trunk_width / 2}] $low [expr {$x + $trunk_width / 2}] [expr {$low + 200}]
    label $net c metal3
    port make $index
    incr index
}

# Write the cell
box values 0 0 $link_right $cell_top
puts "s2i_delay: [expr {$link_right / 200.0}] um x [expr {$cell_top / 200.0}] um"
gds write $output/s2i_delay.gds
puts "s2i_delay: wrote $output/s2i_delay.gds"
quit -noprompt

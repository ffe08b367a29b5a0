#!/usr/bin/env tclsh
# Delay cell device table

source [file join [file dirname [info script]] tables schematic.tcl]

begin_schematic s2i_delay s2i_delay

foreach name {iinp iinn ioutp ioutn vddc vq vss p1 p1_b p1a p1a_b p1b p1b_b p2 p2_b p2a p2a_b p2b p2b_b dump dump_b} {
    port $name inout
}

# Sizes and their reasons
set sizes {
    ncomp {nfet_01v8_lvt 8 1 "composite NMOS: W/L 8 sets J = 15 uA near 0.6 V; L 1 keeps gds low"}
    pcomp {pfet_01v8_lvt 24 1 "composite PMOS: 3x the NMOS width balances the stack at vddc near 1.2 V; L 1 keeps gds low"}
    diode {nfet_01v8_lvt 0.84 0.15 "gate switch: low Vt keeps 0.3 V overdrive at ss_cold, small W for little charge"}
    dummy {nfet_01v8_lvt 0.42 0.15 "half-size dummy, driven by the complement, cancels the switch charge"}
    park  {nfet_01v8_lvt 0.84 0.15 "parks a fine gate at vq while the coarse stores"}
    path  {nfet_01v8_lvt 4 0.15 "signal switch: about 400 Ohm, 12 mV at full scale"}
    match {nfet_01v8_lvt 4 0.15 "copy of a read-path switch, on while its memory is written"}
    ncross {nfet_01v8_lvt 4 1 "half-width NMOS, source and drain on the other side's node: its two overlaps equal the composite's Cgd"}
    pcross {pfet_01v8_lvt 12 1 "half-width PMOS, source and drain on the other side's node: its two overlaps equal the composite's Cgd"}
}

# Place one device of a size class
proc sized {size name drain gate source body} {
    lassign [dict get $::sizes $size] model width length reason
    device $name $model $drain $gate $source $body W=$width L=$length $reason
}

# Write one composite
# The NMOS and PMOS gates are stored apart, each on its own gate to source
# capacitance, so that a move of vddc between write and read leaves both
# stored currents alone.
proc composite {tag drain ngate pgate} {
    sized ncomp M${tag}N $drain $ngate vss vss
    sized pcomp M${tag}P $drain $pgate vddc vddc
    if {$ngate ne $pgate} {
        capacitor C${tag}P cap_mim_m3_1 $pgate vddc W=7 L=7 m=1 "100 fF to vddc: the stored PMOS gate follows vddc, and a MIM stays linear where a MOS capacitor near threshold would not"
        capacitor C${tag}N cap_mim_m3_1 $ngate vss W=8.4 L=8.4 m=1 "about 150 fF to vss, the most that settling allows: tau = C/gm of the fine NMOS gate at ss_cold goes from 1.3 to 1.4 ns (200 fF gives 1.6 ns and leaves 0.16 %), and 6.9 tau for 0.1 % must fit in the 12.4 ns of p1b; i^2 = kT gm / tau = kT gm^2 / C, so the NMOS gate's share of the sampled noise falls about 3 times (70 to 220 fF), and 1 fF of coupling moves the stored current 3 times less"
    }
}

# Couple the stored gates to the other side's node, so that a drain step moves both sides alike
proc cross {tag other ngate pgate} {
    sized ncross K${tag}N $other $ngate $other vss
    sized pcross K${tag}P $other $pgate $other vddc
}

# Diode-connect both gates of a composite in one phase, each switch with its dummy
proc connect {tag ngate pgate phase tap} {
    foreach gate [list $ngate $pgate] half {N P} {
        sized diode S$tag$half $gate $phase $tap vss
        sized dummy D$tag$half $gate ${phase}_b $gate vss
    }
}

# Both sides: memory A, memory B, dump
foreach side {p n} {
    set in iin$side
    set output iout$side
    foreach memory {A B} coarse {p1a p2a} fine {p1b p2b} {
        set m [string tolower $memory]
        set node x$m$side
        set tap y$m$side
        set coarse_n gcn$m$side
        set coarse_p gcp$m$side
        set fine_n gfn$m$side
        set fine_p gfp$m$side
        set other x$m[expr {$side eq "p" ? "n" : "p"}]
        composite C$memory$side $node $coarse_n $coarse_p
        composite F$memory$side $node $fine_n $fine_p
        connect C$memory$side $coarse_n $coarse_p $coarse $tap
        connect F$memory$side $fine_n $fine_p $fine $tap
        sized park Q$memory${side}N $fine_n $coarse vq vss
        sized park Q$memory${side}P $fine_p $coarse vq vss
        cross C$memory$side $other $coarse_n $coarse_p
        cross F$memory$side $other $fine_n $fine_p
        row
    }

    # Series copies of the read path, so that a memory's drain sees the same drop when written and read
    sized match RA$side xa$side p1 ya$side vss
    sized match RB1$side mb$side p2 yb$side vss
    sized match RB2$side xb$side p2 mb$side vss
    row

    # Signal path: input to A, A to B, B to output, input to dump
    sized path SI$side ya$side p1 $in vss
    sized path SM$side yb$side p2 xa$side vss
    sized path SO$side $output p1 xb$side vss
    sized path SD$side xd$side dump $in vss
    composite D$side xd$side xd$side xd$side
    row
}

write_schematic

#!/usr/bin/env tclsh
# Transconductor device table

source [file join [file dirname [info script]] schematic.tcl]

begin_schematic transconductor transconductor

port vdd inout
port vss inout
port vinp in
port vinn in
port iinp out
port iinn out
port cm_ctl in
port ibias inout
port en in
port vcm out

# Bias reference
device MBD nfet_01v8     ibias ibias vss vss W=16 L=8    "ibias diode at 10 uA, L of the fold sinks so they copy it"
device MBM nfet_01v8     bsw   ibias vss vss W=32 L=8 nf=2 "2x mirror: 20 uA for the PMOS diode, which charges about 25 pF of source gates within the wake time"
device MBE nfet_01v8     pg    en    bsw vss W=1 L=0.15  "opens the reference branch in power-down"
device MPD pfet_01v8     pg    pg    vdd vdd W=64 L=4 nf=4 "PMOS source diode at 20 uA, same L and current density as the tails"
device MPU pfet_01v8     pg    en    vdd vdd W=1 L=0.15  "pulls the PMOS source gates to vdd in power-down"
row

# Cascode gates
device MPO pfet_01v8     vco   pg    vdd vdd W=16 L=4    "5 uA, a quarter of the diode, into the NMOS cascode's gate diode"
device MNO nfet_01v8_lvt vco   vco   vss vss W=1.2 L=3     "narrow diode: its VGS less the cascode's leaves about 0.3 V on the sink's drain"
row

# Common-mode reference for the mixer
# The sources of the followers sit at vcm plus a follower's VSG, which
# spreads by 0.35 V over the corners. The mixer's common mode is taken
# from replicas instead, so that the sources sit 0.4 V above a sense
# diode's VGS at every corner, which is what both ends of the stack need.
device MRP pfet_01v8     nr   pg     vdd vdd W=32 L=4 nf=2     "10 uA, half the diode: 5 uA down each replica branch"
resistor RR res_high_po  nr   nx     vss W=0.35 L=85           "about 80 kOhm: 0.4 V of follower headroom and half swing at 5 uA"
device MRX nfet_01v8     nx   nx     vss vss W=4 L=2           "replica of the sense diode at its current density"
device MRS pfet_01v8_lvt vcm  vcm    nr  vdd W=80 L=1 nf=4     "replica of the follower at its current density: vcm sits one follower VSG below nr"
device MRN nfet_01v8     vcm  ibias  vss vss W=8 L=8           "5 uA out of the follower replica"
row

# Side A
device MTA pfet_01v8     sa   pg     vdd vdd W=192 L=4 nf=8    "split tail, 3x the diode: 59 uA, so the loop device still carries 5 uA at -2J with the 44 uA tail of ss_cold"
device MSA pfet_01v8_lvt xa   vinn   sa  vdd W=160 L=1 nf=8    "sense follower at 10 uA: 160 um2 for its VT mismatch over RD, and deep weak inversion keeps its gate-source capacitance off the source node"
device MXA nfet_01v8     xa   xa     vss vss W=8 L=2           "sense diode: standard Vt for its lower mismatch; 16 um2 at 10 uA keeps its pole near 200 MHz"
device MNA nfet_01v8     ga   xa     vss vss W=8 L=2           "inverting gain stage of the local loop, 1:1 with the diode; their mismatch moves the follower current and leads the offset budget"
device MGA pfet_01v8     ga   pg     vdd vdd W=32 L=4 nf=2     "load of the gain stage, half the diode, 10 uA: it sets the follower current, and it is the only pull-up of ga in a large step"
device MUA pfet_01v8     ga   en     vdd vdd W=0.42 L=0.15     "holds the loop device off in power-down"
device MIA pfet_01v8_lvt iinp ga     sa  vdd W=480 L=0.35 nf=24 "loop device in weak inversion, drain on the cell: the loop holds its current at the tail's less the follower's and the resistor's, and its gate-source capacitance is the loop's compensation"
device MKA nfet_01v8     ka   cm_ctl vss vss W=60 L=4 nf=6     "output sink trimmed by the cmfb, about 47 uA quiescent; W/L of 15 for a low VDSAT under the cascode, and its 240 um2 of gate is what the cmfb slews at wake"
device MEA nfet_01v8_lvt iinp vco    ka  vss W=120 L=0.5 nf=6   "cascode of the sink"
row

# Side B
device MTB pfet_01v8     sb   pg     vdd vdd W=192 L=4 nf=8    "matched to MTA"
device MSB pfet_01v8_lvt xb   vinp   sb  vdd W=160 L=1 nf=8     "matched to MSA"
device MXB nfet_01v8     xb   xb     vss vss W=8 L=2           "matched to MXA"
device MNB nfet_01v8     gb   xb     vss vss W=8 L=2           "matched to MNA"
device MGB pfet_01v8     gb   pg     vdd vdd W=32 L=4 nf=2         "matched to MGA"
device MUB pfet_01v8     gb   en     vdd vdd W=0.42 L=0.15     "matched to MUA"
device MIB pfet_01v8_lvt iinn gb     sb  vdd W=480 L=0.35 nf=24 "matched to MIA"
device MKB nfet_01v8     kb   cm_ctl vss vss W=60 L=4 nf=6     "matched to MKA"
device MEB nfet_01v8_lvt iinn vco    kb  vss W=120 L=0.5 nf=6   "matched to MEA"
row

# Degeneration
resistor RD res_high_po sa sb vss W=1.41 L=46 "degeneration: about 13 kOhm, since the loops hold each source on its input, 0.4 V gives 30 uA"

write_schematic

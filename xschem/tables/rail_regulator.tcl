#!/usr/bin/env tclsh
# Rail regulator device table

source [file join [file dirname [info script]] schematic.tcl]

begin_schematic rail_regulator rail_regulator

port vdd inout
port vss inout
port vddc inout
port vq inout
port ibias in
port ij in
port en in

# Reference and replica
device    M1  nfet_01v8_lvt vq  vq    vss  vss  W=8 L=1         "reference, same as the composite NMOS"
device    M2  nfet_01v8     ij  en    vq   vss  W=2 L=0.15      "passes J into the reference when enabled"
capacitor C1  cap_mim_m3_1  vq  vss             W=25 L=25 m=4   "vq decoupling against switch kicks"
device    M3  nfet_01v8_lvt rep rep   vss  vss  W=8 L=1         "replica composite NMOS"
device    M4  pfet_01v8_lvt rep rep   vddc vddc W=24 L=1        "replica composite PMOS"
resistor  R1  res_high_po   rep sense vss       W=1 L=2         "sense-line resistor, about 1 kOhm; the loop gain bench injects across it"
row

# Amplifier bias
device    M5  nfet_01v8     ibias ibias vss vss W=2 L=2         "ibias input diode, 5 uA"
device    M6  nfet_01v8     pb    ibias vss vss W=1 L=2         "half of ibias"
device    M7  pfet_01v8     pb    pb    vdd vdd W=2 L=2         "tail bias diode"
device    M8  pfet_01v8     tail  pb    vdd vdd W=4 L=2         "5 uA tail"
row

# Input pair, gates near 0.4 to 0.7 V
device    M9  pfet_01v8_lvt da  vq    tail tail W=8 L=2         "low-Vt pair, body at source for headroom at ss_cold"
device    M10 pfet_01v8_lvt db  sense tail tail W=8 L=2         "matches M9"
device    M11 nfet_01v8     da  da    vss  vss  W=2 L=2         "pair load"
device    M12 nfet_01v8     db  db    vss  vss  W=2 L=2         "pair load"
device    M13 nfet_01v8     pc  da    vss  vss  W=2 L=2         "folds side A up"
device    M14 pfet_01v8     pc  pc    vdd  vdd  W=2 L=2         "side A mirror"
row

# Output stage, swings the pass gate from 0.3 V to near vdd
device    M15 pfet_01v8     gate pc   vdd  vdd  W=2 L=2         "sources side A"
device    M16 nfet_01v8     gate db   vss  vss  W=2 L=2         "sinks side B"
row

# Pass device, compensation and rail decoupling
# The real cell holds most of its composites as current sources, so the rail pole
# sits near 3 MHz rather than the 10 MHz of 24 diode loads. C3 slows the gate node
# so that the loop crosses unity near 4.5 MHz with 55 deg of phase margin.
device    M17 pfet_01v8     vddc gate vdd  vdd  W=400 L=0.25 nf=80 "standard Vt for low off leakage; VDSAT under 120 mV at 400 uA, ss_cold"
capacitor C3  cap_mim_m3_1  gate vdd            W=15 L=15       "gate compensation to vdd, so supply steps move gate and source together"
capacitor C2  cap_mim_m3_1  vddc vss            W=30 L=30 m=11  "rail decoupling, sets the output pole"
row

# Enable and power-down
device    M18 pfet_01v8     en_b  en   vdd vdd  W=1 L=0.15      "enable inverter"
device    M19 nfet_01v8     en_b  en   vss vss  W=0.5 L=0.15    "enable inverter"
device    M20 pfet_01v8     gate  en   vdd vdd  W=1 L=0.15      "pass device off"
device    M21 nfet_01v8     vddc  en_b vss vss  W=2 L=0.15      "rail pull-down"
device    M22 nfet_01v8     ibias en_b vss vss  W=1 L=0.15      "amplifier bias off"
device    M23 pfet_01v8     pb    en   vdd vdd  W=1 L=0.15      "tail off"
device    M24 pfet_01v8     pc    en   vdd vdd  W=1 L=0.15      "output source off"
device    M25 nfet_01v8     vq    en_b vss vss  W=1 L=0.15      "reference off"

write_schematic

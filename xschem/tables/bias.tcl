#!/usr/bin/env tclsh
# Bias device table

source [file join [file dirname [info script]] schematic.tcl]

begin_schematic bias bias

port vdd inout
port vss inout
port en in
port ib_gm out
port ib_cm out
port ib_reg out
port ij out

# Core: J = (Vt of pfet_01v8_hvt - Vt of pfet_01v8)/R1, the two devices of one
# geometry. The two thresholds move together at the skewed corners (sf and fs
# within 1 % of each other), so J follows R1 and a small positive temperature term.
device   M1  pfet_01v8_hvt pg  pg  vdd vdd W=4 L=2 m=4   "high-Vt diode; its Vt against M2 sets the current"
device   M2  pfet_01v8     ng  pg  rs  rs  W=4 L=2 m=4   "standard-Vt twin of M1, body at its source; L = 2 um halves the supply pull of L = 1 um"
resistor R1  res_high_po   vdd rs  vss     W=1 L=79      "about 68 mV of threshold difference over 26 kOhm gives the 2.5 uA core"
device   M3  nfet_01v8_lvt pg  ng  vss vss W=2 L=4       "long L against vdd"
device   M4  nfet_01v8_lvt ng  ng  vss vss W=2 L=4       "matches M3"
row

# Start-up
device   M5  nfet_01v8     pg  st   vss vss W=1 L=1       "start-up kick into pg"
device   M6  pfet_01v8     st  en_b vdd vdd W=0.42 L=19   "weak pull-up, well under the core current; the kit's L = 20 um bin has a negative Pclm at -40 C, which stops an operating point"
device   M7  nfet_01v8_lvt st  ng   vss vss W=2 L=4       "core current sense, releases start-up"
device   M8  nfet_01v8     st  en_b vss vss W=0.5 L=0.15  "holds start-up off while disabled"
row

# Enable and power-down
device   M9  pfet_01v8     en_b en   vdd vdd W=1 L=0.15   "enable inverter"
device   M10 nfet_01v8     en_b en   vss vss W=0.5 L=0.15 "enable inverter"
device   M11 pfet_01v8     pg   en   vdd vdd W=1 L=0.15   "cuts every PMOS branch"
device   M12 nfet_01v8     ng   en_b vss vss W=1 L=0.15   "cuts the NMOS branches"
row

# Outputs
device   M13 pfet_01v8_hvt ij     pg vdd vdd W=4 L=2 m=24 "J = 24 units of the core unit"
device   M14 pfet_01v8_hvt ib_gm  pg vdd vdd W=4 L=2 m=16 "10 uA"
device   M15 pfet_01v8_hvt ib_cm  pg vdd vdd W=4 L=2 m=8  "5 uA"
device   M16 pfet_01v8_hvt ib_reg pg vdd vdd W=4 L=2 m=8  "5 uA"

write_schematic

* phase_inv: n fingers of the kit's inv_1 in parallel
*
* sky130_fd_sc_hd__inv_2, inv_4 and inv_8 are two, four and eight inv_1
* fingers in parallel: the kit's netlist gives each finger as its own
* 0.65/0.15 um NMOS and 1/0.15 um high-Vt PMOS, with no diffusion areas.
* This cell is the same devices with the multiplier m = n, so ngspice
* evaluates each device once where the kit's cell costs one evaluation a
* finger. mult = n scales the mismatch as n separate fingers would.

.subckt phase_inv a y vdd vss n=1
* NMOS finger of inv_1, n in parallel
xn y a vss vss sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 mult={n} m={n}
* high-Vt PMOS finger of inv_1, n in parallel
xp y a vdd vdd sky130_fd_pr__pfet_01v8_hvt W=1 L=0.15 mult={n} m={n}
.ends phase_inv

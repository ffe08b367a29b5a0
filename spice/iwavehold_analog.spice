* iwavehold analog top
*
* Every block but the sequencer. The leaf cells come from the xschem
* netlists. The transconductor's outputs (gmp, gmn) and the delay cell's
* inputs (iinp, iinn) are separate ports so that a testbench can measure
* the sampled current between them. The cmfb's output (cm_out) and the
* transconductor's sink control (cm_ctl) are separate ports so that a
* testbench can break the common-mode loop there. iwavehold joins both
* pairs. Capacitors named cw_* are estimated wire loads between blocks,
* taken as 0.2 fF/um of metal 2 over the route lengths of the floorplan
* (input pins to the transconductor 50 um, transconductor to cell 100 um,
* rail and reference 250 um, phase bus 150 um to the cell and 150 um on
* to the next stage).

.subckt iwavehold_analog vdd vss vinp vinn gmp gmn iinp iinn cm_out cm_ctl ioutp ioutn vddc vq vcm en
+ r_p1 r_p1a r_p1b r_p2 r_p2a r_p2b r_dump r_hold
+ p1 p1_b p1a p1a_b p1b p1b_b p2 p2_b p2a p2a_b p2b p2b_b dump dump_b hold hold_b

* bias and rail
xbias vdd vss en ib_gm ib_cm ib_reg ij bias
xreg vdd vss vddc vq ib_reg ij en rail_regulator

* input transconductor and common-mode loop
xgm vdd vss vinp vinn gmp gmn cm_ctl ib_gm en vcm transconductor
xcm vdd vss iinp iinn vq cm_out ib_cm en hold hold_b cmfb

* delay cell
xdly iinp iinn ioutp ioutn vddc vq vss
+ p1 p1_b p1a p1a_b p1b p1b_b p2 p2_b p2a p2a_b p2b p2b_b dump dump_b s2i_delay

* phase buffer
xbuf vdd vss r_p1 r_p1a r_p1b r_p2 r_p2a r_p2b r_dump r_hold
+ p1 p1_b p1a p1a_b p1b p1b_b p2 p2_b p2a p2a_b p2b p2b_b dump dump_b hold hold_b phase_buffer

* estimated wire loads
cw_vinp vinp vss 10f
cw_vinn vinn vss 10f
cw_gmp gmp vss 10f
cw_gmn gmn vss 10f
cw_iinp iinp vss 10f
cw_iinn iinn vss 10f
cw_ioutp ioutp vss 20f
cw_ioutn ioutn vss 20f
cw_vddc vddc vss 50f
cw_vq vq vss 50f
cw_vcm vcm vss 20f
cw_cm cm_ctl vss 10f
cw_p1 p1 vss 60f
cw_p1_b p1_b vss 60f
cw_p1a p1a vss 60f
cw_p1a_b p1a_b vss 60f
cw_p1b p1b vss 60f
cw_p1b_b p1b_b vss 60f
cw_p2 p2 vss 60f
cw_p2_b p2_b vss 60f
cw_p2a p2a vss 60f
cw_p2a_b p2a_b vss 60f
cw_p2b p2b vss 60f
cw_p2b_b p2b_b vss 60f
cw_dump dump vss 60f
cw_dump_b dump_b vss 60f
cw_hold hold vss 20f
cw_hold_b hold_b vss 20f
.ends iwavehold_analog

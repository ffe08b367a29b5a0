* iwavehold macro top
*
* The analog top and the routed sequencer with its wire capacitance, which
* the Makefile builds from rtl/sequencer.sv through the OpenROAD flow into
* build/flow/sequencer_routed.spice.

.subckt iwavehold vdd vss vinp vinn ioutp ioutn vddc vq vcm clk en ready
+ p1 p1_b p1a p1a_b p1b p1b_b p2 p2_b p2a p2a_b p2b p2b_b dump dump_b hold hold_b

xanalog vdd vss vinp vinn iinp iinn iinp iinn cm_ctl cm_ctl ioutp ioutn vddc vq vcm en
+ r_p1 r_p1a r_p1b r_p2 r_p2a r_p2b r_dump r_hold
+ p1 p1_b p1a p1a_b p1b p1b_b p2 p2_b p2a p2a_b p2b p2b_b dump dump_b hold hold_b iwavehold_analog

xseq clk en ready r_p1 r_p1a r_p1b r_p2 r_p2a r_p2b r_dump r_hold vdd vss sequencer_routed

* estimated wire loads, sequencer to phase buffer
cw_r_p1 r_p1 vss 5f
cw_r_p1a r_p1a vss 5f
cw_r_p1b r_p1b vss 5f
cw_r_p2 r_p2 vss 5f
cw_r_p2a r_p2a vss 5f
cw_r_p2b r_p2b vss 5f
cw_r_dump r_dump vss 5f
cw_r_hold r_hold vss 5f
.ends iwavehold

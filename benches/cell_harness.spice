* s2i_delay alone with the macro's bias, rail, sequencer and phase buffer

* Enable from the operating point, sequencer released after its first clock
.param sequencer_time=9.6n
ven enable_source 0 {vdd}
ren enable_source en 100
vsequencer_en sequencer_en_source 0 pwl(0 0 {sequencer_time} 0 {sequencer_time+0.15n} {vdd})
rsequencer_en sequencer_en_source sequencer_en 100

* mixer nodes of the fixture, unused here
vmixp mixp 0 0
vmixn mixn 0 0

* bias, with the transconductor and cmfb inputs as their bias diodes
xbias vdd 0 en ib_gm ib_cm ib_reg ij bias
xin_gm ib_gm ib_gm 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_cm ib_cm ib_cm 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* rail and reference
xreg vdd 0 vddc vq ib_reg ij en rail_regulator

* sequencer and phase buffer
xsequencer clk sequencer_en ready r_p1 r_p1a r_p1b r_p2 r_p2a r_p2b r_dump r_hold vdd 0 sequencer_rtl
xbuf vdd 0 r_p1 r_p1a r_p1b r_p2 r_p2a r_p2b r_dump r_hold
+ p1 p1_b p1a p1a_b p1b p1b_b p2 p2_b p2a p2a_b p2b p2b_b dump dump_b hold hold_b phase_buffer

* delay cell under test, with zero-volt probes on its inputs and outputs
xdut dutinp dutinn dutoutp dutoutn vddc vq 0
+ p1 p1_b p1a p1a_b p1b p1b_b p2 p2_b p2a p2a_b p2b p2b_b dump dump_b s2i_delay
vinp iinp dutinp 0
vinn iinn dutinn 0
voutp dutoutp ioutp 0
voutn dutoutn ioutn 0

* estimated wire loads between the blocks, as in the macro
cw_iinp iinp 0 10f
cw_iinn iinn 0 10f
cw_ioutp ioutp 0 20f
cw_ioutn ioutn 0 20f
cw_vddc vddc 0 50f
cw_vq vq 0 50f
cw_p1 p1 0 60f
cw_p1_b p1_b 0 60f
cw_p1a p1a 0 60f
cw_p1a_b p1a_b 0 60f
cw_p1b p1b 0 60f
cw_p1b_b p1b_b 0 60f
cw_p2 p2 0 60f
cw_p2_b p2_b 0 60f
cw_p2a p2a 0 60f
cw_p2a_b p2a_b 0 60f
cw_p2b p2b 0 60f
cw_p2b_b p2b_b 0 60f
cw_dump dump 0 60f
cw_dump_b dump_b 0 60f
cw_hold hold 0 20f
cw_hold_b hold_b 0 20f

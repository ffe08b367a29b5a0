* iwavehold testbench fixture
*
* The macro's surroundings as the receiver gives them: supply, clock and
* mixer through real source impedances, and the output loaded by a copy
* of the delay cell on the same rail and phase bus, terminated in
* diode-connected composites. A deck that includes this file adds the
* macro (macro_rtl.spice or macro_gates.spice), the mixer sources around
* the macro's common-mode reference vcm (its own or drive_search.spice),
* and its own analysis.

* supply, 1 ohm source
vsupply supply 0 {vdd}
rsupply supply vdd 1

* clock, 160 MHz with 100 ps edges from 50 ohm
vclock clock_source 0 pulse(0 {vdd} 0 0.1n 0.1n 3.025n 6.25n)
rclock clock_source clk 50
cclock clk 0 5f

* mixer, 1 kOhm a side
rmixp mixp vinp 1k
rmixn mixn vinn 1k

* load copy on the same rail and phases, output probes in front of it
vloadp ioutp loadp 0
vloadn ioutn loadn 0
vloadrail vddc load_rail 0
xload loadp loadn termp termn load_rail vq 0
+ p1 p1_b p1a p1a_b p1b p1b_b p2 p2_b p2a p2a_b p2b p2b_b dump dump_b s2i_delay

* termination, three diode-connected composites a side
* The next stage holds its input node near the quiescent level when it
* takes a sample at the end of p1b. A lone diode composite let the node
* rise with the class AB current and took the load copy's memory B PMOS to
* the edge of saturation, so three composites in parallel stand in for it.
xtermpn1 termp termp 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtermpp1 termp termp load_rail load_rail sky130_fd_pr__pfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xtermpn2 termp termp 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtermpp2 termp termp load_rail load_rail sky130_fd_pr__pfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xtermpn3 termp termp 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtermpp3 termp termp load_rail load_rail sky130_fd_pr__pfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xtermnn1 termn termn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtermnp1 termn termn load_rail load_rail sky130_fd_pr__pfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xtermnn2 termn termn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtermnp2 termn termn load_rail load_rail sky130_fd_pr__pfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xtermnn3 termn termn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtermnp3 termn termn load_rail load_rail sky130_fd_pr__pfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* iwavehold analog top with the sequencer RTL

* Enable the analog blocks from the operating point, and release the
* sequencer's flops at a falling clock edge. The flops start unknown in
* Icarus, so the sequencer's enable is held low for the first clock. The
* wake bench raises both together.
.param en_start={vdd} en_time=9.6n sequencer_time=9.6n
ven enable_source 0 pwl(0 {en_start} {en_time} {en_start} {en_time+0.15n} {vdd})
ren enable_source en 100
vsequencer_en sequencer_en_source 0 pwl(0 0 {sequencer_time} 0 {sequencer_time+0.15n} {vdd})
rsequencer_en sequencer_en_source sequencer_en 100

* macro and sequencer
xmacro vdd 0 vinp vinn gmp gmn iinp iinn cm_ctl cm_ctl ioutp ioutn vddc vq vcm en
+ r_p1 r_p1a r_p1b r_p2 r_p2a r_p2b r_dump r_hold
+ p1 p1_b p1a p1a_b p1b p1b_b p2 p2_b p2a p2a_b p2b p2b_b dump dump_b hold hold_b iwavehold_analog
xsequencer clk sequencer_en ready r_p1 r_p1a r_p1b r_p2 r_p2a r_p2b r_dump r_hold vdd 0 sequencer_rtl

* sampled-current probes, transconductor to delay cell
vgmp gmp iinp 0
vgmn gmn iinn 0

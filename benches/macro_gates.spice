* iwavehold macro with the routed sequencer

* enable, low from the operating point so that every flop starts reset
.param en_time=103.35n
ven enable_source 0 pwl(0 0 {en_time} 0 {en_time+0.15n} {vdd})
ren enable_source en 100

* macro
xmacro vdd 0 vinp vinn ioutp ioutn vddc vq vcm clk en ready
+ p1 p1_b p1a p1a_b p1b p1b_b p2 p2_b p2a p2a_b p2b p2b_b dump dump_b hold hold_b iwavehold

* iwavehold pattern bench
*
* Ten DC levels from -2J to +2J, one a period, in an order that makes
* every step large. The mixer steps in cycle 0 of each period, while the
* input flows into the dump composites.

.include fixture.spice
.include macro_rtl.spice
.include ../spice/iwavehold_analog.spice
.include sequencer_rtl.spice

* Periods start at cycle 0; the first three settle the loops
.param tstart=362.5n
.param v0=-0.2 v1=0.2 v2=-0.15556 v3=0.15556 v4=-0.11111 v5=0.11111 v6=-0.06667 v7=0.06667 v8=-0.02222 v9=0.02222
vmixp mixp 0 pwl(0 0.35 {tstart+1n} 0.35
+ {tstart+3n} {0.35+v0} {tstart+101n} {0.35+v0} {tstart+103n} {0.35+v1} {tstart+201n} {0.35+v1}
+ {tstart+203n} {0.35+v2} {tstart+301n} {0.35+v2} {tstart+303n} {0.35+v3} {tstart+401n} {0.35+v3}
+ {tstart+403n} {0.35+v4} {tstart+501n} {0.35+v4} {tstart+503n} {0.35+v5} {tstart+601n} {0.35+v5}
+ {tstart+603n} {0.35+v6} {tstart+701n} {0.35+v6} {tstart+703n} {0.35+v7} {tstart+801n} {0.35+v7}
+ {tstart+803n} {0.35+v8} {tstart+901n} {0.35+v8} {tstart+903n} {0.35+v9})
vmixn mixn 0 pwl(0 0.35 {tstart+1n} 0.35
+ {tstart+3n} {0.35-v0} {tstart+101n} {0.35-v0} {tstart+103n} {0.35-v1} {tstart+201n} {0.35-v1}
+ {tstart+203n} {0.35-v2} {tstart+301n} {0.35-v2} {tstart+303n} {0.35-v3} {tstart+401n} {0.35-v3}
+ {tstart+403n} {0.35-v4} {tstart+501n} {0.35-v4} {tstart+503n} {0.35-v5} {tstart+601n} {0.35-v5}
+ {tstart+603n} {0.35-v6} {tstart+701n} {0.35-v6} {tstart+703n} {0.35-v7} {tstart+801n} {0.35-v7}
+ {tstart+803n} {0.35-v8} {tstart+901n} {0.35-v8} {tstart+903n} {0.35-v9})

.tran 0.1n {tstart+1100n}
.control
save v(p1b) v(vddc) v(vq) v(xmacro.ij) i(vgmp) i(vgmn) i(vloadp) i(vloadn)
run


* write the currents for the sample script
let iinp = i(vgmp)
let iinn = i(vgmn)
let ioutp = i(vloadp)
let ioutn = i(vloadn)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(p1b) iinp iinn ioutp ioutn v(vddc) v(vq)
.endc

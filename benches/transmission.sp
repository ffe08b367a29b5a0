* iwavehold transmission bench
*
* DC +J for three periods, then -J for three. The gain is taken from the
* sampled transconductor current to the output current one period later.

.include fixture.spice
.include macro_rtl.spice
.include ../spice/iwavehold_analog.spice
.include sequencer_rtl.spice

* Periods start at cycle 0; the first three settle the loops
.param tstart=362.5n vj=0.1
vmixp mixp 0 pwl(0 {0.35+vj} {tstart+301n} {0.35+vj} {tstart+303n} {0.35-vj})
vmixn mixn 0 pwl(0 {0.35-vj} {tstart+301n} {0.35-vj} {tstart+303n} {0.35+vj})

.tran 0.1n {tstart+700n}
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

* iwavehold distortion bench
*
* A 2J sine, three cycles in 32 samples, so the record is coherent. The
* sine starts at cycle 0 after three settling periods.

.include fixture.spice
.include macro_rtl.spice
.include ../spice/iwavehold_analog.spice
.include sequencer_rtl.spice

.param tstart=362.5n va=0.2 fsig={3/(32*100n)}
vmixp mixp 0 sin(0.35 {va} {fsig} {tstart} 0 0)
vmixn mixn 0 sin(0.35 {-va} {fsig} {tstart} 0 0)

.tran 0.1n {tstart+3300n}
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

* iwavehold offset bench
*
* Zero input. Each mismatch sample gives the output offset as half the
* differential output current, averaged over the two samples that follow
* three settling periods.

.include fixture.spice
.include macro_rtl.spice
.include ../spice/iwavehold_analog.spice
.include sequencer_rtl.spice

.param tstart=362.5n
vmixp mixp vcm 0
vmixn mixn vcm 0

.tran 0.1n {tstart+160n}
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

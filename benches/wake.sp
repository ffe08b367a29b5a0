* iwavehold wake bench
*
* Everything starts powered down with +J at the input. en rises at a
* falling clock edge, and the output sample that the load takes on the
* edge that raises ready is compared with the final value.

.include fixture.spice
.include macro_rtl.spice
.include ../spice/iwavehold_analog.spice
.include sequencer_rtl.spice

* Wake just after the falling clock edge at 103.125 ns
.param en_start=0 en_time=103.35n sequencer_time=103.35n vj=0.1
vmixp mixp vcm {vj}
vmixn mixn vcm {-vj}

.tran 0.1n 2500n
.control
save v(p1b) v(en) v(ready) v(vddc) v(vq) v(xmacro.ij) i(vgmp) i(vgmn) i(vloadp) i(vloadn)
run


* write the currents for the sample script
let iinp = i(vgmp)
let iinn = i(vgmn)
let ioutp = i(vloadp)
let ioutn = i(vloadn)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(p1b) v(en) v(ready) iinp iinn ioutp ioutn v(vddc) v(vq)
.endc

* s2i_delay staircase for the model
*
* The cell alone, as in the cell transmission bench, but fed by a floating
* current source through the transconductor's output admittance at 200 MHz
* (rsource and csource, set from the gm run at the corner). The rail,
* reference and phases come from the macro's own blocks and the output goes
* into the fixture's load copy. Five DC levels from -2J to +2J, one a
* period, follow three settling periods at the first level.

.include ../fixture.spice
.include ../sequencer_rtl.spice

* cell with its rail, reference and phases
.include ../cell_harness.spice

* Staircase: each level is sampled at the next fall of p1b (406, 506, 606,
* 706 and 806 ns) and read one period later
.param tstart=362.5n j=15u rsource=72k csource=30f
isource iinn iinp pwl(0 {-2*j}
+ {tstart+101n} {-2*j} {tstart+103n} {-j}
+ {tstart+201n} {-j} {tstart+203n} 0
+ {tstart+301n} 0 {tstart+303n} {j}
+ {tstart+401n} {j} {tstart+403n} {2*j})
rsource iinp iinn {rsource}
csource iinp iinn {csource}

.tran 0.1n {tstart+600n}
.control
set num_threads=1
save v(p1b) v(vddc) v(vq) i(vinp) i(vinn) i(voutp) i(voutn)
run

* write the currents for the fit
let iinp = i(vinp)
let iinn = i(vinn)
let ioutp = i(voutp)
let ioutn = i(voutn)
set wr_singlescale
set wr_vecnames
wrdata staircase.txt v(p1b) iinp iinn ioutp ioutn v(vddc) v(vq)
.endc

.end

* s2i_delay transmission bench, cell alone
*
* A floating current source of +J for three periods and then -J feeds the
* cell through 300 kOhm, about the transconductor's output resistance. The
* rail, reference and phases come from the macro's own blocks, and the
* output goes into the fixture's load copy.

.include fixture.spice
.include sequencer_rtl.spice
.include ../build/xschem/bias.spice
.include ../build/xschem/rail_regulator.spice
.include ../build/xschem/phase_buffer.spice
.include ../spice/phase_inv.spice

* cell with its rail, reference and phases
.include cell_harness.spice

* input current, stepping at the same time as the transmission bench's mixer
* The record goes on with 3J and 4J for the composite's range, each sign
* held until its last sample has been read, and each range is measured in
* a window of its own.
.param tstart=362.5n j=15u rsource=300k
isource iinn iinp pwl(0 {j} {tstart+301n} {j} {tstart+303n} {-j}
+ {tstart+701n} {-j} {tstart+703n} {3*j} {tstart+1001n} {3*j} {tstart+1003n} {-3*j}
+ {tstart+1401n} {-3*j} {tstart+1403n} {4*j} {tstart+1701n} {4*j} {tstart+1703n} {-4*j})
rsource iinp iinn {rsource}

.tran 0.1n {tstart+2100n}
.control
set num_threads=1
save v(p1b) v(vddc) v(vq) v(iinp) v(iinn) i(vinp) i(vinn) i(voutp) i(voutn)
run

* write the currents for the sample script
let iinp = i(vinp)
let iinn = i(vinn)
let ioutp = i(voutp)
let ioutn = i(voutn)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(p1b) iinp iinn ioutp ioutn v(vddc) v(vq)
.endc

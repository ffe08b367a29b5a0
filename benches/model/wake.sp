* bias and rail regulator wake for the model
*
* The bias and the rail regulator alone, powered down at the operating
* point, with en rising at 100 ns. The bias outputs go into their next
* stages' input diodes, and the rail carries 20 composites of J (the cell
* and the next stage) as one wide diode-connected composite.

* supply, 1 ohm source
vsupply supply 0 {vdd}
rsupply supply vdd 1

* en from low, rising at 100 ns
.param en_time=100n
ven enable_source 0 pwl(0 0 {en_time} 0 {en_time+0.15n} {vdd})
ren enable_source en 100

* bias, with the transconductor and cmfb inputs as their bias diodes
xbias vdd 0 en ib_gm ib_cm ib_reg ij bias
xin_gm ib_gm ib_gm 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_cm ib_cm ib_cm 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* rail and reference, J probed on its way in
vij ij ij_reg 0
xreg vdd 0 vddc vq ib_reg ij_reg en rail_regulator

* rail load
xrailn rail_load rail_load 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=160 nf=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
xrailp rail_load rail_load vddc vddc sky130_fd_pr__pfet_01v8_lvt L=1 W=480 nf=1 ad=139.2 as=139.2 pd=960.58 ps=960.58
cw_vddc vddc 0 50f
cw_vq vq 0 50f

.tran 0.5n 2100n 0 1n
.control
set num_threads=1
save v(en) v(vddc) v(vq) i(vij)
run

* write the settling signals for the fit
let j = i(vij)
set wr_singlescale
set wr_vecnames
wrdata wake_settle.txt v(en) v(vddc) v(vq) j
.endc

.end

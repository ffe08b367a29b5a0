* transconductor DC sweep for the model
*
* The transconductor with its own bias and the common-mode loop closed.
* Each output goes into a diode-connected composite of the delay cell's size
* on the rail of the real regulator, so the outputs sit at the cell's input
* level. The mixer's differential voltage sweeps around the transconductor's
* common-mode reference vcm through 1 kOhm a side.

* supply, 1 ohm source
vsupply supply 0 {vdd}
rsupply supply vdd 1
ven en_source 0 {vdd}
ren en_source en 100

* mixer, swept by vdiff
vcm_buffer mixcm vcm 0
vdiff diff 0 0
emixp mixp mixcm diff 0 0.5
emixn mixn mixcm diff 0 -0.5
rmixp mixp vinp 1k
rmixn mixn vinn 1k

* bias, rail and reference
xbias vdd 0 en ib_gm ib_cm ib_reg ij bias
xreg vdd 0 vddc vq ib_reg ij en rail_regulator

* transconductor and common-mode loop, never held at DC
vhold hold 0 0
vhold_b hold_b 0 {vdd}
xgm vdd 0 vinp vinn gmp gmn cm_ctl ib_gm en vcm transconductor
xcm vdd 0 iinp iinn vq cm_ctl ib_cm en hold hold_b cmfb

* test current for the output admittance, zero in the sweep
itest iinn iinp dc 0 ac 0

* output probes and loads
vgmp gmp iinp 0
vgmn gmn iinn 0
xloadpn iinp iinp 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadpp iinp iinp vddc vddc sky130_fd_pr__pfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xloadnn iinn iinn 0 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xloadnp iinn iinn vddc vddc sky130_fd_pr__pfet_01v8_lvt L=1 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

.control
set num_threads=1
save v(diff) v(vddc) v(vq) v(iinp) v(iinn) i(vgmp) i(vgmn)

* check the rail and reference at zero input
op
let vddc_v = v(vddc)
let vq_v = v(vq)
echo "gm: vddc $&vddc_v V, vq $&vq_v V at zero input"
if (vddc_v < 0.8) or (vq_v < 0.3)
  echo "Error: gm: vddc or vq did not come up"
  quit 1
end

* Output admittance to a signal current at 200 MHz, about the bandwidth of
* the cell's diode-connected input while it samples. The local loops raise
* the conductance there far above its DC value, and the staircase's source
* takes it as a floating resistor and capacitor between iinp and iinn.
alter itest ac = 1
ac lin 1 200meg 200meg
let admittance = -((i(vgmp) - i(vgmn))/2)/(v(iinp) - v(iinn))
let source_resistance_ohm = 1/real(admittance)
let source_capacitance_f = imag(admittance)/(2*pi*200e6)
echo "source_resistance_ohm: $&source_resistance_ohm"
echo "source_capacitance_f: $&source_capacitance_f"
alter itest ac = 0

* sweep the differential input
dc vdiff -0.5 0.5 0.01
let outp = i(vgmp)
let outn = i(vgmn)
set wr_singlescale
set wr_vecnames
wrdata gm_sweep.txt v(diff) outp outn v(iinp) v(iinn) v(vddc) v(vq)
.endc

.end

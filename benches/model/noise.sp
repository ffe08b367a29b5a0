* sampled noise of one memory for the model
*
* The cell in the state at the end of p1b, from DC phase inputs through the
* phase buffer: memory A's fine composite is diode-connected and its coarse
* composite is held. The opening switches store the noise of the fine
* gates, taken here from fs/4096 up. The composite's NMOS and PMOS have
* about equal gm at J, so the stored current noise is the mean of the two
* gates' differential noise over the node impedance to a signal current.
* The sparse solver is used because KLU breaks .noise.

.options sparse
.include ../fixture.spice

vmixp mixp 0 0
vmixn mixn 0 0
ven en 0 {vdd}

* bias, with the transconductor and cmfb inputs as their bias diodes
xbias vdd 0 en ib_gm ib_cm ib_reg ij bias
xin_gm ib_gm ib_gm 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xin_cm ib_cm ib_cm 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreg vdd 0 vddc vq ib_reg ij en rail_regulator

* phase inputs at DC, p1 and p1b high
vr_p1 r_p1 0 {vdd}
vr_p1a r_p1a 0 0
vr_p1b r_p1b 0 {vdd}
vr_p2 r_p2 0 0
vr_p2a r_p2a 0 0
vr_p2b r_p2b 0 0
vr_dump r_dump 0 0
vr_hold r_hold 0 0
xbuf vdd 0 r_p1 r_p1a r_p1b r_p2 r_p2a r_p2b r_dump r_hold
+ p1 p1_b p1a p1a_b p1b p1b_b p2 p2_b p2a p2a_b p2b p2b_b dump dump_b hold hold_b phase_buffer

* Delay cell, fed as in the staircase. The source resistor is noiseless,
* because it stands for the transconductor's loop-raised conductance, not
* for a resistor, and only the memory's own noise is estimated here.
.param rsource=72k csource=30f
xdut iinp iinn ioutp ioutn vddc vq 0
+ p1 p1_b p1a p1a_b p1b p1b_b p2 p2_b p2a p2a_b p2b p2b_b dump dump_b s2i_delay
isource iinn iinp dc 0 ac 1
rsource iinp iinn {rsource} noisy=0
csource iinp iinn {csource}
cw_iinp iinp 0 10f
cw_iinn iinn 0 10f

* mean of the fine gates' differential voltages
egate_n gate_half 0 xdut.gfnap xdut.gfnan 0.5
egate_p gate_mean gate_half xdut.gfpap xdut.gfpan 0.5

* Tie each held gate to its composite's drain through 1 GOhm, so that it
* stores the current the composite carries as a diode. The ties are
* noiseless, because a noisy one would put its own kT/C on the gate.
.param tie=1e9
rtie_dut_gcnap xdut.gcnap xdut.xap {tie} noisy=0
rtie_dut_gcpap xdut.gcpap xdut.xap {tie} noisy=0
rtie_dut_gfnap xdut.gfnap xdut.xap {tie} noisy=0
rtie_dut_gfpap xdut.gfpap xdut.xap {tie} noisy=0
rtie_dut_gcnan xdut.gcnan xdut.xan {tie} noisy=0
rtie_dut_gcpan xdut.gcpan xdut.xan {tie} noisy=0
rtie_dut_gfnan xdut.gfnan xdut.xan {tie} noisy=0
rtie_dut_gfpan xdut.gfpan xdut.xan {tie} noisy=0
rtie_dut_gcnbp xdut.gcnbp xdut.xbp {tie} noisy=0
rtie_dut_gcpbp xdut.gcpbp xdut.xbp {tie} noisy=0
rtie_dut_gfnbp xdut.gfnbp xdut.xbp {tie} noisy=0
rtie_dut_gfpbp xdut.gfpbp xdut.xbp {tie} noisy=0
rtie_dut_gcnbn xdut.gcnbn xdut.xbn {tie} noisy=0
rtie_dut_gcpbn xdut.gcpbn xdut.xbn {tie} noisy=0
rtie_dut_gfnbn xdut.gfnbn xdut.xbn {tie} noisy=0
rtie_dut_gfpbn xdut.gfpbn xdut.xbn {tie} noisy=0
rtie_load_gcnap xload.gcnap xload.xap {tie} noisy=0
rtie_load_gcpap xload.gcpap xload.xap {tie} noisy=0
rtie_load_gfnap xload.gfnap xload.xap {tie} noisy=0
rtie_load_gfpap xload.gfpap xload.xap {tie} noisy=0
rtie_load_gcnan xload.gcnan xload.xan {tie} noisy=0
rtie_load_gcpan xload.gcpan xload.xan {tie} noisy=0
rtie_load_gfnan xload.gfnan xload.xan {tie} noisy=0
rtie_load_gfpan xload.gfpan xload.xan {tie} noisy=0
rtie_load_gcnbp xload.gcnbp xload.xbp {tie} noisy=0
rtie_load_gcpbp xload.gcpbp xload.xbp {tie} noisy=0
rtie_load_gfnbp xload.gfnbp xload.xbp {tie} noisy=0
rtie_load_gfpbp xload.gfpbp xload.xbp {tie} noisy=0
rtie_load_gcnbn xload.gcnbn xload.xbn {tie} noisy=0
rtie_load_gcpbn xload.gcpbn xload.xbn {tie} noisy=0
rtie_load_gfnbn xload.gfnbn xload.xbn {tie} noisy=0
rtie_load_gfpbn xload.gfpbn xload.xbn {tie} noisy=0

.control
set num_threads=1

* check the rail and reference
op
let vddc_v = v(vddc)
let vq_v = v(vq)
let node_v = v(iinp)
echo "noise: vddc $&vddc_v V, vq $&vq_v V, input node $&node_v V"
if (vddc_v < 0.8) or (vq_v < 0.3)
  echo "Error: noise: vddc or vq did not come up"
  quit 1
end

* node impedance to a signal current
ac lin 1 10k 10k
let impedance_ohm = mag(v(iinp) - v(iinn))
echo "node_impedance_ohm: $&impedance_ohm"

* stored gate noise from fs/4096 up
noise v(gate_mean) isource dec 20 2.44k 100g
setplot noise2
let noise_v = onoise_total
echo "gate_noise_v_rms: $&noise_v"
.endc

.end

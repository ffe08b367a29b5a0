* iwavehold transconductor headroom stack
*
* The macro at its operating point with the drive that gives 2J, side A's
* input low and side B's high, so one operating point holds both ends of
* the stack. Every phase is low there and the outputs sit at vq through
* the drive search's 500 Ohm, as they do when the cell samples. Each term
* of the stack is printed in mV.

* The sparse solver is used because KLU breaks .noise.
.options sparse
.include fixture.spice
.include ../spice/iwavehold_analog.spice
.include drive_search.spice

* macro enabled with every phase low, as the sequencer holds it before the
* first sample; the sequencer itself is left out so that .noise can follow
* the operating point in one run
ven en 0 {vdd}
xmacro vdd 0 vinp vinn gmp gmn iinp iinn cm_ctl cm_ctl ioutp ioutn vddc vq vcm en
+ 0 0 0 0 0 0 0 0
+ p1 p1_b p1a p1a_b p1b p1b_b p2 p2_b p2a p2a_b p2b p2b_b dump dump_b hold hold_b iwavehold_analog
vgmp gmp iinp 0
vgmn gmn iinn 0

.param va=0.2 target=30u servo_at_op=1
vdrive_shape drive_shape 0 dc 1 ac 0

* differential output current, 1 V per uA, through the cell's sampling pole
* The fine composite takes the sample through a pole of about 1 ns at tt,
* so the noise it holds is the output noise through that pole.
.param tsample=1n
bnoise_out noise_out 0 v = 0.5e6*(i(vgmp) - i(vgmn))
rnoise_pole noise_out noise_held 1k noisy=0
cnoise_pole noise_held 0 {tsample/1k}

.control
op

* check the macro and the drive
let current = 0.5*(i(vgmp) - i(vgmn))
if v(vddc) > 0.8 and v(vq) > 0.3 and current > 3u
  echo "stack: rail, reference and transconductor are alive"
else
  echo "error: the macro is dead at the operating point"
  quit 1
end
if abs(current/target - 1) <= 0.01
  echo "stack: within 1 % of 2J"
else
  echo "error: the drive search ends at $&current A"
  quit 1
end

* node voltages and device terms, in mV
let drive_mv = 1000*v(drive)
let vcm_mv = 1000*v(vcm)
let input_low_mv = 1000*v(vinn)
let input_high_mv = 1000*v(vinp)
let sa_high_mv = 1000*v(xmacro.xgm.sb)
let sa_low_mv = 1000*v(xmacro.xgm.sa)
let vsg_follower_low_mv = 1000*(v(xmacro.xgm.sa) - v(vinn))
let vsg_follower_high_mv = 1000*(v(xmacro.xgm.sb) - v(vinp))
let tail_vsd_mv = 1000*(v(vdd) - v(xmacro.xgm.sb))
let tail_vdsat_mv = 1000*abs(@m.xmacro.xgm.xmtb.msky130_fd_pr__pfet_01v8[vdsat])
let xa_mv = 1000*v(xmacro.xgm.xa)
let follower_vdsat_mv = 1000*abs(@m.xmacro.xgm.xmsa.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vsg_loop_mv = 1000*(v(xmacro.xgm.sa) - v(xmacro.xgm.ga))
let ga_mv = 1000*v(xmacro.xgm.ga)
let gain_vdsat_mv = 1000*abs(@m.xmacro.xgm.xmna.msky130_fd_pr__nfet_01v8[vdsat])
let cell_node_mv = 1000*v(iinp)
let loop_vdsat_mv = 1000*abs(@m.xmacro.xgm.xmia.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sink_node_mv = 1000*v(xmacro.xgm.kb)
let sink_vdsat_mv = 1000*abs(@m.xmacro.xgm.xmkb.msky130_fd_pr__nfet_01v8[vdsat])
let cell_node_b_mv = 1000*v(iinn)
let cascode_vdsat_mv = 1000*abs(@m.xmacro.xgm.xmeb.msky130_fd_pr__nfet_01v8_lvt[vdsat])
print drive_mv vcm_mv input_low_mv input_high_mv sa_high_mv sa_low_mv
print vsg_follower_low_mv vsg_follower_high_mv tail_vsd_mv tail_vdsat_mv
print xa_mv follower_vdsat_mv vsg_loop_mv ga_mv gain_vdsat_mv
print cell_node_mv loop_vdsat_mv sink_node_mv sink_vdsat_mv cell_node_b_mv cascode_vdsat_mv

* margins of the stack's terms
* Side A takes the low input and carries the most loop-device current, side
* B the most sink current through the cascode.
let tail_margin_mv = tail_vsd_mv - tail_vdsat_mv
let follower_margin_mv = sa_low_mv - xa_mv - follower_vdsat_mv
let gain_margin_mv = ga_mv - gain_vdsat_mv
let loop_margin_mv = sa_low_mv - cell_node_mv - loop_vdsat_mv
let sink_margin_mv = sink_node_mv - sink_vdsat_mv
let cascode_margin_mv = cell_node_b_mv - sink_node_mv - cascode_vdsat_mv
print tail_margin_mv follower_margin_mv gain_margin_mv loop_margin_mv sink_margin_mv cascode_margin_mv

* class A range: side B's loop device turns off where the signal takes the
* rest of its current
let loop_low_ua = 1e6*abs(@m.xmacro.xgm.xmib.msky130_fd_pr__pfet_01v8_lvt[id])
let range_j = 2 + loop_low_ua/15
print loop_low_ua range_j

* sampled output noise
noise v(noise_held) vdrive_shape dec 20 1k 20g
let sampled_noise_na = 1000*noise2.onoise_total
print sampled_noise_na
.endc

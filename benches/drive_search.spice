* mixer drive search

* Icarus runs once in an ngspice process, so no operating point or reset
* may come before the transient. The drive is found in the transient's
* first 290 ns instead, while the sequencer is held and every phase is
* low. A deck sets the trial drive va a side, the target for
* (i(vgmp) - i(vgmn))/2 at full drive, the source vdrive_shape, which must
* be 1 until the servo stops, and sequencer_time after it.
.csparam target={target}
.csparam servo_stop={servo_stop}

* transconductor load while the servo runs, released over 2 ns
* The outputs float while the phases are low, so they are held at vq
* through 500 Ohm, the cell's input impedance when it samples 2J at tt.
vdrive_release drive_release 0 pwl(0 1 {servo_stop+5n} 1 {servo_stop+7n} 0)
bdrive_loadp iinp vq i = v(drive_release)*(v(iinp) - v(vq))/500
bdrive_loadn iinn vq i = v(drive_release)*(v(iinn) - v(vq))/500

* drive a side, trimmed by a servo and then held
* The servo integrates the error into the 1 uF with a time constant of
* about 40 ns at a Gm of 150 uA/V a side, and then lets go, so the cap
* holds the drive for the rest of the run. A deck of operating points only
* sets servo_at_op to 1, and the servo then settles at the operating point.
* The state pulls against 1 MOhm to the trial drive so that the stepping
* never finds it singular, which costs 1 nA of current for each mV it
* moves. The drive follows the state within half the trial drive either
* side, because the stepping otherwise finds volts of drive where the
* transconductor no longer works.
.param servo_at_op=0 servo_start=5n servo_stop=290n servo_gain=1.6e5
vdrive_servo drive_servo 0 pwl(0 {servo_at_op} 1n {servo_at_op} 2n 0 {servo_start} 0 {servo_start+1n} 1
+ {servo_stop} 1 {servo_stop+1n} 0)
bdrive_servo drive_state 0 i = v(drive_servo)*(1 + ({servo_gain} - 1)*(1 - {servo_at_op}))
+ *(0.5*(i(vgmp) - i(vgmn)) - {target})
vdrive_trial drive_trial 0 {va}
rdrive_trial drive_state drive_trial 1meg
cdrive_state drive_state 0 1u
.nodeset v(drive_state)={va}
bdrive drive 0 v = {va}*(1 + 0.5*tanh(2*(v(drive_state)/{va} - 1)))

* mixer around its common mode
bmixp mixp 0 v = v(vcm) + v(drive)*v(drive_shape)
bmixn mixn 0 v = v(vcm) - v(drive)*v(drive_shape)

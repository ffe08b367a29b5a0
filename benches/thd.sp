* iwavehold distortion bench
*
* A 2J sine, three cycles in 32 samples, so the record is coherent. The
* sine starts at cycle 0 after three settling periods. The drive that
* gives 2J is set from the transconductor's own Gm in the first 290 ns,
* while the sequencer is held.

.include fixture.spice
.include macro_rtl.spice
.include ../spice/iwavehold_analog.spice
.include sequencer_rtl.spice
.include drive_search.spice

* va is the trial drive a side for 2J, and the shape is in units of the drive
.param sequencer_time=309.6n tstart=662.5n va=0.2 target=30u fsig={3/(32*100n)}
vdrive_shape drive_shape drive_sine pwl(0 1 {servo_stop+1n} 1 {servo_stop+3n} 0)
vdrive_sine drive_sine 0 sin(0 1 {fsig} {tstart} 0 0)

.tran 0.1n {tstart+3300n}
.control
save v(p1b) v(vddc) v(vq) v(xmacro.ij) i(vgmp) i(vgmn) i(vloadp) i(vloadn) v(drive)
run

* check the drive search
* Each check stops the run in its else branch, which an expression that
* fails to evaluate also takes.
let servo_end = servo_stop
let window_start = servo_stop - 20n
let hold_time = servo_stop + 2n
let servo_current = 0.5*(i(vgmp) - i(vgmn))
meas tran current avg servo_current from=$&window_start to=$&servo_end
meas tran held find v(drive) at=$&hold_time
echo "drive search: $&held V a side gives $&current A at the end of the servo"
if current > 0.1*target
  echo "drive search: the transconductor is alive"
else
  echo "error: the transconductor gives $&current A, so the macro is dead"
  quit 1
end
if abs(current/target - 1) <= 0.01
  echo "drive search: within 1 % of $&target A"
else
  echo "error: the drive search ends $&current A from a target of $&target A"
  quit 1
end
if abs(v(drive)[length(time) - 1]/held - 1) <= 1m
  let drive_mv = 1000*held
  print drive_mv
else
  echo "error: the drive does not hold through the transient"
  quit 1
end

* write the currents for the sample script
let iinp = i(vgmp)
let iinn = i(vgmn)
let ioutp = i(vloadp)
let ioutn = i(vloadn)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(p1b) iinp iinn ioutp ioutn v(vddc) v(vq)
.endc

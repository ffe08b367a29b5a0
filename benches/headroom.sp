* iwavehold headroom bench
*
* The macro, its load copy and the termination on vddc, holding +2J and
* then -2J. The saturation margin VDS - VDSAT of every composite, the pass
* device and the transconductor's tails, input devices, followers, gain
* stages and sinks is taken at the instants when a current is stored: the
* ends of p1b and of p2b. The composites are read through margin probes,
* because the drawn cell's devices lose their names in extraction. The
* drive that gives 2J is set from the transconductor's own Gm in the first
* 290 ns, while the sequencer is held.

.include fixture.spice
.include macro_rtl.spice
.include ../spice/iwavehold_analog.spice
.include sequencer_rtl.spice
.include margin_probes.spice
.include drive_search.spice

* +2J until 663 ns, then -2J
* va is the trial drive a side for 2J
.param sequencer_time=309.6n tstart=662.5n va=0.2 target=30u
vdrive_shape drive_shape 0 pwl(0 1 {tstart+301n} 1 {tstart+303n} -1)

.tran 0.1n {tstart+640n}
.control
* devices whose margin counts
set composites = ( xprobe_macro_cap.xn.msky130_fd_pr__nfet_01v8_lvt xprobe_macro_cap.xp.msky130_fd_pr__pfet_01v8_lvt xprobe_macro_fap.xn.msky130_fd_pr__nfet_01v8_lvt xprobe_macro_fap.xp.msky130_fd_pr__pfet_01v8_lvt xprobe_macro_cbp.xn.msky130_fd_pr__nfet_01v8_lvt xprobe_macro_cbp.xp.msky130_fd_pr__pfet_01v8_lvt xprobe_macro_fbp.xn.msky130_fd_pr__nfet_01v8_lvt xprobe_macro_fbp.xp.msky130_fd_pr__pfet_01v8_lvt xprobe_macro_dp.xn.msky130_fd_pr__nfet_01v8_lvt xprobe_macro_dp.xp.msky130_fd_pr__pfet_01v8_lvt xprobe_macro_can.xn.msky130_fd_pr__nfet_01v8_lvt xprobe_macro_can.xp.msky130_fd_pr__pfet_01v8_lvt xprobe_macro_fan.xn.msky130_fd_pr__nfet_01v8_lvt xprobe_macro_fan.xp.msky130_fd_pr__pfet_01v8_lvt xprobe_macro_cbn.xn.msky130_fd_pr__nfet_01v8_lvt xprobe_macro_cbn.xp.msky130_fd_pr__pfet_01v8_lvt xprobe_macro_fbn.xn.msky130_fd_pr__nfet_01v8_lvt xprobe_macro_fbn.xp.msky130_fd_pr__pfet_01v8_lvt xprobe_macro_dn.xn.msky130_fd_pr__nfet_01v8_lvt xprobe_macro_dn.xp.msky130_fd_pr__pfet_01v8_lvt xprobe_load_cap.xn.msky130_fd_pr__nfet_01v8_lvt xprobe_load_cap.xp.msky130_fd_pr__pfet_01v8_lvt xprobe_load_fap.xn.msky130_fd_pr__nfet_01v8_lvt xprobe_load_fap.xp.msky130_fd_pr__pfet_01v8_lvt xprobe_load_cbp.xn.msky130_fd_pr__nfet_01v8_lvt xprobe_load_cbp.xp.msky130_fd_pr__pfet_01v8_lvt xprobe_load_fbp.xn.msky130_fd_pr__nfet_01v8_lvt xprobe_load_fbp.xp.msky130_fd_pr__pfet_01v8_lvt xprobe_load_dp.xn.msky130_fd_pr__nfet_01v8_lvt xprobe_load_dp.xp.msky130_fd_pr__pfet_01v8_lvt xprobe_load_can.xn.msky130_fd_pr__nfet_01v8_lvt xprobe_load_can.xp.msky130_fd_pr__pfet_01v8_lvt xprobe_load_fan.xn.msky130_fd_pr__nfet_01v8_lvt xprobe_load_fan.xp.msky130_fd_pr__pfet_01v8_lvt xprobe_load_cbn.xn.msky130_fd_pr__nfet_01v8_lvt xprobe_load_cbn.xp.msky130_fd_pr__pfet_01v8_lvt xprobe_load_fbn.xn.msky130_fd_pr__nfet_01v8_lvt xprobe_load_fbn.xp.msky130_fd_pr__pfet_01v8_lvt xprobe_load_dn.xn.msky130_fd_pr__nfet_01v8_lvt xprobe_load_dn.xp.msky130_fd_pr__pfet_01v8_lvt xtermpn1.msky130_fd_pr__nfet_01v8_lvt xtermpp1.msky130_fd_pr__pfet_01v8_lvt xtermpn2.msky130_fd_pr__nfet_01v8_lvt xtermpp2.msky130_fd_pr__pfet_01v8_lvt xtermpn3.msky130_fd_pr__nfet_01v8_lvt xtermpp3.msky130_fd_pr__pfet_01v8_lvt xtermnn1.msky130_fd_pr__nfet_01v8_lvt xtermnp1.msky130_fd_pr__pfet_01v8_lvt xtermnn2.msky130_fd_pr__nfet_01v8_lvt xtermnp2.msky130_fd_pr__pfet_01v8_lvt xtermnn3.msky130_fd_pr__nfet_01v8_lvt xtermnp3.msky130_fd_pr__pfet_01v8_lvt )
set others = ( xmacro.xreg.xm17.msky130_fd_pr__pfet_01v8 xmacro.xgm.xmta.msky130_fd_pr__pfet_01v8 xmacro.xgm.xmtb.msky130_fd_pr__pfet_01v8 xmacro.xgm.xmsa.msky130_fd_pr__pfet_01v8_lvt xmacro.xgm.xmsb.msky130_fd_pr__pfet_01v8_lvt xmacro.xgm.xmxa.msky130_fd_pr__nfet_01v8 xmacro.xgm.xmxb.msky130_fd_pr__nfet_01v8 xmacro.xgm.xmna.msky130_fd_pr__nfet_01v8 xmacro.xgm.xmnb.msky130_fd_pr__nfet_01v8 xmacro.xgm.xmga.msky130_fd_pr__pfet_01v8 xmacro.xgm.xmgb.msky130_fd_pr__pfet_01v8 xmacro.xgm.xmia.msky130_fd_pr__pfet_01v8_lvt xmacro.xgm.xmib.msky130_fd_pr__pfet_01v8_lvt xmacro.xgm.xmka.msky130_fd_pr__nfet_01v8 xmacro.xgm.xmkb.msky130_fd_pr__nfet_01v8 xmacro.xgm.xmea.msky130_fd_pr__nfet_01v8_lvt xmacro.xgm.xmeb.msky130_fd_pr__nfet_01v8_lvt )
foreach device $composites $others
  save @m.{$device}[vds] @m.{$device}[vdsat]
end
save v(vddc) v(vq) v(p1b) v(p2b) v(supply) i(vgmp) i(vgmn) i(vloadp) i(vloadn) v(drive)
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

* write the currents, rail and reference for the sample script
let iinp = i(vgmp)
let iinn = i(vgmn)
let ioutp = i(vloadp)
let ioutn = i(vloadn)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(p1b) iinp iinn ioutp ioutn v(vddc) v(vq)

* take the least margin at the ends of p1b and p2b, holding +2J and -2J
let margin_v = 10
let half = v(supply)[0]/2
foreach edge 4 5 6 7 8 9
  meas tran t_edge when v(p1b)=$&half fall=$edge
  meas tran t_late when v(p2b)=$&half fall=$edge
  let t_at = t_edge - 0.5n
  let t_at2 = t_late - 0.5n
  foreach device $composites $others
      let margin = abs(@m.{$device}[vds]) - abs(@m.{$device}[vdsat])
      meas tran m1 find margin at=$&t_at
      meas tran m2 find margin at=$&t_at2
      if m1 < margin_v
        let margin_v = m1
      end
      if m2 < margin_v
        let margin_v = m2
      end
  end
end
let margin_mv = margin_v*1000
print margin_mv
.endc

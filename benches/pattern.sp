* iwavehold pattern bench
*
* Two sequences of DC levels between -2J and +2J, one level a period. In
* the first the mixer steps in cycle 0, while the input flows into the
* dump composites, after memory B has taken its sample and before memory
* A writes. In the second it steps in cycle 10, in p2, while memory A
* holds its sample and drives memory B, so that any coupling from the
* moving input onto a held gate reaches the output. The second sequence
* includes full steps from +2J to -2J and back. The drive that gives 2J is
* set from the transconductor's own Gm in the first 290 ns, while the
* sequencer is held.

.include fixture.spice
.include macro_rtl.spice
.include ../spice/iwavehold_analog.spice
.include sequencer_rtl.spice
.include drive_search.spice

* Periods start at cycle 0; the first three settle the loops
* va is the trial drive a side for 2J, and the levels are in units of the drive
.param sequencer_time=309.6n tstart=662.5n va=0.2 target=30u
.param l0=-1 l1=1 l2={-7/9} l3={7/9} l4={-5/9} l5={5/9} l6={-3/9} l7={3/9} l8={-1/9} l9={1/9}
.param m0=0 m1=0.5 m2=-0.5 m3=1 m4=-1 m5=1 m6=-1 m7=0.25 m8=-0.25 m9=0.75
+ m10=-0.75 m11=0 m12=1 m13=0 m14=-1 m15=0.5 m16=0.5 m17=-0.5 m18=-0.5
vdrive_shape drive_shape 0 pwl(0 1 {servo_stop+1n} 1 {servo_stop+3n} 0 {tstart+1n} 0
+ {tstart+3n} {l0} {tstart+101n} {l0} {tstart+103n} {l1} {tstart+201n} {l1}
+ {tstart+203n} {l2} {tstart+301n} {l2} {tstart+303n} {l3} {tstart+401n} {l3}
+ {tstart+403n} {l4} {tstart+501n} {l4} {tstart+503n} {l5} {tstart+601n} {l5}
+ {tstart+603n} {l6} {tstart+701n} {l6} {tstart+703n} {l7} {tstart+801n} {l7}
+ {tstart+803n} {l8} {tstart+901n} {l8} {tstart+903n} {l9}
+ {tstart+1063.5n} {l9} {tstart+1065.5n} {m0} {tstart+1163.5n} {m0} {tstart+1165.5n} {m1}
+ {tstart+1263.5n} {m1} {tstart+1265.5n} {m2} {tstart+1363.5n} {m2} {tstart+1365.5n} {m3}
+ {tstart+1463.5n} {m3} {tstart+1465.5n} {m4} {tstart+1563.5n} {m4} {tstart+1565.5n} {m5}
+ {tstart+1663.5n} {m5} {tstart+1665.5n} {m6} {tstart+1763.5n} {m6} {tstart+1765.5n} {m7}
+ {tstart+1863.5n} {m7} {tstart+1865.5n} {m8} {tstart+1963.5n} {m8} {tstart+1965.5n} {m9}
+ {tstart+2063.5n} {m9} {tstart+2065.5n} {m10} {tstart+2163.5n} {m10} {tstart+2165.5n} {m11}
+ {tstart+2263.5n} {m11} {tstart+2265.5n} {m12} {tstart+2363.5n} {m12} {tstart+2365.5n} {m13}
+ {tstart+2463.5n} {m13} {tstart+2465.5n} {m14} {tstart+2563.5n} {m14} {tstart+2565.5n} {m15}
+ {tstart+2663.5n} {m15} {tstart+2665.5n} {m16} {tstart+2763.5n} {m16} {tstart+2765.5n} {m17}
+ {tstart+2863.5n} {m17} {tstart+2865.5n} {m18})

.tran 0.1n {tstart+3100n}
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

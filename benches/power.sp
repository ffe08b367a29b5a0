* iwavehold power bench
*
* The macro with the routed sequencer and its wire capacitance at
* transistor level, a full-scale sine at the input and the phase bus
* driving the load copy.
* The load copy's rail current is taken out, since it belongs to the
* next stage.

.include fixture.spice
.include macro_gates.spice
.include ../spice/iwavehold.spice
.include ../spice/iwavehold_analog.spice
.include ../build/flow/sequencer_routed.spice

* The sine is three cycles in 16 periods; the supply is averaged over one
* whole cycle (533.3 ns) from 700 ns, after the rail and loops have settled.
* ready is still low then, so the ready counter's once-a-period clock is
* counted too.
.param va=0.2 fsig={3/(16*100n)}
vmixp mixp vcm sin(0 {va} {fsig} 0 0 0)
vmixn mixn vcm sin(0 {-va} {fsig} 0 0 0)

.tran 0.1n 1234n
.control
save v(vddc) v(vq) v(ready) v(supply) i(vsupply) i(vloadrail)
run

* write the rail and reference for the alive check
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vddc) v(vq)

* supply power less the load copy's rail
meas tran supply_a avg i(vsupply) from=700n to=1233.3n
meas tran load_a avg i(vloadrail) from=700n to=1233.3n
meas tran supply_v avg v(supply) from=700n to=1233.3n
let supply_mw = (-supply_a - load_a)*supply_v*1000
print supply_mw
.endc

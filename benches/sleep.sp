* iwavehold power-down bench
*
* The macro with the routed sequencer and its wire capacitance. A first,
* short run ramps the supply from zero with en held low and then raises
* en, to show that no phase and not ready rise before en. The second run
* holds en low with the clock running and takes the power-down current
* from a transient, because a failed operating point would leave the
* flops at an arbitrary state.

.include fixture.spice
.include ../spice/iwavehold.spice
.include ../spice/iwavehold_analog.spice
.include ../build/flow/sequencer_routed.spice

* enable, raised just after a falling clock edge in the power-on run
.param en_time=203.35n
ven enable_source 0 pwl(0 0 {en_time} 0 {en_time+0.15n} {vdd})
ren enable_source en 100

* macro
xmacro vdd 0 vinp vinn ioutp ioutn vddc vq vcm clk en ready
+ p1 p1_b p1a p1a_b p1b p1b_b p2 p2_b p2a p2a_b p2b p2b_b dump dump_b hold hold_b iwavehold

* mixer at its common mode
vmixp mixp vcm 0
vmixn mixn vcm 0

.tran 0.1n 600n
.control
save i(vsupply) i(vloadrail) v(vddc) v(ready) v(vdd) v(clk) v(en)
+ v(p1) v(p1a) v(p1b) v(p2) v(p2a) v(p2b) v(dump) v(hold)

* power on
* The fixture's supply is a DC source, so it becomes a 100 ns ramp from
* zero here. Its DC value goes to zero too, because ngspice takes the
* operating point from it. Every flop and latch then powers up as it
* would on the board.
let supply_final = @vsupply[dc]
alter @vsupply[dc] = 0
alter @vsupply[pwl] = [ 0 0 100n $&supply_final ]
tran 0.1n 215n

* write the supply, clock, enable and outputs for the power-on check
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(clk) v(en) v(ready) v(p1) v(p1a) v(p1b) v(p2) v(p2a) v(p2b) v(dump) v(hold)

* power down from the operating point, en low throughout
alter @vsupply[dc] = $&supply_final
alter @vsupply[pwl] = [ 0 $&supply_final 1 $&supply_final ]
alter @ven[pwl] = [ 0 0 1 0 ]
run
meas tran supply_a avg i(vsupply) from=300n to=600n
meas tran load_a avg i(vloadrail) from=300n to=600n
meas tran vddc_v max v(vddc) from=300n to=600n
let supply_ua = (-supply_a - load_a)*1e6
print supply_ua
.endc

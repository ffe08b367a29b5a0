* iwavehold power-down bench
*
* The macro with the routed sequencer and its wire capacitance, en low
* and the clock running. The current is taken from a transient, because a failed
* operating point would leave the flops at an arbitrary state.

.include fixture.spice
.include ../spice/iwavehold.spice
.include ../spice/iwavehold_analog.spice
.include ../build/flow/sequencer_routed.spice

* enable held low
ven en 0 0

* macro
xmacro vdd 0 vinp vinn ioutp ioutn vddc vq clk en ready
+ p1 p1_b p1a p1a_b p1b p1b_b p2 p2_b p2a p2a_b p2b p2b_b dump dump_b hold hold_b iwavehold

* mixer at its common mode
vmixp mixp 0 0.35
vmixn mixn 0 0.35

.tran 0.1n 600n
.control
save i(vsupply) i(vloadrail) v(vddc) v(ready) v(vdd) v(clk)
run

* write the supply and clock for the powered-down check
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(clk)
meas tran supply_a avg i(vsupply) from=300n to=600n
meas tran load_a avg i(vloadrail) from=300n to=600n
meas tran vddc_v max v(vddc) from=300n to=600n
let supply_ua = (-supply_a - load_a)*1e6
print supply_ua
.endc

* rail regulator loop gain

.include fixture.spice
.include held_gates.spice
.include ../spice/iwavehold_analog.spice

* Hold full scale (2J) in the state p1a, the heaviest DC load on vddc. An operating
* point over the states dump, p1a, p1b, p2a, p2 and p2b with 0 and +-2J held put it
* there at every corner, with the states within 2 % of each other, because the
* quiescent composites make most of the load. With the three-composite termination the
* pass device carries 425 uA at tt, 401 uA at ss_cold and 434 uA at ff_hot in this
* state. Cycles 4 and 7 leave cm_ctl held and iinp without a diode, so they have no DC
* state of their own.
vmixp mixp 0 0.55
vmixn mixn 0 0.15
ven en 0 {vdd}

* drive the phase inputs at DC, p1 and p1a high
vr_p1 r_p1 0 {vdd}
vr_p1a r_p1a 0 {vdd}
vr_p1b r_p1b 0 0
vr_p2 r_p2 0 0
vr_p2a r_p2a 0 0
vr_p2b r_p2b 0 0
vr_dump r_dump 0 0
vr_hold r_hold 0 0

* place the macro with the common-mode loop closed
xmacro vdd 0 vinp vinn iinp iinn iinp iinn cm_ctl cm_ctl ioutp ioutn vddc vq vcm en
+ r_p1 r_p1a r_p1b r_p2 r_p2a r_p2b r_dump r_hold
+ p1 p1_b p1a p1a_b p1b p1b_b p2 p2_b p2a p2a_b p2b p2b_b dump dump_b hold hold_b iwavehold_analog

* Break the loop at the sense resistor R1, between the replica node and the amplifier
* input. A floating current iz across R1 equals a series source of iz*R1 in the loop,
* and ishunt is the shunt injection at the same point (Tian et al., "Striving for
* small-signal stability", IEEE Circuits and Devices Magazine, 2001).
iz xmacro.xreg.rep xmacro.xreg.sense dc 0 ac 0
ishunt 0 xmacro.xreg.rep dc 0 ac 0

.control
set num_threads=1
save vddc vq iinp iinn xmacro.xreg.rep xmacro.xreg.sense xmacro.xreg.gate
+ @m.xmacro.xreg.xm17.msky130_fd_pr__pfet_01v8[id] @m.xmacro.xreg.xm3.msky130_fd_pr__nfet_01v8_lvt[id]

* measure R1 with 1 uA through it
alter iz dc = 1u
op
let r_sense = (v(xmacro.xreg.sense) - v(xmacro.xreg.rep))/1u
set sense_ohm = $&r_sense
echo "regulator_loop: sense resistor $sense_ohm ohm"
alter iz dc = 0

* check the operating point
op
let vddc_v = v(vddc)
let vq_v = v(vq)
let cm_error_mv = ((v(iinp) + v(iinn))/2 - v(vq))*1000
let pass_ua = @m.xmacro.xreg.xm17.msky130_fd_pr__pfet_01v8[id]*1e6
let replica_ua = @m.xmacro.xreg.xm3.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let gate_v = v(xmacro.xreg.gate)
echo "regulator_loop: vddc $&vddc_v V, vq $&vq_v V, common mode $&cm_error_mv mV from vq"
echo "regulator_loop: pass gate $&gate_v V, pass current $&pass_ua uA, replica current $&replica_ua uA"
if (vddc_v < 0.8) or (vq_v < 0.3)
  echo "Error: regulator_loop: vddc or vq did not come up"
  quit 1
end
if abs(cm_error_mv) > 25
  echo "Error: regulator_loop: the common mode of iinp and iinn is off vq"
  quit 1
end

* inject voltage
alter iz ac = 1
ac dec 20 10 10g
let v_return = v(xmacro.xreg.rep)
set voltage_plot = $curplot
alter iz ac = 0

* inject current
alter ishunt ac = 1
ac dec 20 10 10g
let i_forward = (v(xmacro.xreg.rep) - v(xmacro.xreg.sense))/$sense_ohm

* combine the two runs
let v_return = {$voltage_plot}.v_return
let v_forward = v_return + $sense_ohm
let t_voltage = -v_return/v_forward
let i_return = i_forward - 1
let t_current = -i_return/i_forward
let loop = (t_voltage*t_current - 1)/(t_voltage + t_current + 2)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
let dc_gain_db = loop_db[0]

* find the margins
let ugf_hz = -1
let phase_ugf = 1000
let f180_hz = -1
let gain_f180 = 1000
meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_ugf find loop_deg at=ugf_hz
meas ac f180_hz when loop_deg=-180 fall=1
meas ac gain_f180 find loop_db at=f180_hz
if (ugf_hz < 0) or (f180_hz < 0) or (phase_ugf > 999) or (gain_f180 > 999)
  echo "Error: regulator_loop: a loop gain measure found no point"
  quit 1
end
let phase_margin_deg = 180 + phase_ugf
let gain_margin_db = -gain_f180
let ugf_mhz = ugf_hz/1e6
let f180_mhz = f180_hz/1e6
echo "regulator_loop: dc gain $&dc_gain_db dB, unity gain $&ugf_mhz MHz, -180 deg at $&f180_mhz MHz"
echo "phase_margin_deg = $&phase_margin_deg"
echo "gain_margin_db = $&gain_margin_db"
.endc
.end

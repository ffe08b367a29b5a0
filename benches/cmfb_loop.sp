* common-mode loop gain

.include fixture.spice
.include held_gates.spice
.include ../spice/iwavehold_analog.spice

* hold the mixer at its common mode, enable the macro
vmixp mixp vcm 0
vmixn mixn vcm 0
ven en 0 {vdd}

* drive the phase inputs at DC, one state at a time from the control block
vr_p1 r_p1 0 0
vr_p1a r_p1a 0 0
vr_p1b r_p1b 0 0
vr_p2 r_p2 0 0
vr_p2a r_p2a 0 0
vr_p2b r_p2b 0 0
vr_dump r_dump 0 0
vr_hold r_hold 0 0

* place the macro with the cmfb output apart from the sinks' control
xmacro vdd 0 vinp vinn iinp iinn iinp iinn cm_out cm_ctl ioutp ioutn vddc vq vcm en
+ r_p1 r_p1a r_p1b r_p2 r_p2a r_p2b r_dump r_hold
+ p1 p1_b p1a p1a_b p1b p1b_b p2 p2_b p2a p2a_b p2b p2b_b dump dump_b hold hold_b iwavehold_analog

* Break the loop at cm_ctl with a series voltage and a shunt current (Tian et al.,
* "Striving for small-signal stability", IEEE Circuits and Devices Magazine, 2001).
vinject cm_out cm_ctl dc 0 ac 0
iinject 0 cm_out dc 0 ac 0

.csparam vhigh={vdd}

.control
set num_threads=1
save cm_out vinject#branch vddc vq iinp iinn cm_ctl

* list the phase levels, one column a state (p1a, p1b, dump)
* The dump column is cycles 9 to 11. iinp and iinn see the same dump composites in
* every cycle with dump high, so one of them stands for all.
compose level_p1 values 1 1 0
compose level_p1a values 1 0 0
compose level_p1b values 0 1 0
compose level_p2 values 0 0 1
compose level_p2a values 0 0 1
compose level_dump values 0 0 1

let k = 0
foreach state p1a p1b dump
  echo "cmfb_loop: state $state"

  * set the phase inputs
  foreach phase p1 p1a p1b p2 p2a dump
    let level = level_{$phase}[k]*vhigh
    alter vr_{$phase} dc = $&level
  end

  * check the operating point
  op
  let common_mode = (v(iinp) + v(iinn))/2
  let cm_error_mv = (common_mode - v(vq))*1000
  let vddc_v = v(vddc)
  let vq_v = v(vq)
  let cm_ctl_v = v(cm_ctl)
  echo "cmfb_loop: $state vddc $&vddc_v V, vq $&vq_v V, cm_ctl $&cm_ctl_v V, common mode $&cm_error_mv mV from vq"
  if (vddc_v < 0.8) or (vq_v < 0.3)
    echo "Error: cmfb_loop: vddc or vq did not come up in state $state"
    quit 1
  end
  if abs(cm_error_mv) > 25
    echo "Error: cmfb_loop: the common mode of iinp and iinn is off vq in state $state"
    quit 1
  end

  * inject voltage
  alter iinject acmag = 0
  alter vinject acmag = 1
  ac dec 20 1k 10g
  let v_voltage = v(cm_out)
  let i_voltage = i(vinject)
  set voltage_plot = $curplot

  * inject current
  alter vinject acmag = 0
  alter iinject acmag = 1
  ac dec 20 1k 10g

  * combine the two runs
  let v_voltage = {$voltage_plot}.v_voltage
  let i_voltage = {$voltage_plot}.i_voltage
  let v_current = v(cm_out)
  let i_current = i(vinject)
  let loop = -1/(1 - 1/(2*(i_voltage*v_current - v_voltage*i_current) + v_voltage + i_current))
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
    echo "Error: cmfb_loop: a loop gain measure found no point in state $state"
    quit 1
  end
  let pm = 180 + phase_ugf
  let gm = -gain_f180
  let ugf_mhz = ugf_hz/1e6
  let f180_mhz = f180_hz/1e6
  set pm_$state = $&pm
  set gm_$state = $&gm
  echo "cmfb_loop: $state dc gain $&dc_gain_db dB, unity gain $&ugf_mhz MHz, -180 deg at $&f180_mhz MHz"
  echo "unity_gain_{$state}_mhz = $&ugf_mhz"
  echo "phase_margin_{$state}_deg = $&pm"
  echo "gain_margin_{$state}_db = $&gm"
  let k = k + 1
end

* take the worst state
compose margins values $pm_p1a $pm_p1b $pm_dump
compose gains values $gm_p1a $gm_p1b $gm_dump
let phase_margin_deg = vecmin(margins)
let gain_margin_db = vecmin(gains)
echo "phase_margin_deg = $&phase_margin_deg"
echo "gain_margin_db = $&gain_margin_db"
.endc
.end

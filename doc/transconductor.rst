Transconductor
==============

The transconductor turns the mixer's differential voltage into the current
that the delay cell samples. Each side has a PMOS follower (MSA, MSB) whose
local loop holds its source on the input plus a constant VSG, so the
degeneration resistor RD between the two sources carries the input voltage
over its own resistance, about 13 kOhm. The loop device (MIA, MIB) takes
the tail current that the follower and RD leave and drives it into the
cell. The loop holds that current at the tail's less the follower's and
the resistor's whatever the cell's node does, so the loop device acts as
its own regulated cascode. The output sinks (MKA, MKB), which the cmfb
trims, sit under NMOS cascodes (MEA, MEB), so the cell's node does not
reach them either.

Replicas of the sense diode and of the follower set the mixer's common
mode vcm, a port of the macro. With vcm, the followers' sources sit 0.4 V
above a sense diode's VGS at every corner, wherever the follower's VSG
lies, and the loop device keeps 0.19 V or more above its saturation
voltage.

.. list-table::
   :header-rows: 1

   * - Devices
     - Role
     - Current at tt
   * - MTA, MTB
     - split tails, pfet_01v8 192/4
     - 59 uA
   * - MSA, MSB
     - followers, pfet_01v8_lvt 160/1 in weak inversion
     - 10 uA
   * - MXA, MNA (MXB, MNB)
     - sense diode and inverting gain stage, nfet_01v8 8/2
     - 10 uA
   * - MGA, MGB
     - gain-stage loads, which set the follower current
     - 10 uA
   * - MIA, MIB
     - loop devices, pfet_01v8_lvt 480/0.35, drain on the cell
     - 49 uA, 19 to 79 uA over plus or minus 2J
   * - MKA, MEA (MKB, MEB)
     - output sinks trimmed by the cmfb (nfet_01v8 60/4) and their cascodes
     - about 49 uA
   * - MRP, RR, MRX, MRS, MRN
     - common-mode reference for the mixer
     - 5 uA a branch

Headroom stack
--------------

Five conditions hold the stack in saturation. With v_d the drive a side
and 50 mV of margin on each saturation voltage:

- tails: VDD - (vcm + v_d + VSG_S) >= VDSAT_T + 50 mV
- followers: vcm - v_d + VSG_S - VGS_X >= VDSAT_S + 50 mV
- gain stages: vcm - v_d + VSG_S - VSG_I >= VDSAT_N + 50 mV
- loop devices: vcm - v_d + VSG_S - V_cell >= VDSAT_I + 50 mV
- sinks and cascodes: V_k >= VDSAT_K + 50 mV and V_cell - V_k >= VDSAT_E
  + 50 mV, with V_k = V_co - VGS_E

The reference makes vcm = VGS_RX + I_R R_R - VSG_RS, so the followers'
mid-point is vcm + VSG_S = VGS_X + 0.4 V. The first two conditions then
read VDD - VGS_X - 0.4 V - v_d >= VDSAT_T + 50 mV and 0.4 V - v_d >=
VDSAT_S + 50 mV, and the follower's own VSG has left both. The table gives
each term at the operating point with the drive that makes 2J, side A
taking the low input and the most loop-device current, and side B the
least current into the cell. It comes from the stack bench in the
crossing configuration (`signoff sim crossings/iwavehold.toml stack`, run
stack3 of 25 December 2026, schematic netlists), in mV.

.. list-table::
   :header-rows: 1

   * - Term
     - ss, -40 C, 1.62 V, passives high
     - ss, -40 C, 1.62 V, passives low
     - ff, 105 C, 1.62 V
     - fs, 27 C, 1.62 V
     - tt, 1.8 V
   * - drive v_d a side
     - 221
     - 165
     - 211
     - 201
     - 199
   * - vcm
     - 385
     - 387
     - 706
     - 702
     - 535
   * - VSG_S, low and high side
     - 802, 719
     - 803, 742
     - 374, 295
     - 444, 369
     - 623, 553
   * - source node, low and high side
     - 966, 1325
     - 1025, 1294
     - 868, 1212
     - 945, 1271
     - 959, 1286
   * - tail VSD and VDSAT_T
     - 295, 142
     - 326, 161
     - 407, 185
     - 348, 165
     - 513, 172
   * - VGS_X (xa) and VDSAT_S
     - 732, 51
     - 750, 54
     - 629, 81
     - 710, 69
     - 689, 66
   * - VSG_I, ga and VDSAT_N
     - 645, 321, 103
     - 641, 384, 115
     - 171, 697, 157
     - 255, 690, 130
     - 433, 527, 134
   * - cell node and VDSAT_I (side A)
     - 665, 46
     - 679, 46
     - 597, 80
     - 658, 65
     - 626, 61
   * - V_k, VDSAT_K and cell node (side B)
     - 197, 112, 635
     - 222, 128, 649
     - 272, 170, 567
     - 235, 143, 628
     - 244, 149, 596
   * - margins: tail, follower, gain, loop, sink, cascode
     - 153, 184, 218, 256, 84, 394
     - 165, 221, 269, 299, 95, 380
     - 222, 158, 539, 192, 103, 224
     - 183, 166, 560, 221, 92, 337
     - 342, 204, 392, 272, 95, 294

The sinks hold the least margin, 84 mV at ss, -40 C. The fixed-mixer
design that this one replaces had about 0.12 V between the tails at ss,
-40 C and the output device at ff, 105 C, because its follower's VSG
spread over 0.35 V of corners with nothing to absorb it.

Offset budget
-------------

The offset budget comes from a contribution run,
`tclsh sweeps/offset_contributions.tcl 20`, which simulates the
transconductor with its own bias, rail and cmfb into diode loads at tt,
with the kit's mismatch models and 20 fixed seeds. Each group gets its
mismatch alone, and every other device gets mult=1e12, which scales its
mismatch to nothing. The figure is three sigma of the differential output
at zero input. The run was made on 25 December 2026 on the schematic
netlists of this design. sigma_VT is one device's threshold mismatch from
the A_VT of the architecture's budget.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices, type, area each
     - sigma_VT from A_VT
     - Three sigma (% of J)
   * - sense mirrors
     - MXA, MNA, MXB, MNB, nfet_01v8, 16 um2
     - 0.85 mV
     - 7.42
   * - output sinks
     - MKA, MKB, nfet_01v8, 240 um2
     - 0.22 mV
     - 4.68
   * - followers
     - MSA, MSB, pfet_01v8_lvt, 160 um2
     - 0.86 mV
     - 3.01
   * - tails
     - MTA, MTB, pfet_01v8, 768 um2
     - 0.21 mV
     - 1.84
   * - gain-stage loads
     - MGA, MGB, pfet_01v8, 128 um2
     - 0.52 mV
     - 1.17
   * - loop devices and cascodes
     - MIA, MIB, MEA, MEB
     - inside the loop
     - 0.10
   * - references and replicas
     - MBD, MBM, MPD, MPO, MNO, MRP, MRX, MRS, MRN, RR
     - common to both sides
     - 0.01
   * - degeneration
     - RD
     - one device
     - 0.01
   * - all devices together
     -
     -
     - 9.40

The groups add in power to 9.5 %, close to the 9.40 % of every device
together. The macro's offset row gives 6.5 % of J at tt, which is less than
the transconductor alone into diode loads, and 6.45 % and 6.3 % at ss_cold
and ff_hot (crossing run), so the 4 % target and the 5 % row are both
missed. The sense mirror leads. The kit's mismatch model varies its
voff as well as its threshold, which weighs most in weak and moderate
inversion, where the mirror sits at 10 uA and W/L 8/2. The 3.5 % share of the
architecture would need the mirror near 2 % and the sinks near 1.5 %. A
mirror of four times the area slows the sense node below the loop's
crossover (design failure notes, long sense mirror), and a smaller
follower current slews (the 5 uA attempt). The sinks moved from W/L
40/5.5 to 60/4 for a lower VDSAT under their cascodes, which raised their
share.

Output stiffness and settling
-----------------------------

The current into the cell must move less than 0.1 % of full scale (30 nA)
over the last 4 ns of p1b. In the old design the loop device sat at the
edge of saturation, and the current followed the cell's node as the fine
composite connected (0.64 uA, 2.1 % of full scale, at tt). Now the loop
device keeps 0.19 V or more above its saturation voltage, so the loop's gain raises its output
resistance, and the sinks are cascoded. The drift that remains comes from
the local loop still settling after the mixer's step 41 ns before p1b
falls: input_drift_pct is 0.099, 0.179 and 0.136 % at tt, ss_cold and ff_hot
(pattern bench, sign-off run in the working tree on 25 December 2026),
against the 0.1 % target, so the target is missed at the corners. In
transient step runs outside the project's benches, which are not kept,
the transconductor into diode loads settled a 50 mV input step to 0.1 %
in 31 ns at tt and a 2J step in 35 ns at ss_cold, with the loop device's gate-source capacitance as the
loop's compensation and the 10 uA of the gain-stage load as ga's pull-up.

Distortion
----------

The thd bench also takes the THD of the sampled input current, which is
the transconductor's own: -65.9, -65.0 and -68.9 dB at tt, ss_cold and
ff_hot (gm_thd_db, sign-off run in the working tree on 25 December 2026),
inside its -59 dB share at every corner.

Power
-----

The macro draws 0.927 mW at tt (power row, same run), inside the 1 mW row
and 0.15 mW above the 0.779 mW of the old design. The transconductor's
share is its tails (2 x 59 uA), gain-stage loads (2 x 10 uA), the 20 uA of
its PMOS source diode and about 20 uA of cascode bias and reference, about
0.33 mW against the 0.22 mW of the architecture's budget. The tails
cannot shrink: the 44 uA they carry at ss_cold must still cover the
follower's 7.5 uA and 30 uA of signal.

Noise
-----

The stack bench's .noise run takes the transconductor's differential
output noise through a 1 ns pole, the fine composite's sampling time
constant at tt, and gives 81 nA rms at tt (68 to 94 nA over the corners
above, run stack3), against the 12 nA share of the architecture's noise
budget. The tails and the trimmed sinks each put their full 4kT gamma gm
into the output, and at 0.15 to 0.2 V of overdrive they set most of it.
The share would need about 50 times less noise power:
either overdrive that the stack has no room for, or a sampling time
constant several times longer, which the fine phase cannot settle at
ss_cold. The target stays missed.

Choices
-------

- The mixer's common mode follows the corners (0.39 V at ss, -40 C to
  0.71 V at ff, 105 C). It comes from a replica of the sense diode rather
  than of the composite node, because the sense diode's VGS is what the
  follower's low side must clear. A passive NMOS mixer wants a low common
  mode, and 0.71 V is the highest the stack asks for.
- The follower and gain stage run at 10 uA, not 5 uA (Kinget,
  "Device mismatch and tradeoffs in the design of analog circuits").
  At 5 uA the gain stage's load slewed ga after a large step and the
  pattern error was 4.97 % at ss_cold. The current that buys speed also
  doubles the mirror's mismatch current, which now leads the offset.
- The sense mirror is nfet_01v8 (A_VT 3.4 mV um) rather than
  nfet_01v8_lvt (5.5). The follower stays pfet_01v8_lvt, because a
  standard-Vt follower adds about 0.35 V to the stack.
- The sinks are cascoded, and the loop device drives the cell itself,
  with the loop as its cascode. A folded output with a cascoded PMOS
  source met every margin but drew about 0.17 mW more (macro 1.10 mW against
  the 1 mW row), and a PMOS cascode on the loop device found no room at
  ss, -40 C. A copy of the loop device's current from a diode met the
  headroom but cost THD and offset.
- RD stays a res_high_po resistor between the followers' sources, fed from
  the mixer through 1 kOhm a side.

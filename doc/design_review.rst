Design review
=============

The plan was read before any design work by reviewers who had no part in it
and who had only the requirements and the plan. They worked concrete cases
through it by hand, with the kit's models and Liberty files, and ran no
simulation. Twelve faults were found and the plan was changed for each. No
requirement was eased. A second reading of the plan found two more cases
(13 and 14). A review of the whole circuit on transistors, run at corners
that sign-off does not run, and of the plan for the drawn cell found cases
15 to 22, and the work on them found cases 23 and 24. The crossing runs
found case 25, and a review of the plan for the model, the logic bench and
the flow found cases 26 to 28. A review of the built macro found the cases named
T1 to T5 and C1 in the section of that name below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 320 clock edges are exactly 20 periods. With the cycle counter reset
       to cycle 0, ready rose in cycle 0, where p1 is low and no current
       reaches the output, so the first sample after ready read -100 % and
       the first valid one came 43 ns late.
     - high
     - In reset the cycle counter holds the value from which the 320th edge
       starts cycle 7, so ready rises on the edge on which the load takes
       its first valid sample.
     - wake bench (wake_time, wake_error); the sequencer's Icarus bench
       checks ready against the 320th edge
   * - 2
     - At ss_cold a pfet_01v8_lvt input pair with its gates at 0.7 V put the
       tail drains at 1.45 V, leaving 0.17 V of the 0.4 V the tails need.
       At ff_hot, sinks at 0.35 V overdrive sat on a 0.34 V node.
     - high
     - The mixer common mode is 0.35 V with at most 0.2 V a side, and the
       tails and sinks run at 0.15 to 0.2 V overdrive on larger area.
     - headroom bench, which includes the tails, pair and sinks
   * - 3
     - With 50 uA tails a 2J output swings each input device from 20 to
       80 uA, which alone gives -47 to -53 dB of THD.
     - high
     - The transconductor's own THD is held to -59 dB at 2J.
     - thd bench, which prints the transconductor's THD beside the macro's
   * - 4
     - The start-up row compared the bias current with the same run's final
       value, so a beta multiplier stuck at zero read 0 % and passed.
     - high
     - The reference is the current the same bias reaches when started by
       en in the same bench, and the bench fails when that reference is
       under half its design value.
     - startup bench; the planted fault that removes the start-up device
   * - 5
     - An NMOS-core beta multiplier on res_high_po moves J from about 8 uA
       (ss_cold) to 28 uA (ff_hot), outside the 11 to 20 uA that the class
       AB range allows.
     - high
     - J comes from a PMOS-core beta multiplier, whose pfet mobility moves
       little with temperature.
     - startup bench, which prints J at each corner
   * - 6
     - Tails and sinks of 40 um2 gave 4.3 % of J of offset before the pair
       and the switches were counted.
     - high
     - Offset is split 3.5 % to the transconductor and 1 % to the switches,
       and the current sources are sized at the worst corner's current.
     - offset bench, 20 fixed seeds at tt
   * - 7
     - In cycles 4 and 7 no diode-connected composite is on iinp and iinn,
       so their impedance rises from about 2 kOhm to over 100 kOhm and the
       common-mode loop keeps 4 to 20 degrees of phase margin.
     - medium
     - The cmfb sense is disconnected and cm_ctl held on a capacitor in
       cycles 4 and 7. The loop is judged in the p1a, p1b and dump states.
     - cmfb_loop bench in three states; pattern bench
   * - 8
     - The rail carries 23 to 24 composites (macro, load copy, termination,
       replica), about 400 uA with class AB peaks, against 240 uA sized.
     - medium
     - The pass device and loop are sized for 400 uA, and the headroom and
       regulator loop benches run with the full load on vddc.
     - headroom bench; regulator_loop bench
   * - 9
     - The macro exported no buffered phases, so a load copy had no p1 and
       the next stage could not find its own p1b.
     - medium
     - The buffered phase bus is a macro port and drives every load copy.
       Its load counts in the macro's power.
     - every bench built on the fixture; power bench
   * - 10
     - The flops' clock pins alone took 0.18 mW at 160 MHz, and the cell has
       ten composites, not eight, so the power margin fell to 0.13 mW.
     - medium
     - The ready counter's clock is gated once ready is high, and the power
       budget was rebalanced.
     - power and sleep benches
   * - 11
     - Two blocks at -56 dB sum to -50 dB when their harmonics add in
       phase, so thd_typical had no margin.
     - medium
     - Each block is held to -59 dB.
     - thd bench
   * - 12
     - Flops reset only by an asynchronous en that starts low see no edge in
       Icarus, so they stay unknown.
     - medium
     - The reset test starts with en unknown and then drives it low.
     - the sequencer's Icarus bench in make test starts with en unknown
       and finds no unknown output; the sign-off row waits for the logic
       bench (signoff/pending)
   * - 13
     - Power and sleep are judged on the synthesised sequencer netlist,
       which has no clock tree or wire capacitance. Each 100 fF on the
       clock net costs 52 uW at 160 MHz, and 6.3 fF switched ahead of the
       clock gate draws the whole sleep budget.
     - medium
     - Once the flow is built, the power and sleep benches use its routed
       netlist with wire capacitance, and no cell may stand between the clk
       pin and the clock gate.
     - not built yet, listed in signoff/pending
   * - 14
     - With en tied high while vdd ramps, no flop is ever reset, so ready
       can power up high while the bias and rail are still starting.
     - medium
     - en must be held low until vdd is within range and then raised, as
       the datasheet states.
     - datasheet rule; a supply-ramp case for the sequencer is listed in
       signoff/pending
   * - 15
     - The benches' check that the rail and bias came up only echoed a
       line, so a macro with a dead vddc or vq still printed figures that a
       row could pass.
     - medium
     - The measurement script that every transient bench runs after its
       deck reads the vddc and vq columns and stops the run when either is
       dead. Benches that print their own figure write the two columns for
       it, and the sleep bench checks its supply and clock.
     - tests/alive.test (a dead vddc and a dead vq column fail)
   * - 16
     - cmfb_loop set vddc with an ideal amplifier and vq with an ideal
       source and stood switchless diodes in for the cell, and
       regulator_loop loaded the rail with 24 diodes, so neither loop was
       shown on the blocks it serves.
     - medium
     - Both benches run the real bias, regulator, transconductor, cmfb,
       phase buffer and cell with its load copy and termination, with the
       phase bus held at DC, and break the loop at one point with Tian's
       double injection. On the real load the regulator had 41.5 deg of
       phase margin, so a 15 um by 15 um MIM now sits from the pass gate
       to vdd.
     - cmfb_loop (p1a, p1b and dump states), regulator_loop (p1a with 2J
       held, the heaviest rail load)
   * - 17
     - At ff, 1.62 V and 105 C the transconductor's output devices MIA and
       MIB sit in triode at the end of p2b (headroom -81 mV), because the
       source node follows the input while the drain sits on the cell's
       node. CI's three corners saw only -5 mV.
     - high
     - The headroom row now runs at 1.62 and 1.98 V at every corner. The
       transconductor variants tried (see the design failure notes) each
       broke another row, so the row stays open with its best figure.
     - headroom; crossing runs
   * - 18
     - The transconductor's own THD is -54.9 dB at ff_hot against the
       -59 dB that the budget allots each block.
     - medium
     - The split is held by the macro figure instead (see below the table).
     - thd (thd_db and gm_thd_db)
   * - 19
     - Offset was 7.6 % of J three sigma against 5 %, set by the
       transconductor's local loops.
     - high
     - Resizing the mirror that sets the follower current cut the block's
       offset but slowed the local loop and broke the pattern row. The row
       stays open with its best figure and recorded attempts.
     - offset over 20 seeds at tt
   * - 20
     - The pattern row had 14 % margin at tt, which the drawn cell's
       capacitance would take.
     - high
     - See the note on the pattern error below the table.
     - pattern on the extracted cell at every corner
   * - 21
     - CI time once every macro bench simulates the extracted cell, with
       the model bench and flow still to come.
     - high
     - The extraction's slowdown was measured on the pattern bench at tt
       as soon as the cell was drawn (1.56 times the schematic's CPU
       time). The offset and sleep records were shortened to what their
       rows need, and the two configurations run side by side. CI took
       1509 s on 8 cores, which leaves about 5 of the 10 minutes the
       model bench and flow need.
     - CPU time record (doc/cpu_time.rst)
   * - 22
     - Dropping every wire-load estimate once the cell is drawn would lose
       about 1 pF of routes between blocks (phase bus, signal nets, vddc
       and vq) that the cell's own extraction does not hold.
     - medium
     - Only estimates inside the drawn cell go, and the cell's schematic
       has none. The cw_* capacitors between blocks in iwavehold_analog
       stay, and the cell's own bench carries the same estimates.
     - pattern, thd, power on the extracted cell; cell_transmission
   * - 23
     - A single diode composite terminating the load copy let the node rise
       with the class AB current, and the load copy's memory B PMOS kept
       1.7 mV of margin at ff_hot. A real next stage holds the node near
       its quiescent level at the end of p1b.
     - medium
     - The termination is three diode composites a side, which adds four
       composites to the rail.
     - headroom
   * - 24
     - The cell's transmission error moves about 0.2 % for each fF of
       difference between the p and n tap nodes (y). With the path
       switches in a row of their own the taps carried 36 to 50 fF and
       cell_transmission read 1.18 % at ff_hot.
     - high
     - The path and matching switches sit beside each memory, which brings
       the taps to 10 to 13 fF.
     - cell_transmission at three corners on the extracted cell
   * - 25
     - The bias core that set J by the threshold difference of a
       standard-Vt and a low-Vt PMOS gave 10.6 uA at sf and 19.4 uA at fs,
       since the two flavours move apart at the skewed corners. At fs the
       macro's transmission error was -1.04 %.
     - high
     - J is set by a high-Vt PMOS diode against a standard-Vt twin of the
       same geometry, whose thresholds move together at sf and fs. J is
       12.7 to 18.0 uA at every sign-off and crossing corner.
     - startup bench at the sign-off corners and the crossing runs;
       transmission at the fs crossing
   * - 26
     - The model is compared with the transistors on the transmission
       error alone, which cannot see a wrong Gm or a wrong sign of the
       offset, since both cancel in the ratio of output to input current.
     - medium
     - The model's own tests give known answers for Gm, the sign of the
       offset and the third-order term through Icarus, and the planted
       coupling fault moves the model's own transmission error out of its
       limit.
     - tests/model.test; the faults own_node_coupling and
       own_node_coupling_model
   * - 27
     - The power and sleep benches include the sequencer's routed netlist,
       which no bench makes. In a fresh clone the benches would find no
       file, or a stale one.
     - high
     - The OpenROAD flow is a target of `make build`, which runs before
       `signoff run`, and it writes the routed netlist with each net's wire
       capacitance as the SPICE that both benches include.
     - `.ci/run` in a clean clone; the flow bench reads the same run's
       reports
   * - 28
     - The kit's integrated clock-gating cell draws about 0.033 pJ at its
       CLK pin on every clock edge whatever its enable, 2.7 uA at 160 MHz
       and ff_hot with en low, over the 2 uA power-down limit.
     - high
     - The clock gate at the clk pin stays a plain AND gate, timed as a
       clock gate, with no cell between the pin and the gate. The
       clock-gating cell serves only behind the AND, for the ready
       counter.
     - flow/check_clock.tcl in the flow (exactly one and2 on clk); sleep
       bench on the routed netlist at every corner

Review of the built macro
-------------------------

A review of the built macro read the netlists and waveforms of a clean-clone
run and ran benches at corners that CI does not run. Cases T1 to T5 are
the transconductor's, and C1 and C2 are the delay cell's. The figures of the fixes
come from the sign-off runs in the working tree on 25 December 2026
(schematic blocks and the extracted delay cell) and from the stack bench
in the crossing configuration (run stack3).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Offset 6.59 % of J three sigma against 5 %. The follower-current
       mirror and the pfet_01v8_lvt follower reach the degeneration node
       one for one.
     - high
     - A new transconductor with a 160 um2 follower in weak inversion and
       a standard-Vt sense mirror, and an offset budget by device group
       from a contribution run. Still 6.5 % of J: the mirror at 10 uA
       leads it, and each faster or larger mirror broke the loop's
       settling. The row stays open.
     - offset (20 seeds); sweeps/offset_contributions.tcl, in
       doc/transconductor.rst
   * - T2
     - Headroom -80 mV at ff_hot, 1.62 V and -116 mV at fs, 1.62 V. The
       follower's VSG spreads 0.20 to 0.31 V against about 0.12 V of room.
     - high
     - The mixer's common mode comes from the transconductor's vcm port,
       made from replicas of the follower and the sense diode, so the
       followers' sources sit 0.4 V above the sense diode's VGS. Every
       term keeps 84 mV or more in the stack bench, and the headroom row
       gives 72.8 mV at worst.
     - headroom at both supplies; stack bench; `make crossings`
   * - T3
     - The current into the cell moves 0.64 uA (2.1 % of full scale) in
       the last 4 ns of p1b, because MIA sits at the edge of saturation.
     - high
     - The loop device keeps 0.19 V or more above its VDSAT, so the loop
       holds its current, and the sinks are cascoded. input_drift_pct is
       0.099, 0.179 and 0.136 % at tt, ss_cold and ff_hot, against a
       0.1 % target.
     - pattern (input_drift_pct, error_pct)
   * - T4
     - A fixed 0.2 V drive gives 27.5 uA at ss_cold and 34 uA at ff_hot,
       so the 2J rows see 1.83J at ss_cold.
     - medium
     - Each bench trims its drive from the transconductor's own Gm in its
       first 290 ns and prints the drive and the sampled input: 29.94 to
       30.01 uA at 2J, 14.97 to 14.99 uA at J.
     - pattern, thd, headroom, transmission (drive_mv, input_ua)
   * - T5
     - A 3J step gives +1.85 % at ff_hot while the README claims 4J for
       the composite.
     - low
     - The cell alone prints 3J and 4J figures from its transmission
       record (-1.05 % and -1.70 % at ff_hot), and the datasheet and
       README state the macro's range from the stack bench (2.9J at
       ss_cold).
     - cell_transmission (error_pct_3j, error_pct_4j); stack (range_j)
   * - C1
     - A stored NMOS gate holds only about 70 fF of gate capacitance, so
       1 fF of coupling moves its current by about 1 %; sampled noise 38
       to 52 nA a step.
     - high
     - A 150 fF MIM capacitor on each stored NMOS gate, sized from the
       fine phase's settling at ss_cold. The sampled noise is 26.6 to
       38.8 nA a step.
     - model bench (noise_a_rms); pattern; cell_transmission
   * - C2
     - Levels changed in p2 gave 1.24 % at tt: the input and memory A's
       drain ran beside held gates.
     - high
     - Shield tracks around the stored gates, tap tracks by the row,
       switches lifted to the row's top.
     - pattern (error_pct_p2)

Distortion split at ss_cold
---------------------------

The budget gives each block -59 dB so that the two stay under -53 dB when
their harmonics add in phase, which the -50 dB row at tt needs. The
transconductor meets that at tt (-63.3 dB) and ff_hot (-61.9 dB) but
gives -56.8 dB at ss_cold (thd bench, gm_thd_db, clean-clone sign-off run
of 24 December 2026 after the CPU-time changes, extracted cell). At
ss_cold the row is -44 dB, so the transconductor's -56.8 dB leaves the
delay cell up to -46.3 dB with the harmonics in phase, or -44.2 dB if
they add in power. The macro measures -50.4 dB there, 6.4 dB inside the
row, and -54.2 dB at tt, 4.2 dB inside the -50 dB row. The split at
ss_cold is therefore transconductor -56.8 dB against a cell share of
-46.3 dB at worst. With
the earlier bias core the same split held at ff_hot instead
(transconductor -53.7 dB, macro -50.6 dB).

Pattern error on the drawn cell
-------------------------------

On the schematic cell the pattern error was 0.85 % of full scale at tt,
0.69 % at ss_cold and 0.24 % at ff_hot. Sampled one period apart, the
error at tt comes mostly from the transconductor's output current still
ringing at the end of p1b, after the cell has left iinp floating in cycle
4. On the extracted cell the figures are 0.99 %, 1.15 % and 1.47 % (whole
sign-off run with the bias of high-Vt and standard-Vt twins), inside the
1.0 % row at tt and the 1.5 % row at every corner. At tt the figure is
only 0.006 points inside its row. With the earlier bias core, ff_hot gave 1.81 % because a 1.9 fF
coupling from the input track onto a floating stored gate moves it; the
layout attempts on that coupling are in the design failure notes.

iwavehold datasheet
===================

iwavehold delays a differential baseband current by one sample period of
100 ns at 10 MS/s. The mixer's voltage is turned into current by a
degenerated transconductor, held for one period in two class AB S2I
memories in cascade, and driven into the next sampled-data stage, which
shares the macro's composite rail, reference and phase bus. The macro
sleeps with en low and is ready 320 clock cycles after en rises.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 105 C
   * - Clock clk
     - 160 MHz, 16 cycles a sample period
   * - Mixer common mode
     - from the vcm port (0.39 V at ss_cold to 0.69 V at ff_hot), through 1 kOhm a side, at most 0.23 V of swing a side at 2J
   * - J, quiescent current of a composite
     - 15 uA at tt, 11 to 20 uA at every corner
   * - Full scale
     - plus or minus 2J (30 uA) a side

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
   * - vinp, vinn
     - input
     - mixer voltage around vcm
   * - vcm
     - output
     - the mixer's common mode, from replicas of the transconductor's follower and sense diode; a reference for the mixer's load, which must draw no DC current from it
   * - ioutp, ioutn
     - output
     - delayed current, positive out of the macro into the next stage
   * - vddc
     - output
     - regulated composite rail, shared with the next stage
   * - vq
     - output
     - gate voltage at which a composite carries J, shared with the next stage
   * - clk
     - input
     - 160 MHz clock
   * - en
     - input
     - enable, synchronous to clk, changed only while clk is low
   * - ready
     - output
     - high from the edge at which the next stage takes its first valid sample
   * - p1, p1a, p1b, p2, p2a, p2b, dump, hold and their complements (suffix _b)
     - output
     - buffered phase bus for the next stage

Timing
------

The sequencer counts 16 cycles a period. A phase is high during the
listed cycles. Every phase comes from a flop, and cycles 0, 4, 8 and 12
keep one cycle of non-overlap between dependent phases.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - Action
   * - p1
     - 1 to 7
     - memory A takes the input, memory B drives the output
   * - p1a
     - 1 to 3
     - memory A coarse composite diode-connected, its fine composite parked at vq
   * - p1b
     - 5 to 6
     - memory A fine composite diode-connected; the sample is taken when p1b falls
   * - p2
     - 9 to 15
     - memory A drives memory B
   * - p2a
     - 9 to 11
     - memory B coarse
   * - p2b
     - 13 to 14
     - memory B fine
   * - dump
     - 0, 8 to 15
     - the input current flows into the dump composites
   * - hold
     - 4, 7
     - the common-mode loop is held on its capacitor

The next stage takes the output when its own p1b falls, at the start of
cycle 7. en must be held low until vdd is within range and then raised just
after a falling clock edge. ready then rises on the 320th rising clock edge
(about 1.998 us later), which is the edge at which the next stage takes its
first valid sample.

Figures
-------

The figures come from one `signoff run signoff/iwavehold.toml` and one
`signoff run signoff/s2i_delay.toml` in the working tree on 25 December
2026, after the delay cell's layout was changed to keep moving nets off
its held gates, over tt, ss_cold and ff_hot. s2i_delay and the load copy are its
extracted layout (capacitance only). Every other block is a schematic with
wire-load estimates between blocks. signoff's own table calls the macro
rows "on the schematic" because only s2i_delay is drawn.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - Pattern delayed by one period, worst sample error (% of full scale)
     - at most 1.0 at tt, 1.5 at every corner
     - 0.49
     - 0.69
     - 0.45
   * - Transmission error (%)
     - -1 to 1 (stretch -0.3 to 0.3)
     - -0.47
     - -0.65
     - -0.38
   * - THD of the delay path, 2J sine (dB)
     - at most -50 at tt, -44 at every corner
     - -64.5
     - -58.9
     - -64.8
   * - Time from enable to ready (us)
     - at most 2
     - 1.99672
     - 1.99669
     - 1.99671
   * - Output error when ready rises (%)
     - -1 to 1
     - 0.000
     - 0.021
     - 0.010
   * - Power-down supply current (uA)
     - at most 2
     - 0.004
     - 0.005
     - 0.071
   * - Regulator phase margin (deg)
     - at least 45
     - 57.9
     - 63.2
     - 56.5
   * - Regulator gain margin (dB)
     - at least 10
     - 21.8
     - 23.1
     - 21.4
   * - Common-mode loop phase margin (deg)
     - at least 45
     - 89.4
     - 88.0
     - 91.8
   * - Common-mode loop gain margin (dB)
     - at least 10
     - 34.4
     - 32.3
     - 34.4
   * - Delay cell alone, transmission error (%)
     - -1 to 1
     - -0.52
     - -0.55
     - -0.47
   * - Least saturation margin at 1.62 V (mV)
     - at least 50
     - 83.4
     - 72.8
     - 80.9
   * - Least saturation margin at 1.98 V (mV)
     - at least 50
     - 87.7
     - 78.6
     - 83.3
   * - Bias start-up error, 1 and 100 us ramps (%)
     - -1 to 1
     - 0.023
     - 0.012
     - 0.028

The macro draws 0.930 mW at tt with a full-scale sine, the routed
sequencer with its wire capacitance and the phase bus included and the
next stage's rail current taken out. The output offset is -0.30 % of J
with a sigma of 2.06 % of J over 20 mismatch samples at tt, so three
sigma reaches -6.63 %, against 5 %.

The pattern bench runs two sequences of DC levels in one record. In the
first the levels change in cycle 0, after memory B has taken its sample
and before memory A writes. In
the second they change in cycle 10, while memory A holds its sample and
drives memory B, so that a coupling from the moving input onto a held
gate would reach the output. It includes full steps from +2J to -2J and
back. The rows take the worse of the two.

.. list-table::
   :header-rows: 1

   * - Pattern sequence, worst sample error (% of full scale)
     - tt
     - ss_cold
     - ff_hot
   * - levels change in cycle 0 (error_pct_cycle0)
     - 0.300
     - 0.691
     - 0.296
   * - levels change in cycle 10, in p2 (error_pct_p2)
     - 0.489
     - 0.659
     - 0.454

The benches that run at 2J set their drive from the transconductor's own
Gm in the first 290 ns of each run. The sampled input is then 29.95 to
30.01 uA in the pattern, thd and headroom benches at every corner, and
14.97 to 14.99 uA in the transmission bench, with drives of 177 to 221 mV
a side at 2J (88 to 110 mV at J).

Full scale is plus or minus 2J. The composite alone stays within 0.9 % of
transmission error from DC inputs of 3J and within 1.5 % from 4J
(cell_transmission bench, s2i_delay configuration, same day: 3J -0.56,
-0.63 and -0.81 %, 4J -0.57, -0.46 and -1.45 % at tt, ss_cold and ff_hot).
The macro's range is set by the transconductor, whose class A loop device
turns off near 2.9J at ss_cold, 3.3J at tt and 3.7J at ff_hot (stack
bench in the crossing configuration, same day).

Two rows are not met: the offset, which the transconductor's sense
mirror sets, and the model's agreement with the transistors. Each is
listed in signoff/pending with its reason. The transmission error misses
its 0.3 % stretch goal, which gates nothing.

The model agrees with the transistors within 0.25, 0.11 and 0.28
percentage points of transmission error at tt, ss_cold and ff_hot, against
a row of at most 0.2 (model bench, whose own macro transmission run uses
the extracted cell). The sequencer's logic bench around the model gives 0
failures and its reset test 0 unknown outputs (Icarus). Through the stock
OpenROAD flow the sequencer has 0 routing, DRC and antenna violations,
1.53 ns of worst setup slack (slow corner) and 0.157 ns of worst hold slack
(fast corner), with a 5 % derate. The model's SNDR estimate over 4096
samples is 53.0, 54.8 and 51.6 dB at tt, ss_cold and ff_hot, against the 56 dB
stretch goal. The sampled noise from .noise is 26.5 to 38.6 nA rms for each
memory step, down from 38 to 52 nA before the stored NMOS gates had
capacitors of their own.

Model
-----

rtl/iwavehold_model.sv is a real-number model of the macro. Its parameters
are fitted at each corner by the model bench from runs of the blocks alone
(the transconductor's DC sweep, a DC staircase of the extracted s2i_delay,
the bias and rail from en, and a .noise run of a held composite), and
never from the macro's own run. The table gives the fitted values from
the same sign-off run. The noise figure is an estimate from
.noise, since ngspice has no periodic noise analysis.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Transconductance gm_s (uS)
     - 75.6
     - 68.0
     - 84.9
   * - Transconductor third-order term gm_a3_per_a2 (1/A^2)
     - -1.19e6
     - -7.77e5
     - -1.03e6
   * - Memory step gain error memory_gain_error
     - -0.00369
     - -0.00409
     - -0.00314
   * - Memory step offset memory_offset_a (nA)
     - 1.8
     - 6.0
     - 2.2
   * - Memory step second-order term memory_a2_per_a (1/A)
     - 1.68
     - -3.49
     - -0.100
   * - Memory step third-order term memory_a3_per_a2 (1/A^2)
     - 4.12e5
     - 1.27e6
     - -5.64e5
   * - Sampled noise a memory step noise_a_rms (nA rms)
     - 33.3
     - 26.5
     - 38.6
   * - Wake time constant wake_tau_s (ns)
     - 118
     - 409
     - 138
   * - Model transmission error (%)
     - -0.719
     - -0.769
     - -0.660
   * - Macro transmission error, same command (%)
     - -0.468
     - -0.654
     - -0.377

Layout
------

.. figure:: plots/s2i_delay_layout.png

   s2i_delay, 160 um by 132 um, drawn by layout/s2i_delay.tcl (KLayout
   picture from scripts/plot_layout.py). From the bottom: memory A NMOS
   and PMOS rows, memory B NMOS and PMOS rows, dump composites. The
   stored-gate MIM capacitors, PMOS and NMOS, sit at the ends of each
   memory's rows.

Each memory's coarse and fine composites of both sides form one
common-centroid array of half-width devices (C+ F- C- F+ F+ C- F- C+) with
a dummy at each end. The coupling devices sit beside their array and the
switches beside their composites. Nets run on first metal stubs to one
second metal track each in the channel between rows, and ports leave on
third metal trunks at the left edge, where they are labelled.

The stored gates hold their samples while the input and the drains of
both memories move, so their tracks are kept apart from every moving net.
In the channel above each memory's NMOS row the tap nodes come first, the
two sides at one height, then a vss shield track, the eight stored gates,
a second vss shield track, and then the input, drains and vq. Each stored
gate's track runs over every stub that rises past it, so that the two
sides cross the same stubs. The switches sit at the top of their row,
which keeps their stubs short, and every tap between switch groups rises
on first metal to the upper shield. In the extraction of the cell
(`signoff extract signoff/s2i_delay.toml s2i_delay`, 25 December 2026) each stored gate
sees the two input nodes within 0.02 fF of each other (0.04 to 0.06 fF
each), memory B's stored gates see memory A's two drains alike, and a
stored gate sees its own tap node through 0.35 to 0.6 fF, the same on
both sides. The cell is clean in the kit's KLayout DRC deck and in
Magic, and matches its schematic in LVS.

Curves
------

The plots are drawn by scripts/plot_datasheet.tcl and
scripts/plot_model_spectrum.tcl from the waves of the pattern, thd, wake
and model benches at tt in the sign-off run of 25 December 2026 in the
working tree, with the extracted s2i_delay and every other block as a
schematic. `make plots` redraws them from `signoff sim` runs of the same
benches. The model's spectrum comes from the model bench at tt.

.. figure:: plots/pattern.png

   Pattern bench: the sampled transconductor current and the macro's
   output one period later, the levels changing in cycle 0 up to 1.7 us
   and in cycle 10 after it. The dots are the samples the next stage
   takes.

.. figure:: plots/spectrum.png

   Output spectrum of the 32-sample record of a 2J sine (thd bench), -64.5
   dB of THD over harmonics 2 to 9.

.. figure:: plots/wake.png

   Wake bench: vddc and vq after en rises at 103 ns, and the output
   samples that the next stage takes with +J at the input. The dashed line
   is the rise of ready.

.. figure:: plots/model_spectrum.png

   The model's output over 4096 samples of a coherent 2J sine (bin 127),
   with the sampled noise of the .noise run drawn from a fixed seed. This
   is an estimate from the model, not a transistor run.

Design notes
------------

Each memory stores its NMOS and PMOS gates on separate switches, each with
a half-size dummy, so a move of vddc between write and read does not reach
the stored current. Each stored PMOS gate also has 100 fF to vddc, and
each stored NMOS gate 150 fF to vss, the most that the fine phase's
settling at ss_cold allows. Each
stored gate has a half-width device of the same type with source and drain
on the other side's node, which cancels the Cgd coupling of a drain step
(Switched-current analog memories, "Cancelling capacitive coupling in
differential signal"). Each memory has series copies of its read-path
switches between its tap and its drains, on while it is written, so the
drain sees the same drop when written and read (Switched-current analog
memories, "Output switch compensation").

The transconductor, its headroom stack, its offset budget by device group
and its noise are described in doc/transconductor.rst.

Design failures
===============

Each entry is a failure met while the first whole circuit was built, with
its cause and the fix that is now in the design. Figures come from
schematic runs at tt unless a corner is named.

Delay cell lost 16 % of the signal
----------------------------------
The first delay cell, with plain composites and 2 um switches, gave a gain
of 0.834 (block bench with ideal phases). A memory node floats in cycles
4, 7 and 8 and sits at a different voltage when read than when written, so
its drain steps couple through Cgd into the stored gates. Each stored gate
now has a half-width NMOS and PMOS, drain and source on the other side's
node, so that a drain step moves both sides' gates alike and the
differential current does not change (Switched-current analog memories,
"Cancelling capacitive coupling in differential signal"). The gain rose to
0.942.

Switch drops changed the drain voltage between write and read
-------------------------------------------------------------
At 0.942 the rest of the loss came from the 30 mV that full scale drops
across a signal switch on the read path. The signal switches are now 4 um
wide, and each memory has series copies of its read-path switches between
its tap and its drains, on while it is written, so that the drain sees the
same drop in both phases (Switched-current analog memories, "Output switch
compensation"). The gain rose to 0.983.

Composite output conductance
----------------------------
At L = 0.5 um the composite's gds was about 28 uS, and the coarse step left
a signal-dependent residual that moved the fine node by 5 mV at full scale.
The composites moved to L = 1 um at the same W/L (nfet_01v8_lvt 8/1 under
pfet_01v8_lvt 24/1). The block bench then gave 0.26 % of full scale at tt,
0.54 % at ss_cold and 0.13 % at ff_hot.

Rail movement reached the stored currents
-----------------------------------------
On the regulated rail the pattern bench gave 1.08 % of full scale against
the 1.0 % limit, and 0.79 % with an ideal stand-in rail. The rail current
of class AB composites grows with the signal, so vddc moved by up to 6 mV
between the write and the read of a sample. With tied gates the stored
gate is split between the NMOS's capacitance to vss and the PMOS's to
vddc, so a move of vddc changed both currents, and the class AB swing of
gm made the change signal-dependent. Each composite now stores its NMOS
and PMOS gates on separate switches, each held by its own gate to source
capacitance. The pattern error fell to 0.35 % at tt.

Distortion from the rail movement
---------------------------------
With separate gates the THD of the delay path was -49.7 dB at tt against
-50 dB, and -54.3 dB on an ideal stand-in rail. A PMOS gate still sees
about 7 % of its capacitance towards the drains (its own Cgd, the coupling
device and the switch junctions), so it moves by less than vddc. A 100 fF
MIM capacitor (cap_mim_m3_1, 7 um by 7 um) from each stored PMOS gate to
vddc makes the gate follow vddc more closely: the THD became -54.1 dB at
tt. A MOS capacitor of the same size gave only -51.6 dB, since its
capacitance changes near threshold. The extra gate capacitance slows the
large steps, so the pattern error rose from 0.35 % to 0.86 % of full scale
at tt, within the 1.0 % limit.

Common-mode sense biased by the differential swing
--------------------------------------------------
With one differential pair sensing both inputs against vq, in weak
inversion, the pair's exponential law took the lower input as the common
mode. At full scale the loop settled with the inputs' mean 38 mV above vq
and 14.7 uA of common-mode current into the cell (transmission bench,
integration run). The cmfb now senses each input against vq in a pair of
its own at 0.14 V overdrive and sums the two, so an antisymmetric swing
cancels. The common-mode current fell to about 2 uA.

Common-mode sense pair in triode at ff_hot
------------------------------------------
With the two-pair sense, the load diode of the cmfb amplifier (nfet_01v8
W = 0.5 um, L = 3 um) held the sense node at 0.81 V, which left the iinp
sense device 89 mV across it at ff_hot, in triode. cm_ctl stayed near
0.75 V at every corner and 12 uA of common-mode current flowed at ff_hot
(transconductor block bench). The load diode and its mirror are now
nfet_01v8_lvt W = 1 um, L = 2 um, which keeps the sense pairs saturated.
The amplifier's output still reaches the sink gate level through its own
gain. The common-mode error at ff_hot fell to 4 uA.

Extra clock edge at enable
--------------------------
The benches first raised the sequencer's enable while the clock was high,
which gave the AND clock gate a rising edge and moved every phase by one
cycle. en now rises just after a falling clock edge, as the sequencer
requires.

Switch currents as probes
-------------------------
Sampling the input current from the drain current of the cell's input
switch gave wrong signs, because BSIM4 reports a reversed switch's current
by magnitude. iwavehold_analog now brings the transconductor's outputs and
the cell's inputs out as separate ports, and the benches measure between
them with zero-volt probes. iwavehold joins them.

Sequencer outputs unknown in d_cosim
------------------------------------
Icarus under d_cosim sets its inputs to 0 before any process waits on
them, so an enable that starts low gives the asynchronous reset no edge.
The d_cosim top (rtl/sequencer_cosim.sv) delays en by 1 ps, so en moves
from unknown to 0.

Gate-level counter skipped states
---------------------------------
Synthesis put an and2_0 on the gated clock, whose 0.48 ns edge into 14
clock pins made the counter skip states at transistor level. The synthesis
script upsizes the two clock gates (and2_4, and3_2), and the power and
sleep benches keep the time step at 0.1 ns.

Phase buffer skew
-----------------
inv_4 and inv_2 drivers gave 50 ps between a phase and its complement.
inv_8 drivers on the 60 fF phases bring it to 36 ps.

Beta multiplier spread
----------------------
A PMOS-core beta multiplier with both core devices pfet_01v8_lvt gave J of
22, 35 and 52 uA at ss_cold, tt and ff_hot, because J goes as 1/R squared.
The core now sets J mainly by the threshold difference between a
standard-Vt diode (pfet_01v8) and a long low-Vt device with the resistor in
its source. J is 14.6, 15.1 and 15.0 uA at ss_cold, tt and ff_hot.

Bias spread at the skewed corners
---------------------------------
The standard-Vt against low-Vt core gave J of 10.6 uA at sf and 19.4 uA
at fs (crossing run), because the two PMOS flavours move apart at the
skewed corners. J under 11 uA leaves a 30 uA peak above 70 % of the
class AB range, and at fs the larger currents took the macro's
transmission error to -1.04 %. The core is now a high-Vt diode
(pfet_01v8_hvt) against a standard-Vt twin of the same geometry, with
the resistor in the twin's source. The two thresholds move together at
sf and fs, so J is 14.2 and 14.4 uA there, and 12.7 to 18.0 uA at every
sign-off and crossing corner (startup bench, `signoff sim` on both
configurations). The same run at fs gives a transmission error of
-0.29 %.

The same change moved J down at the fast, hot crossings (13.6 uA at
x_ff_hot_low_supply, 12.7 uA at x_ff_hot_rc_high), and the macro's
transmission error there rose from 0.93 % and 0.78 % to 1.07 % and 1.29 %
(1.04 % and 1.30 % after the CPU-time changes), against plus or minus 1 % (transmission bench, crossing run, extracted
cell). The cell alone stays at 0.60 % and 0.79 % (0.49 % and 0.81 % after
the CPU-time changes), so the rest comes from the
transconductor, whose output device MIA is at the edge of saturation there.
Centring J at 16 uA raises J at x_ff_hot_rc_high only to 13.5 uA (DC run
of the bias alone) and was not taken, because it moves every tt figure.
The case stays open in signoff/pending with the headroom fault.

Bias headroom at 1.62 V
-----------------------
A pfet_01v8 diode of W = 2 um, L = 4 um in the beta multiplier needed
1.55 V of VSG at 5 uA, which leaves nothing at 1.62 V. The diode is now
W = 16 um, L = 1 um, with a 2.5 uA core.

Pass device leakage
-------------------
At L = 0.15 um a 400 um pfet_01v8 pass device leaked 27 uA at ff_hot with
en low. L = 0.25 um brings it to 0.7 nA and keeps VDSAT at 93 mV at
ss_cold.

Start-up fault could not be caught
----------------------------------
The startup bench stopped with an error line when the reference current
was under half its design value, which a sign-off fault check counts as a
crash. The bench now takes the error against the 15 uA design value in
that case, so a bias stuck at zero reads -100 % and fails its row.

Transconductor resized for matching broke the macro's pattern
--------------------------------------------------------------
The output offset is set by the transconductor (sigma about 0.43 uA at tt
against 0.17 uA needed). Its sensitivity run showed the mirror and gain
stage of each local loop as the largest part. Four times the area on the
mirror and gain stage, twice on the tails and a shorter follower cut the
sigma to 0.33 uA and held the block's THD at -62.6 dB, but in the macro the
slower local loop left the input current still moving when it was sampled,
and the pattern error rose to 3.2 % of full scale. The change was taken
back.

A second try kept the devices' speed and degenerated the mirror and gain
stage instead: each source goes to vss through a matched res_high_po
(about 19 kOhm) bypassed by a 0.5 pF MIM capacitor, which cuts their
mismatch at dc by about 2.7 times while the sense node stays low-impedance
inside the loop. Without the bypass the loop rang and the block's THD fell
to -44 dB. The block's sigma fell to 0.25 uA, the macro's three-sigma
offset from 7.6 % to 6.3 % of J, and the pattern error to 0.68 % of full
scale at tt. At ff_hot, though, the whole sign-off run gave a pattern
error of 1.56 % against the 1.5 % limit, THD of -47.0 dB and a
transmission error of 0.73 %, so this change was taken back too. The
sense follower was then the largest term, and every larger follower slowed
the loop again (pattern error 1.2 % with twice its width). Meeting 5 %
needs a sense device whose mismatch does not reach the degeneration node
one for one, and a loop that keeps its speed at ff_hot.

Bench faults
------------
Three bench faults were met and mended. A parameter in braces inside a
.control block is not evaluated, so measures with {vdd/2} or {tfrom}
found nothing; those measures now take numbers, or half the supply read
from the supply node. A post command with parentheses in its options broke
the shell that runs it; the measurement script now finds v(p1b) from the
bare name p1b. A vector name written as $device[vds] is read as an index
of the variable; the headroom bench writes {$device}[vds].

Transconductor distortion and headroom
--------------------------------------
The first transconductor, a plain degenerated PMOS pair, reached -49.2 dB
THD at tt against -59 dB, all of it third harmonic from the pair itself,
and its input pair left saturation at ff_hot (-26 mV). Widening the pair
did not help. Each side is now a local loop that holds its source node on
the input: a sense follower on the input, a mirror into a gain stage, and
an output device from the source node to the output. The block's THD
(gm_thd block bench, schematic, with the two-pair cmfb) is -63.6 dB at tt,
-62.9 dB at ss_cold and -56.7 dB at ff_hot. On the way, the gain stage sat
in triode with 70 uA tails and an L = 1 um output device (-45 dB), which
50 uA tails and L = 0.35 um fixed, and a W = 4 um follower lifted the
source node so far that the tails kept 1 mV at ss_cold, which W = 16 um
fixed. At ff_hot the output device's margin is small (the headroom row in
signoff/pending).

Dead macro still printed figures
--------------------------------
Every transient bench measured vddc and vq and only echoed an error when
they were low, so a macro with a dead rail or bias went on and printed
figures that a row could pass. The check now lives in the measurement
script that every bench runs after its deck: it reads the vddc and vq
columns over the last fifth of the record and stops the run when vddc is
under 0.8 V or vq under 0.3 V. Benches whose deck prints its own figure
(headroom, power) write the two columns for the same check, and the sleep
bench checks its supply and clock instead, since its rail is meant to be
down. The tcltest cases in tests/alive.test plant a dead vddc and a dead vq.

Load copy's memory B at the edge of saturation
----------------------------------------------
With a single diode composite terminating the load copy, the class AB
current of a +2J sample lifted the termination node, and the load copy's
memory B coarse PMOS kept only 1.7 mV of saturation margin at the end of
p1b (headroom bench, ff_hot, 1.62 V, schematic). A composite parked at vq
beside the diode changed nothing, because its current does not follow the
node. A real next stage holds its node near the quiescent level when it
takes the sample, so the termination is now three diode-connected
composites a side, which keeps that PMOS at 70 mV (ff_hot, 1.98 V) and
adds four composites to the rail's load.

Held gates drifted in the loop benches
--------------------------------------
With the phases held at DC, a held gate of the delay cell has no path but
switch leakage, so it drifted towards vss and the held PMOS turned hard
on. The pass device carried 797 uA, about twice the real load, and the
p1b operating point ended 44 mV from vq. The loop benches now tie each
held gate to its composite's drain through 1 GOhm (benches/held_gates.spice),
which stores the current the composite carries as a diode and acts only
below a few kHz, far under the loops' unity-gain frequencies.

Regulator phase margin on the real load
---------------------------------------
On the real delay cell most composites are held, so they look like
current sources from the rail, and the rail's output pole fell from about
10 MHz with the 24 diode loads of the old bench to about 3 MHz. The
regulator loop then had 41.5 deg of phase margin at tt and 41.0 deg at
ff_hot. A 15 um by 15 um MIM capacitor from the pass device's gate to vdd
(C3) restores 55.7, 61.5 and 54.6 deg at tt, ss_cold and ff_hot
(regulator_loop, schematic). A 10 um by 10 um one gave 48.5 deg at tt.

Transconductor variants for offset and headroom
-----------------------------------------------
The transconductor sets the macro's offset (7.6 % of J three sigma at tt)
and its headroom at fast NMOS corners (-81 mV at ff_hot, 1.62 V, on the
output devices MIA and MIB, whose source node follows the input while
their drain sits on the cell's node). The variants below were tried on
the macro benches with the schematic cell, and none was kept. Block
figures come from a bench of the transconductor alone with the cmfb, 30
mismatch seeds and diode composite loads, which was not committed.

- Mirror that sets the follower current (MXA, MNA) at L = 4 um: the
  block's offset fell from 9.5 % to 6.7 %, but the slower sense node broke
  the macro's pattern (4.83 % of full scale at tt, 7.00 % at ff_hot) and
  THD (-45.1 dB at ff_hot).
- Faster gain stage (MNA twice MXA, MGA at 10 uA): the block's THD reached
  -59.1 dB at ff_hot and its offset 8.3 %, but the output did not recover
  from cycles 4 and 7, where the cell leaves iinp floating, before p1b.
  The pattern error was 8.23 % at tt (4.34 % at 1.5 times, 2.13 % at
  1.25 times).
- Follower at W/L 32/4: the local loop oscillated (block THD -31.5 dB).
- Classic flipped voltage follower with a low-Vt NMOS copy at the output:
  too little loop gain (block THD -45.8 dB at tt, -39.6 dB at ff_hot,
  1.62 V) and offset 9.0 %.
- MIA into a low-Vt diode copied to the output, loop unchanged: every
  transconductor device kept 86 mV or more at ff_hot, 1.62 V, and the
  pattern error fell to 0.445 % at tt and 0.350 % at ff_hot, but THD was
  -48.1 dB at tt (the transconductor -50.5 dB) and offset 12.4 %. The
  diode node's current-dependent delay adds distortion and the copy adds
  about 0.48 uA rms of mismatch.
- Folded flipped voltage follower with a shared-gate NMOS copy: headroom
  met but for its cascode (12 mV at ff_hot), block offset 7.2 %, supply
  current up from 130 to 237 uA, and the output rang at about 100 MHz
  through p1b (pattern 2.91 % at ff_hot). Capacitance on the
  high-impedance node damped it but cost settling and THD.
- Tail and gain-stage bias at twice the W/L with a follower of 8/2: MIA
  at +39 mV at ff_hot, 1.62 V on the block bench, offset 11.7 %.

The sweep of the follower showed why: its VSG moves by 0.20 to 0.31 V
between ss_cold and ff_hot, and only about 0.12 V fits between the tails
at ss_cold, 1.62 V and MIA at ff_hot, 1.62 V. A fix needs the output
current copied from a low node, with the copy's mismatch and delay kept
small, or a follower biased near its zero-temperature-coefficient
current so that its VSG spreads less.

Dump composites in cycle 4
--------------------------
To keep iinp at low impedance between p1a and p1b, the dump phase was
also raised in cycle 4. With the extracted cell the pattern error fell
from 0.971 % to 0.919 % at tt, but it rose to 2.20 % at ff_hot (from
1.81 %), and THD at tt fell from -55.3 dB to -52.6 dB. The change was
taken back.

Extracted cell: tap-node capacitance
------------------------------------
The first extraction of the drawn cell gave a cell_transmission error of
1.18 % at ff_hot (0.22 % on the schematic cell). Removing classes of
extracted capacitors one at a time pinned it on the tap nodes y, whose
wiring carried 36 to 50 fF, unequal between the sides, because the path
switches sat in a row of their own. The transmission error moves by about
0.2 % for each fF of difference between the p and n tap nodes. The path
and matching switches now sit beside each memory, which brings the taps to
10 to 13 fF and the error at ff_hot to 0.65 %. Shared, shielded and
reordered tracks for the twin nets each made another corner worse and
were taken back.

Extracted cell: input track beside a stored gate
------------------------------------------------
On the extracted cell the pattern error at ff_hot is 1.81 % of full scale
(0.24 % on the schematic cell), with errors of +1 to +1.5 % of the sample
at full scale and a skew towards the positive side. Removing the
extracted capacitors by class in copies of the run showed that all 470 of
them together make the error (0.30 % without any), and that one coupling
of 1.92 fF between memory A's p-side fine NMOS gate (gfnap) and the input
track (iinp), neighbours in the channel above the memory row, adds about
1 %. The input node moves after the sample, when p1 opens and the dump
takes the input, while gfnap floats. A coupling of the same size between
gfnbp and xap partly cancels it. The cell is also sensitive to a fraction
of a fF from the fine-phase complements onto the coarse NMOS gates
(0.15 fF more adds about 2 %) and between a stored gate and its tap node.
Three layout changes were tried on the macro pattern bench:

.. list-table::
   :header-rows: 1

   * - Change
     - ff_hot
     - ss_cold
     - tt
   * - none
     - 1.81 %
     - 1.16 %
     - 0.97 %
   * - vss track between the gate and switch tracks
     - 3.43 %
     - 1.91 %
     - 2.27 %
   * - vq track between the gate and switch tracks, both memories
     - 1.04 %
     - 1.39 %
     - 1.31 %
   * - vq track in memory A only
     - 1.17 %
     - 2.09 %
     - 1.87 %

   * - iinp jogged one track up beside gfnap (1.92 to 1.01 fF)
     - 1.37 %
     - 1.38 %
     - 1.23 %
   * - the same jog with a vss piece in the freed track (0.14 fF)
     - 0.97 %
     - 1.59 %
     - 1.47 %

The vss track moved the top gate track beside the switch row's poly and
added the phase-complement coupling. The vq tracks removed both 1.92 fF
couplings but moved the tap-node balance, which traded the corners. The
two local changes touched no other coupling onto a stored gate or tap
node by more than 0.03 fF, and still traded the corners: with only the
gfnap to iinp coupling removed from the extracted netlist, the tt error
rises from 0.97 % to 1.54 % (ngspice on an edited copy of the tt run), so
at tt that coupling offset another error of the drawn cell, which the
next entry traces to the stored gates' coupling to their tap nodes. The
drawn cell was kept as it was then. The NMOS stored gates carried no
capacitor of their own beside the composite's gate capacitance (about
70 fF), so a fF of coupling moved the stored current by about 1 %, which
led to the hold capacitors.

Extracted cell: couplings onto the held gates in p2
---------------------------------------------------
The pattern bench first changed its levels only in cycle 0, after memory
B has taken its sample and before memory A writes, where the moving input
reaches neither memory's held gates. With a second sequence whose levels change in cycle
10, while memory A holds its sample and drives memory B, the extracted
cell gave 1.237 % of full scale at tt against the 1 % row (0.658 % for the
first sequence, 0.441 % on the schematic cell). A least-squares fit of
the samples gave out[k+1] = 0.9913 in[k] + 0.0026 in[k+1]. In the
extraction of that layout (`signoff extract signoff/s2i_delay.toml
s2i_delay`, same day) the input track ran beside gfnap (1.92 fF, against
0.05 fF from iinn to gfnan), and xap beside gfnbp, so the next input
reached the held gates. The capacitances below come from the same
command on each layout.

Each layout change below was run with the pattern bench at tt, and the
later ones at ss_cold and ff_hot too, both sequences in one record, on the
extracted cell (`signoff sim`, 25 December 2026). The figure is the worst
of the two sequences.

.. list-table::
   :header-rows: 1

   * - Layout
     - tt
     - ss_cold
     - ff_hot
   * - as it was
     - 1.237 %
     -
     -
   * - vss shield track between the stored gates and every other track of
       a channel half
     - 1.107 %
     -
     -
   * - and the stored-gate tracks of a half given one span
     - 0.798 %
     - 0.913 %
     - 0.935 %
   * - and each tap rising on met1 to the shield
     - 0.839 %
     - 0.943 %
     - 0.978 %
   * - and the tap-node tracks next to the row at one shared height, the
       switches lifted to the row's top, a tap after the path switches
     - 0.467 %
     - 0.748 %
     - 0.495 %
   * - the same, with each stored-gate track only as long as the stubs
       that cross it
     - 0.493 %
     - 0.690 %
     - 0.455 %

The shield removed the in[k+1] term (0.0004 in the fit) but left a gain
error of -0.9 %. Copies of the tt run of the layout with tap posts, with groups of
extracted capacitors removed gave 0.203 % without the 183 couplings from
a stored gate to any net but vss, vddc, vq and the other stored gates,
0.109 % without only the 32 from a stored gate to its tap node, 0.879 %
without the 52 to the drains, and 0.442 % without any extracted
capacitor. In a copy of that tt run that saved the tap nodes, the tap
node floats once p1 (or p2) falls and drops by about 0.17 V (0.21 V)
with the path switches' charge, and the gate switches in the
middle of the row ran their tap and stored-gate stubs 0.2 um apart for
7 um, 1.5 to 2.2 fF a gate. Lifting the switches cut that to 0.35 to
0.6 fF, equal on both sides. The last change took back about 5 to 10 fF
that the single span had added to each NMOS stored gate. The input's
drift over the last 4 ns of p1b (input_drift_pct) went from 0.099 % to
0.143 % of full scale at tt in the first sequence, on the sample after the
-2J to +2J step, and moved by less than 0.04 points on the other samples.

With this cell the thd bench at ff_hot stopped with a time step too small
at 894 ns, on the mixer input node. Any small change to the netlist (a
shunt of 1 TOhm, gmin, another integration method, 10 fF on the input)
cleared it, so its cause was not found. The macro's input pins carried no
route estimate, unlike every other route between blocks, and now carry
10 fF each. With them the working-tree sign-off run of the same day gives
0.489, 0.691 and 0.454 % at tt, ss_cold and ff_hot, and the planted
coupling fault's model check, which needs the model's own transmission
error inside 1 % without the fault, catches it again (model -0.72 % at
tt).

Model staircase source impedance
--------------------------------
The model takes the delay cell's gain error from a DC staircase of the
extracted cell alone, and the error depends on the impedance that drives
the cell's input. At tt, with the macro at -0.298 % (model bench's own
transmission run), a 300 kOhm source gave a model error of -0.057 % and an
agreement of 0.241 points, over the 0.2 limit. The transconductor's DC
output resistance (1.29 MOhm) gave -0.035 %, 150 and 300 fF alone gave
-0.158 % and -0.126 %, and 50 kOhm with 30 fF gave -0.330 %. The local
loops raise the transconductor's output conductance to 14 to 21 uS between
100 and 300 MHz, where the cell settles. The staircase is now driven
through the transconductor's output admittance at 200 MHz, which the gm
deck of the same command measures at each corner (72.1 kOhm with 30.4 fF
at tt). The agreement is then 0.040, 0.122 and 0.133 points at tt, ss_cold
and ff_hot (clean-clone sign-off run after the CPU-time changes; 0.006,
0.066 and 0.055 points before them).

Sampled noise above its budget
------------------------------
The .noise run of memory A at the end of p1b gives 46 nA rms for each
memory step at tt, about 65 nA a side at the output, against the 24 nA a
side of the noise budget. The model's SNDR estimate is therefore 47.6 to
49.2 dB over the corners, against the 56 dB stretch goal. The row is a
stretch row and stays printed as missed.

Clock tree of the routed sequencer
----------------------------------
With the flow's default tree settings, the tree builder took the kit's
clock-gating cell of the ready counter for a macro sink, moved the flops
onto a net of their own, and added two delay buffers, a dummy load and 11
clkbuf_8. The power bench at tt read 0.867 mW and took 16 min 27 s of CPU.
CTS_ARGS with -no_insertion_delay -dont_use_dummy_load and clkbuf_2 and
clkbuf_4 only gives 6 clkbuf_4, 0.779 mW, 1.53 ns of setup slack and
0.157 ns of hold slack.

Power-on ramp in the sleep record
---------------------------------
With the supply ramp at the start of the sleep record, the charge that the
ramp leaves decayed over hundreds of ns and the sleep current read
0.167 uA at tt (ramp over 200 ns, average from 300 to 600 ns), 0.065 uA
with a 100 ns ramp and a later window, and 0.140 uA at ff_hot, against
0.006 uA from the operating point. The power-on case is now a short run of
its own, and the sleep current comes from a second run that starts at the
operating point. After `alter` of the supply's PWL, ngspice took the
operating point from the source's DC value at full supply, so the first
ramp deck started at 1.8 V and fell to zero. The deck now sets the DC
value to zero as well.

Report parsers
--------------
Two slips in the flow's report scripts were found by their tests. Tcl's
`string is double` accepts INF and NaN, so the slack parser now matches
digits. A regular expression in the SPEF reader took port directions for
net names, and the name map is now cut out with string operations.

CI over its 30 minutes
----------------------
With the model, the logic bench, the flow and four planted faults, the
whole CI took 2113 s and then 2461 s on 8 cores, over its 30 minutes. The
matrix of every macro bench had 3108 equations: the kit's models give each
MOSFET three body nodes, and 256 of the 584 MOSFETs were the separate
fingers of the phase buffer's inv_2, inv_4 and inv_8. The model check of a
planted fault ran the model bench's five decks one after another. The
phase buffer's stages are now phase_inv, the same fingers as one device
pair with a multiplier, both configurations use ngspice's KLU solver, and
the model bench runs its decks side by side. The whole CI then took 726 s
(doc/cpu_time.rst, with the time-step study that kept the 0.1 ns step).

The first cut put the multiplier on instances of the kit's inv_1. signoff
then wrote inv_1 into the netlist of the power and sleep benches twice,
once for the phase buffer and once for the routed sequencer, and with the
multiplier ngspice stopped on an unknown subcircuit of the sequencer in
both benches (clean-clone run, power and sleep gave no value). phase_inv
is a subcircuit of the project's own, so the kit's inv_1 comes in once. The
cell transmission bench includes the phase buffer's netlist itself and
now includes spice/phase_inv.spice beside it.

Bias diode at L = 20 um aborted at -40 C
----------------------------------------
The kit's nfet bin that holds L = 20 um has a negative Pclm at -40 C, so
the operating point of the bias block stopped on "Pclm not positive" at
ss_cold. The device M6 of the bias block is now 19 um long, inside the
next bin, and the planted start-up fault was re-cut for it.

Hold capacitors on the stored NMOS gates
----------------------------------------
A stored NMOS gate held only about 70 fF of its own gate capacitance, so
1 fF of coupling moved its current by about 1 %. Each stored NMOS gate now
has a MIM capacitor to vss, as the PMOS gates have. 200 fF took the fine
composite's time constant at ss_cold to 1.6 ns and left 0.16 % of a step
at the end of p1b; 150 fF gives 1.4 ns and 6.9 time constants in the
12.4 ns of p1b, inside 0.1 %.

NMOS shunt at the follower's source
-----------------------------------
The first transconductor of the new design put an NMOS shunt on the
follower's source node, with its drain there and its current folded to
the output. The source node then had a high impedance and the local loop
oscillated. A Miller capacitor stopped the oscillation but made the loop
slew-limited: after a 4J step the output was still 1 uA off 44 ns later.
The loop device was put back as a PMOS whose source is the node, which
keeps that node at low impedance, and its drain was folded instead.

Wide follower oscillated in the folded design
---------------------------------------------
With the loop device draining into the fold node and the follower at
W/L 80/2 for its matching, the local loop held a limit cycle near 80 MHz
at tt, with ga swinging 0.3 V and the common-mode current by plus or
minus 10 uA through every phase (transmission -6.9 %, pattern 8.4 % at
tt). The follower in moderate inversion loaded the source node and the
sense node. It is now W/L 160/1 in weak inversion, and the loop device is
W/L 480/0.35, whose gate-source capacitance is the loop's compensation.
A 50 mV step then settled to 0.1 % in 29 ns in a step run outside the
benches, with the transconductor into diode loads.

Long sense mirror for offset
----------------------------
The mirror that sets the follower current (MXA, MNA) leads the offset.
At W/L 4/8 (nfet_01v8) its share fell to 1.3 % of J three sigma, but the
sense node's pole fell under the loop's crossover and the loop rang for
more than 80 ns. At 2/8 and with capacitors from ga to sa of 1 and 2 pF
the settling stayed over 60 ns. The mirror is W/L 8/2 at 10 uA.

Loop device body on its source
------------------------------
With the loop device's n-well on its source, so that ga follows sa
through the gate-body capacitance, a 2J step at tt still rang after
80 ns. The body is back on vdd.

Follower current of 5 uA slewed at ss_cold
-----------------------------------------
At 5 uA in the follower and gain stage, ga rose at the 5 uA of its load
after a large step, and the macro's pattern error was 4.97 % at ss_cold
with 8.2 % of input drift, against 0.85 % at tt. At 10 uA, with the
mirror at W/L 8/2, it is 0.66 % at ss_cold and the drift 0.63 %; the
mirror's offset rises with its current (transconductor alone, 20 seeds:
6.9 % at 5 uA, 8.5 % at 10 uA).

Fixed mixer common mode
-----------------------
With the mixer at a fixed 0.45 V, the standard-Vt sense diode put xa at
0.63 V at ff_hot, 1.62 V, where the follower's source sat at 0.67 V on
its low side, and the follower lost saturation (-55 mV at ff, 105 C,
1.62 V and -44 mV at fs, 27 C, 1.62 V in the stack bench; -37.6 mV in the
headroom row at ff_hot). Moving the common mode would have taken the
tails at ss_cold out of saturation, because the follower's VSG spreads
from 0.34 to 0.79 V over the corners. The transconductor now gives the
mixer its common mode vcm from replicas of the sense diode and the
follower, which puts the followers' sources 0.4 V above a sense diode's
VGS at every corner.

Slow wake of the large current sources
--------------------------------------
With the PMOS source diode at 5 uA, its gate node carries about 25 pF of
tails, output sources and loads, and the transconductor gave no current
until 1.5 us after en (wake error -17.4 % at tt). The diode now runs at
20 uA. At ss_cold the output's common mode then stayed 37 uA off until
2.4 us (wake error 28 %): the cmfb's 1.25 uA tail slewed the gates of
cmfb sinks of W/L 80/5.5. The sinks now have 240 um2 of gate (W/L
60/4) against 440 um2, and the wake error is 0.02 % at tt and ss_cold.

Folded output over the power row
--------------------------------
The first cut of the new transconductor drained the loop device into a
fold node held by NMOS sinks, with an NMOS cascode to the cell and a
cascoded 50 uA PMOS source beside it. Every margin held (104 mV or more in
the stack bench over the crossings), but the output source and the fold
sinks drew about 100 uA more, and the macro drew 1.10 mW at tt (a copy of
the power deck with its window moved past the wake) against the 1 mW row. The loop
device now drives the cell directly. With vcm it keeps 0.19 V or more, and
the loop's gain raises its output resistance, so only the sinks need a
cascode.

PMOS cascode on the loop device
-------------------------------
A cascode between the loop device and the cell, with its gate on a diode
hung from the source node and a 2 uA sink, left the loop device at -3 mV
and the sink at -74 mV at ss, -40 C, 1.62 V: the diode's VSG of 0.9 V
there leaves no room under it. It was taken out.

Drive search at the operating point
-----------------------------------
With the servo acting at the operating point, gmin and source stepping
both failed for the pattern bench at tt once the loop device drove the
cell, and the fallback found 45 uA at the clamp's largest drive. The same
macro converged at a fixed drive. A servo gated by p1b during the first
periods, with the cell sampling, ended 4 to 10 % short of its target.
The servo now runs for the first 290 ns of the transient with the
sequencer held and the outputs at vq through 500 Ohm, and the sampled
input is within 0.15 % of 2J at tt, ss_cold and ff_hot.

Model check of the planted coupling fault
-----------------------------------------
The planted fault own_node_coupling_model is caught by a check that the
model's own transmission error leaves plus or minus 1 %. With the new
transconductor and the NMOS hold capacitors, the model bench's staircase
fit gives a memory gain error of -0.53 % a step, and the model's
transmission error is -1.03 % at tt without the fault, against -0.66 %
from the transistors, so the check could not tell the fault apart
(clean-clone CI run of 25 December 2026). Once the drawn cell kept moving
nets off its held gates, the staircase fit gave -0.37 % a step and the
model -0.72 % at tt, so the check catches the fault again. The model
agreement row stays open (0.28 points at worst).

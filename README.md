# iwavehold

iwavehold is a hard macro for a low-power receiver on SKY130. It delays a
differential baseband current by exactly one sample period (100 ns at
10 MS/s) in a class AB S2I switched-current delay cell, and it sleeps
between bursts. A degenerated transconductor turns the mixer's voltage into
current, two class AB S2I memories in cascade hold each sample for one
period, and a common-mode loop, a rail regulator, a threshold-difference bias, a
phase buffer and a SystemVerilog sequencer complete it. Everything is at
transistor level.

```
 mixer  1k   +----------------+ gmp/gmn = iinp/iinn +------------------------+ ioutp/ioutn
 vinp --/\/--|                |-------------------->| s2i_delay              |-------------> next stage
 vinn --/\/--| transconductor |-------------------->| memory A -> memory B   |               (testbench:
             +----------------+         |           | dump composites        |                s2i_delay copy,
                  ^ cm_ctl              |           +------------------------+                then diode
             +------+  senses           |              ^ vddc, vq     ^ phase bus             composites)
             | cmfb |<------------------+              |              |
             +------+                          +----------------+  +--------------+   +-----------+
                                               | rail_regulator |  | phase_buffer |<--| sequencer |<-- clk
 en --> bias, rail_regulator, transconductor,  +----------------+  +--------------+   +-----------+--> ready
        cmfb, sequencer                         bias: PMOS threshold-difference core, start-up, power-down
```

Each memory stores a current on two composites of nfet_01v8_lvt under
pfet_01v8_lvt: a coarse composite takes the sample, and a fine one then
captures the coarse error. The NMOS and PMOS gates of a composite are
stored apart, so the stored current does not follow the composite rail.
Full scale is plus or minus 2J with J = 15 uA. The composite alone stays
within 0.9 % from DC inputs of 3J and 1.5 % of 4J (cell_transmission,
s2i_delay configuration, 25 December 2026: 3J -0.56, -0.63 and -0.81 %,
4J -0.57, -0.46 and -1.45 % at tt, ss_cold and ff_hot). The macro's range
is set by the transconductor's class A loop device, which turns off near
2.9J at ss_cold, 3.3J at tt and 3.7J at ff_hot (stack bench, crossing
configuration, 25 December 2026).

## Results

The delay cell s2i_delay is drawn (layout/s2i_delay.tcl, a Magic script
that places the kit's device generators) and every macro bench simulates
its extraction, capacitance only, for the cell and for the load copy. The
other blocks are schematics with wire-load estimates between blocks.

![s2i_delay layout](doc/plots/s2i_delay_layout.png)

The figures below come from one `signoff run signoff/iwavehold.toml` and
one `signoff run signoff/s2i_delay.toml` in the working tree on 25
December 2026, after the delay cell's layout was changed to keep moving
nets off its held gates (iwavehold with the offset and the model
agreement rows open and all four planted faults caught; s2i_delay SIGNOFF
PASS), over tt, ss_cold (ss,
1.62 V, -40 C) and ff_hot (ff, 1.98 V, 105 C). Worst is the worst value
over the corners the row runs at. The offset row is three sigma of 20
mismatch samples at tt, and the headroom row runs at 1.62 and 1.98 V at
every corner. The limits are the specification's. Note that signoff's own
table marks the macro rows "on the schematic", because only s2i_delay is
drawn; each run's netlist (cells.spice) holds the extracted s2i_delay.

| Row | Limit | Worst figure | Where | Status |
|---|---|---|---|---|
| Pattern delayed by one period, worst sample error, typical corner | at most 1 % of full scale | 0.489 % | tt | met |
| Pattern delayed by one period, worst sample error, every corner | at most 1.5 % of full scale | 0.691 % | ss_cold | met |
| Transmission error, transconductor output current to macro output current | -1 to 1 % | -0.654 % | ss_cold | met |
| Transmission error, stretch goal | -0.3 to 0.3 % | -0.654 % | ss_cold | missed (stretch) |
| THD of the delay path, 2J sine, typical corner | at most -50 dB | -64.5 dB | tt | met |
| THD of the delay path, 2J sine, every corner | at most -44 dB | -58.9 dB | ss_cold | met |
| Output offset, three sigma of mismatch, no trim | -5 to 5 % of J | -6.63 % of J | tt | missed (open) |
| Time from enable to ready | at most 2 us | 1.9967 us | tt | met |
| Output error against its final DC value when ready rises | -1 to 1 % | 0.021 % | ss_cold | met |
| Supply power at 1.8 V and 27 C, sequencer included | at most 1 mW | 0.930 mW | tt | met |
| Power-down supply current | at most 2 uA | 0.071 uA | ff_hot | met |
| Least saturation margin, composites, pass device and transconductor | at least 50 mV | 72.8 mV | ss_cold, 1.62 V | met |
| Composite rail regulator, phase margin | at least 45 deg | 56.5 deg | ff_hot | met |
| Composite rail regulator, gain margin | at least 10 dB | 21.4 dB | ff_hot | met |
| Common-mode current loop, phase margin | at least 45 deg | 88.0 deg | ss_cold | met |
| Common-mode current loop, gain margin | at least 10 dB | 32.3 dB | ss_cold | met |
| Bias current 1 us after the supply ramp, against its enabled value | -1 to 1 % | 0.028 % | ff_hot, 1 us ramp | met |
| Transmission error of the delay cell alone (s2i_delay configuration) | -1 to 1 % | -0.549 % | ss_cold | met |
| Model against transistors, transmission error (model bench) | at most 0.2 points | 0.282 points | ff_hot | missed (open) |
| Model SNDR over 4096 samples, noise from .noise (estimate) | at least 56 dB | 51.6 dB | ff_hot | missed (stretch) |
| Sequencer logic bench around the model, failures (Icarus) | 0 | 0 | | met |
| Sequencer reset test, unknown outputs (Icarus) | 0 | 0 | | met |
| Sequencer through the stock OpenROAD flow, violations | 0 | 0 | slow and fast | met |
| Sequencer worst setup slack, 5 % derate | at least 0 ns | 1.53 ns | slow | met |
| Sequencer worst hold slack, 5 % derate | at least 0 ns | 0.157 ns | fast | met |

The pattern bench holds two sequences in one record. In the first the
levels change in cycle 0, after memory B has taken its sample and before
memory A writes, and in the second they change in cycle 10, while memory A holds its sample and
drives memory B, with full steps from +2J to -2J and back. The rows take
the worse of the two: 0.300 and 0.489 % at tt, 0.691 and 0.659 % at
ss_cold, 0.296 and 0.454 % at ff_hot (error_pct_cycle0 and error_pct_p2).

The s2i_delay configuration passes DRC in the kit's KLayout deck and in
Magic, LVS, and its planted layout fault (a stored-gate capacitor's bottom
plate on vss, caught by LVS). Every open row and every part not built yet
is listed with its reason in signoff/pending, which CI prints. The
transconductor's design, its headroom stack, its offset budget and its
noise are in doc/transconductor.rst, and every attempt is in
doc/failures.rst. Crossing runs outside CI are recorded in
doc/crossings.rst.

## Commands

You need the SKY130 PDK under `PDK_ROOT`, ngspice 45, xschem, Magic,
Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts
under `FLOW_HOME`, tclsh with tcltest, and the project's sign-off tool
`signoff` on the PATH. `make plots` also needs gnuplot (Debian package
gnuplot-nox).

| Command | What it does |
|---|---|
| `make` | builds the netlists, the sequencer (Icarus and the OpenROAD flow) and the layout, then runs the pattern bench at tt |
| `make test` | runs the Tcl measurement tests, the sequencer's Icarus bench and `signoff run` on every configuration in signoff/, side by side |
| `make model` | runs the model bench alone at tt |
| `make logic` | runs the sequencer's logic bench and reset test in Icarus |
| `make crossings` | runs each block's shortest bench at the crossings of the specification's ranges, outside CI |
| `tclsh sweeps/offset_contributions.tcl` | runs the transconductor's offset by device group (20 seeds at tt), outside CI |
| `make plots` | redraws the datasheet plots and the layout picture |

`bash .ci/run` installs the Debian packages it needs, then runs
`make test` and prints signoff/pending. Only a `signoff run` whose last line
is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

## Using the macro

en must be held low until vdd is within 1.62 to 1.98 V, and then raised
just after a falling edge of clk. ready rises 320 clock cycles later, on
the edge at which the next stage takes its first valid sample. vddc, vq and
the buffered phase bus are ports, because the next stage must share the
rail and the phases. The mixer's output common mode must be taken from the vcm
port, which follows the corners from 0.39 to 0.71 V.

The sequencer goes through the kit's stock OpenROAD flow in `make build`
(flow/run.sh), and the power and sleep benches simulate its routed netlist
with each net's wire capacitance.

See doc/datasheet.rst for the ports and the figures, doc/design_review.rst
for the faults found in the plan, doc/failures.rst for the design failures
met while building it, doc/crossings.rst for the crossing runs and
doc/cpu_time.rst for the benches' CPU time.

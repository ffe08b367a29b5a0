CPU time
========

Every macro bench simulates the extracted delay cell and its extracted
load copy, with every other block as a schematic. The extraction's
slowdown was measured on the pattern bench at tt as soon as the cell was
drawn: 308 s of CPU time on the extracted cell against 198 s on the
schematic cell (`signoff sim signoff/iwavehold.toml pattern --corner tt`
with and without `--schematic`, timed with `/usr/bin/time`), 1.56 times.

The table gives the wall time of each bench in one
`signoff sim signoff/iwavehold.toml ... --corner tt -j 4` run on 24
December 2026, on the extracted cell. Each ngspice run is one thread, so
the wall time of a bench is close to its CPU time, a little above it
because four benches shared the machine. The ten benches together took
46.7 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - Wall time at tt
   * - pattern
     - 1.46 us
     - 4 min 22 s
   * - transmission
     - 1.06 us
     - 3 min 21 s
   * - thd
     - 3.66 us
     - 10 min 29 s
   * - offset (one sample of 20)
     - 0.52 us
     - about 1 min 45 s
   * - wake
     - 2.5 us
     - 6 min 47 s
   * - power (gate-level sequencer)
     - 1.23 us
     - 10 min 17 s
   * - sleep (gate-level sequencer)
     - 0.6 us
     - 3 min 45 s
   * - headroom, at each supply
     - 1.0 us
     - 3 min 40 s
   * - regulator_loop, cmfb_loop, startup
     - AC and short transients
     - 16 s or less each
   * - cell_transmission (s2i_delay configuration)
     - 1.06 us
     - 4 min 30 s or less

The thd and power benches sit at the plan's 10 CPU minutes a bench. The
offset record was cut to the two samples after three settling periods and
the sleep record to 0.6 us, which their rows need, and `make test` runs
the two configurations side by side.

The whole CI run (`bash .ci/run` in a clean clone with an empty HOME and
a copy of the shared folder beside it, 8 cores, 24 December 2026), with
the model bench, the logic bench, the OpenROAD flow and four planted
faults, took 2113 s and exited 0. The macro configuration's spec check took
1365 s and its fault check 668 s after it, and the flow took about 1.5
minutes of the build. This is over the 30 minutes planned. The fault check
reruns the transmission bench at three corners for the coupling fault and
runs the model bench twice (clean and patched copy) for its model check,
so that check is where time must be found. The run before the model and
flow landed took 1178 s.

New benches at one corner: model (five block runs, the model in Icarus
and the macro's own transmission run) 4 min 24 s to 5 min 3 s of CPU;
power on the routed sequencer 12 min 38 s at tt (10 min 17 s on the
unrouted gate netlist); sleep with its power-on run about 5 min 30 s; the
logic and flow benches under 2 s each; the flow about 1 to 1.5 minutes of
wall time.

CPU time
========

Every macro bench simulates the extracted delay cell and its extracted
load copy, with every other block as a schematic. The extraction's
slowdown was measured on the pattern bench at tt as soon as the cell was
drawn: 308 s of CPU time on the extracted cell against 198 s on the
schematic cell (`signoff sim signoff/iwavehold.toml pattern --corner tt`
with and without `--schematic`, timed with `/usr/bin/time`), 1.56 times.

Where the time goes
-------------------

ngspice's `rusage all` after the transmission deck at tt (the deck that
`signoff sim signoff/iwavehold.toml transmission --corner tt` wrote, run
again with plain ngspice, before the changes below) gave 3108 equations
for 584 MOSFETs and 992 capacitors: the kit's models set rbodymod = 1,
which gives every MOSFET three body nodes. Of 85 s of analysis, 50 s went
to loading the matrix (evaluating the devices, 55615 Newton iterations
over 18065 time points) and 18 s to factoring it. Most time points sit in
the first nanosecond after a clock edge at which the phases switch; in a
clock cycle with no phase edge, 62 of the 76 points come from the 0.1 ns
largest step that `.tran 0.1n` sets (a diagnostic run of the same deck
without the clock pin's 5 fF).

Two changes followed from this. The phase buffer drove its phases with
the kit's inv_2, inv_4 and inv_8, whose netlists give each of two, four
or eight fingers as its own pair of devices: 256 of the 584 MOSFETs.
Every stage is now phase_inv (spice/phase_inv.spice), the same fingers as
one device pair with the multiplier m = n, which leaves 80, and the
matrix has 2228 equations. And `[spice] options = "klu"` in both
sign-off configurations selects ngspice's KLU solver in place of its
default sparse solver; KLU factored the same matrix in 7.3 s in place of
18.2 s. The model bench also runs its block decks and its macro
transmission run side by side in place of one after another; with the two
changes above its longest run in the clean-clone CI below took 50 s,
where it took 4 min 24 s to 5 min 3 s of CPU before.

Time-step study
---------------

A solver or step change moves every transient figure a little, so the
figures with the least margin were rerun before the change was taken.
The transmission deck above, rerun with plain ngspice, four runs side by
side (analysis time from `rusage`; the 0.05 ns, gear and bypass runs were
five side by side, and the 0.25 and 0.5 ns runs come from an earlier
run of the same study):

.. list-table::
   :header-rows: 1

   * - Solver and largest step
     - Time points
     - Analysis time
     - Transmission error at tt
   * - sparse, 0.1 ns (the decks as they were)
     - 18065
     - 85.0 s
     - -0.298 %
   * - sparse, 0.05 ns
     - 27309
     - 164.6 s (five side by side)
     - -0.448 %
   * - sparse, 0.25 ns
     -
     -
     - -0.395 %
   * - sparse, 0.5 ns
     -
     -
     - -0.402 %
   * - sparse, 1 ns
     - 9628
     - 58.8 s
     - -0.409 %
   * - KLU, 0.1 ns
     - 18099
     - 63.8 s
     - -0.369 %
   * - KLU, 1 ns
     - 9613
     - 43.8 s
     - -0.377 %
   * - KLU, 0.1 ns, phase buffer as multiplied devices (run alone)
     - 18062
     - 37.5 s
     - -0.390 %

Gear integration took 133.8 s against 127.5 s for the sparse solver in
the same batch (-0.334 %), and `bypass=1` gave +1.83 %, a wrong answer,
so neither serves. The pattern bench's worst sample error, whose row has
the least margin:

.. list-table::
   :header-rows: 1

   * - Solver and largest step
     - tt (limit 1.0)
     - ff_hot (limit 1.5)
   * - sparse, 0.1 ns (the decks as they were)
     - 0.994
     - 1.471
   * - sparse, 0.05 ns
     - 0.914
     -
   * - sparse, 0.5 ns
     - 1.021
     -
   * - sparse, 1 ns
     - 0.911
     -
   * - KLU, 0.1 ns
     - 0.962
     - 1.475
   * - KLU, 1 ns
     - 0.904
     - 1.577
   * - KLU, 0.1 ns, the kit's inv_1 with a multiplier (first cut, signoff sim)
     - 0.903
     - 1.484
   * - KLU, 0.1 ns, phase_inv (signoff sim, the netlist now committed)
     - 0.954
     - 1.450

The figures scatter by about 0.1 % of full scale (pattern) and 0.15
points (transmission) between solvers and steps, with no trend towards
the finest step: the step near the switching edges is set by ngspice's
truncation-error control, and the largest step only adds points in quiet
stretches. The 1 ns step moved the pattern error at ff_hot by 0.1 points
to 1.577, over its limit, where the other runs agree within 0.03, so the
decks keep the 0.1 ns step and only the solver and the phase buffer's
netlist changed. The pattern row at ff_hot and 1.5 % stands closer to its
limit than this scatter, which the datasheet states.

Benches at one corner
---------------------

The table gives each bench's runs in the clean-clone CI run of 24
December 2026 that closes this page (`bash .ci/run`, 8 cores), taken from
the times of the files in each run's folder: the wall time of a run while
up to eight others shared the machine, which is close to its CPU time
since each ngspice run is one thread. The model bench's runs are the
exception: each runs five ngspice decks, four of them side by side.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated time
     - Runs
     - Longest run
     - All runs
   * - pattern
     - 1.46 us
     - 3
     - 119 s
     - 5.7 min
   * - transmission
     - 1.06 us
     - 3
     - 96 s
     - 4.7 min
   * - thd
     - 3.66 us
     - 3
     - 236 s
     - 11.1 min
   * - offset
     - 0.52 us
     - 20 mismatch samples at tt
     - 40 s
     - 9.1 min
   * - wake
     - 2.5 us
     - 3
     - 130 s
     - 6.3 min
   * - power (routed sequencer)
     - 1.23 us
     - 1 (tt)
     - 335 s
     - 5.6 min
   * - sleep (routed sequencer, with its power-on run)
     - 0.6 us
     - 3
     - 168 s
     - 8.3 min
   * - headroom
     - 1.0 us
     - 6 (two supplies)
     - 61 s
     - 5.6 min
   * - model (wall time)
     - block decks and 1.06 us
     - 3
     - 50 s
     - 2.4 min
   * - regulator_loop, cmfb_loop, startup
     - AC and short transients
     - 12
     - 4 s
     - 0.3 min
   * - cell_transmission (s2i_delay configuration)
     - 1.06 us
     - 3
     - 87 s
     - 4.1 min

The pattern bench's record grew from 1.46 to 3.76 us when it gained its
second sequence, whose levels change in p2. In the working-tree sign-off
run of 25 December 2026 (both configurations side by side, 8 cores) its
three runs took 440 to 484 s, thd 474 to 512 s and transmission 165 to
174 s, and the macro configuration's spec check took 1317 s.

The macro configuration's runs in the table add up to 59 minutes. Before these changes
the earlier table of this page (one corner, four runs side by side)
times the number of runs gave about 178 minutes; thd took 10 min 29 s
and power on the routed sequencer 12 min 38 s at tt.

The whole CI run
----------------

The whole CI run (`bash .ci/run` in a clean clone with an empty HOME and
a copy of the shared folder beside it, 8 cores, 24 December 2026) took
726 s and exited 0: iwavehold SIGNOFF OPEN with 20 of 22 spec items (the
offset and headroom rows, which stay in signoff/pending) and all four
planted faults caught, s2i_delay SIGNOFF PASS. The macro configuration's
spec check took 559 s and its fault check 104 s after it; the build, the
OpenROAD flow (59 s) and the tests took the rest. signoff starts the
benches in the order of the specification's rows, so power, the longest
single run, starts after 223 s and ends the spec check at 558 s. The run
before these changes took 2461 s; the one before it took 2113 s, with a
spec check of 1365 s and a fault check of 668 s, in which the model check
ran the model bench's decks one after another on a clean and a patched
copy.

The clean-clone CI run after the pattern bench gained its second sequence
(`bash .ci/run` with an empty HOME, 8 cores, 25 December 2026) took
1950 s and exited 0, over the 30-minute aim: iwavehold SIGNOFF OPEN with
20 of 22 spec items and all four planted faults caught, s2i_delay SIGNOFF
PASS. The macro configuration's spec check took 1476 s and its fault
check 384 s. The pattern runs took 534 to 559 s, and the power bench
started at 636 s and ran for 838 s (335 s on 24 December 2026). The
transmission deck at tt, run again with two runs side by side, took 151 s
on the earlier extraction of the cell, against 96 s for the longest
transmission run in the CI run of 24 December 2026 with eight, and 170 s
on the present extraction. A second clean-clone run of the same day,
after changes to the documents only, took 1822 s (spec check 1425 s,
fault check 304 s). The aim stays open in signoff/pending as ci_time.

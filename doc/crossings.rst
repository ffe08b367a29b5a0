Crossing runs
=============

The sign-off corners are tt, ss_cold (ss, 1.62 V, -40 C, passives high)
and ff_hot (ff, 1.98 V, 105 C, passives low). Each block's shortest bench
was also run once at the crossings of the specification's ranges, which
CI does not run. The corners are defined in crossings/iwavehold.toml and
crossings/s2i_delay.toml, outside signoff/, and `make crossings` runs them
all.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Passives
   * - x_ss_cold_rc_low
     - ss
     - 1.62 V
     - -40 C
     - low
   * - x_ff_hot_low_supply
     - ff
     - 1.62 V
     - 105 C
     - typical
   * - x_ff_hot_rc_high
     - ff
     - 1.98 V
     - 105 C
     - high
   * - x_sf, x_fs
     - sf, fs
     - 1.8 V
     - 27 C
     - typical

The headroom row runs at 1.62 and 1.98 V at every corner, so the supply
of the corner only sets the other benches.

Results
-------

Every figure below comes from `make crossings` (`signoff sim` on
crossings/iwavehold.toml and crossings/s2i_delay.toml) on 24 December
2026, after the CPU-time changes of doc/cpu_time.rst (KLU solver,
phase_inv in the phase buffer), with every block as a schematic except s2i_delay and
its load copy, which are the extracted layout, and with the bias core of
a high-Vt diode against a standard-Vt twin. The runs were
`signoff sim crossings/iwavehold.toml startup`,
`signoff sim crossings/iwavehold.toml headroom regulator_loop cmfb_loop`
and `signoff sim crossings/iwavehold.toml transmission` at the five
crossing corners, and `signoff sim crossings/s2i_delay.toml
cell_transmission` for the cell alone, each with `--corner` naming the
crossings.

Bias (startup bench)
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - J
     - Start-up error, 1 us ramp
   * - x_ss_cold_rc_low
     - 18.05 uA
     - 0.004 %
   * - x_ff_hot_low_supply
     - 13.62 uA
     - 0.137 %
   * - x_ff_hot_rc_high
     - 12.66 uA
     - 0.099 %
   * - x_sf
     - 14.24 uA
     - 0.046 %
   * - x_fs
     - 14.37 uA
     - 0.036 %

The bias starts at every crossing and keeps J inside the 11 to 20 uA
window. With the earlier core of a standard-Vt diode against a long
low-Vt device, J was 10.57 uA at x_sf and 19.37 uA at x_fs, because the
two PMOS flavours move apart at the skewed corners. The high-Vt and
standard-Vt twins move together, so J now follows the resistor corner and
a small positive temperature term. The sign-off corners give 15.05 uA
(tt), 13.54 uA (ss_cold) and 16.72 uA (ff_hot).

Rail regulator and common-mode loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - regulator_loop phase margin
     - gain margin
     - cmfb_loop phase margin (worst state)
     - gain margin
   * - x_ss_cold_rc_low
     - 66.5 deg
     - 23.3 dB
     - 88.5 deg
     - 38.6 dB
   * - x_ff_hot_low_supply
     - 59.8 deg
     - 22.5 dB
     - 98.5 deg
     - 36.8 dB
   * - x_ff_hot_rc_high
     - 58.7 deg
     - 22.7 dB
     - 99.0 deg
     - 37.2 dB
   * - x_sf
     - 57.8 deg
     - 21.6 dB
     - 90.6 deg
     - 37.3 dB
   * - x_fs
     - 60.3 deg
     - 22.3 dB
     - 92.0 deg
     - 36.5 dB

Both loops hold their margins at every crossing (limits 45 deg and 10 dB).

Headroom
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.62 V
     - 1.98 V
   * - x_ss_cold_rc_low
     - 62.3 mV
     - 306.9 mV
   * - x_ff_hot_low_supply
     - -61.4 mV
     - 16.0 mV
   * - x_ff_hot_rc_high
     - -48.1 mV
     - 25.4 mV
   * - x_sf
     - 113.1 mV
     - 275.8 mV
   * - x_fs
     - -115.7 mV
     - 1.3 mV

The headroom row (at least 50 mV) misses wherever the NMOS is fast. A
rerun of the same decks that prints every device at the ends of p1b and
p2b puts the transconductor's output devices first at each of these
crossings: MIA at -76.4 mV and MIB at -65.5 mV at x_fs, 1.62 V, MIA at
14.8 mV at x_fs, 1.98 V, MIA at -47.2 mV at x_ff_hot_low_supply, 1.62 V,
and MIA at -34.7 mV at x_ff_hot_rc_high, 1.62 V. The next devices keep
80 mV or more. This is the fault of the headroom row at ff_hot and stays
open in signoff/pending as crossing_fast_nmos_headroom.

Transmission
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Macro (transmission)
     - Delay cell alone (cell_transmission)
   * - x_ss_cold_rc_low
     - -0.72 %
     - -0.34 %
   * - x_ff_hot_low_supply
     - 1.04 %
     - 0.49 %
   * - x_ff_hot_rc_high
     - 1.30 %
     - 0.81 %
   * - x_sf
     - 0.05 %
     - 0.34 %
   * - x_fs
     - -0.34 %
     - -0.40 %

The cell alone meets its row (plus or minus 1 %) at every crossing. The
macro misses at the two fast, hot crossings, where J is lowest (12.7 to
13.6 uA) and the transconductor's output devices are at the edge of
saturation, so its output current follows the cell's input node while
the sample settles. With the earlier bias core the same crossings gave
0.93 % and 0.78 %, and x_fs gave -1.04 %. Before the CPU-time changes the
current core gave 1.07 % and 1.29 % there, with the cell alone at 0.60 %
and 0.79 %; the loop, headroom and start-up figures did not move. The case stays open in
signoff/pending as crossing_hot_transmission. The phase buffer,
sequencer, rail and bias work at every crossing, since each bench ran its
whole record with the rail and reference up.

Offset at the extreme corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset row runs its 20 mismatch samples at tt only in sign-off. The
same 20 seeds were run at ss_cold and ff_hot with `signoff sim
crossings/iwavehold.toml offset --corner ss_cold,ff_hot` (extracted cell,
part of `make crossings`). Three sigma about the mean spans -5.85 % to
5.73 % of J at ss_cold and -6.44 % to 7.34 % of J at ff_hot (sigma 1.93 %
and 2.30 % of J), against 5 %; at tt the sign-off run gives -6.21 % to
6.59 %. With the earlier bias core, sigma was 2.98 % of J at ss_cold and
3.5 % at ff_hot, and three sigma reached -11.2 % of J at ff_hot. This
stays open with the offset row.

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

Every figure below comes from `signoff sim` on crossings/iwavehold.toml
on 24 December 2026, with every block as a schematic except s2i_delay and
its load copy, which are the extracted layout. The runs were
`signoff sim crossings/iwavehold.toml startup` and
`signoff sim crossings/iwavehold.toml regulator_loop cmfb_loop headroom`
and `signoff sim crossings/iwavehold.toml transmission` at the five
crossing corners, and `signoff sim crossings/s2i_delay.toml
cell_transmission` for the cell alone.

Bias (startup bench)
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - J
     - Start-up error, 1 us and 100 us ramps
   * - x_ss_cold_rc_low
     - 15.65 uA
     - within 0.001 %
   * - x_ff_hot_low_supply
     - 14.07 uA
     - within 0.001 %
   * - x_ff_hot_rc_high
     - 14.18 uA
     - within 0.001 %
   * - x_sf
     - 10.57 uA
     - within 0.001 %
   * - x_fs
     - 19.37 uA
     - within 0.001 %

The bias starts at every crossing. J at x_sf is 10.57 uA, under the
11 uA floor that keeps a 30 uA peak within 70 % of the class AB range
(71 % there). J follows the threshold difference between the standard-Vt
and low-Vt PMOS of the core, which the skewed corners move apart, and its
spread from x_sf to x_fs (1.83 times) is wider than the 11 to 20 uA window
allows (1.82 times), so no trim of the resistor alone brings both inside.
The case is listed in signoff/pending as crossing_sf_j.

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
     - 64.3 deg
     - 22.8 dB
     - 88.7 deg
     - 37.4 dB
   * - x_ff_hot_low_supply
     - 59.8 deg
     - 22.4 dB
     - 98.5 deg
     - 36.8 dB
   * - x_ff_hot_rc_high
     - 58.4 deg
     - 22.5 dB
     - 99.0 deg
     - 37.0 dB
   * - x_sf
     - 58.6 deg
     - 22.2 dB
     - 90.7 deg
     - 37.6 dB
   * - x_fs
     - 59.1 deg
     - 21.7 dB
     - 92.0 deg
     - 35.9 dB

Both loops hold their margins at every crossing (limits 45 deg and 10 dB).

Headroom
~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - 1.62 V
     - 1.98 V
   * - x_ss_cold_rc_low
     - 82.6 mV
     - 305.4 mV
   * - x_ff_hot_low_supply
     - -59.7 mV
     - 16.7 mV
   * - x_ff_hot_rc_high
     - -41.9 mV
     - 30.2 mV
   * - x_sf
     - 154.6 mV
     - 271.8 mV
   * - x_fs
     - -80.1 mV
     - 14.1 mV

The headroom row (at least 50 mV) misses wherever the NMOS is fast. The
least margin at x_fs, 1.62 V, is the transconductor's output device MIA
(-57.7 mV, then MIB at -53.9 mV, from a rerun of the same deck that prints
every device). It is the same fault as at ff_hot and stays open in
signoff/pending under the headroom row. In that rerun the followers MSA
and MSB come next (58.8 mV) and every composite keeps at least 200 mV. The
other crossings were not rerun device by device.

Transmission
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Macro (transmission)
     - Delay cell alone (cell_transmission)
   * - x_ss_cold_rc_low
     - -0.64 %
     - -0.24 %
   * - x_ff_hot_low_supply
     - 0.93 %
     - 0.47 %
   * - x_ff_hot_rc_high
     - 0.78 %
     - 0.70 %
   * - x_sf
     - 0.69 %
     - 0.49 %
   * - x_fs
     - -1.04 %
     - -0.34 %

The cell alone meets its row (plus or minus 1 %) at every crossing. The
macro misses at x_fs with -1.04 %, and comes within 0.07 % of the limit at
x_ff_hot_low_supply. The phase buffer, sequencer, rail and bias work at
every crossing, since both benches ran their whole records with the rail
and reference up. The case is listed in signoff/pending as
crossing_fs_transmission.

Offset at the extreme corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset row runs its 20 mismatch samples at tt only in sign-off. The
same 20 seeds were run at ss_cold and ff_hot with
`signoff sim crossings/iwavehold.toml offset --corner ss_cold,ff_hot`
(extracted cell). The sigma of the offset is 2.98 % of J at ss_cold and
3.5 % of J at ff_hot, and three sigma about the mean reaches -11.2 % of J
at ff_hot, against 5 %. The transconductor's sources carry more current
at ff_hot, so the same threshold mismatch gives more offset. This stays
open with the offset row.

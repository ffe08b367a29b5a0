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
crossings/iwavehold.toml and crossings/s2i_delay.toml) on 25 December
2026, after the transconductor was redesigned (doc/transconductor.rst),
with every block as a schematic except s2i_delay and its load copy, which
are the extracted layout. The runs were `signoff sim
crossings/iwavehold.toml startup regulator_loop cmfb_loop headroom
transmission` at the five crossing corners and `signoff sim
crossings/s2i_delay.toml cell_transmission` for the cell alone, each with
`--corner` naming the crossings. The transconductor's stack bench ran
separately in the same configuration (run stack3), at ss_cold, at
x_ss_cold_rc_low, x_ff_hot_low_supply and x_fs_low_supply (fs, 27 C,
1.62 V), and its figures are in doc/transconductor.rst. After the delay
cell's layout was changed to keep moving nets off its held gates, the
headroom, transmission and cell_transmission benches were run again at
the five crossings on the same day (`signoff sim crossings/iwavehold.toml
transmission headroom` and `signoff sim crossings/s2i_delay.toml
cell_transmission`), and their tables below come from that rerun.

Bias (startup bench)
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - J
     - Start-up error, 1 us ramp
   * - x_ss_cold_rc_low
     - 18.05 uA
     - 0.003 %
   * - x_ff_hot_low_supply
     - 13.62 uA
     - 0.134 %
   * - x_ff_hot_rc_high
     - 12.66 uA
     - 0.092 %
   * - x_sf
     - 14.24 uA
     - 0.044 %
   * - x_fs
     - 14.37 uA
     - 0.031 %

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
     - 66.2 deg
     - 23.3 dB
     - 88.5 deg
     - 38.6 dB
   * - x_ff_hot_low_supply
     - 59.5 deg
     - 22.5 dB
     - 98.5 deg
     - 36.8 dB
   * - x_ff_hot_rc_high
     - 58.1 deg
     - 22.6 dB
     - 99.0 deg
     - 37.2 dB
   * - x_sf
     - 56.9 deg
     - 21.6 dB
     - 90.6 deg
     - 37.3 dB
   * - x_fs
     - 60.2 deg
     - 22.4 dB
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
     - 62.5 mV
     - 89.3 mV
   * - x_ff_hot_low_supply
     - 60.5 mV
     - 74.3 mV
   * - x_ff_hot_rc_high
     - 34.6 mV
     - 51.1 mV
   * - x_sf
     - 84.1 mV
     - 87.1 mV
   * - x_fs
     - 78.9 mV
     - 85.8 mV

The old transconductor missed the row (at least 50 mV) at every fast NMOS
crossing, down to -115.7 mV at x_fs. With the mixer's common mode from the
vcm port it holds at every crossing but x_ff_hot_rc_high, 1.62 V, where
it keeps 34.6 mV (37.0 mV before the layout change). Before the layout
change, a rerun of that deck that printed every device under 60 mV put
the PMOS of the load copy's coarse composite in memory B first (35.9 mV
in that rerun), then the macro's own (58.5 mV); no transconductor device
was under 60 mV. That rerun was not repeated after the layout change. The case stays open in signoff/pending as
crossing_fast_nmos_headroom, now a case of the composite rail at the fast,
hot corner with high passives.

Transmission
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Corner
     - Macro (transmission)
     - Delay cell alone (cell_transmission)
     - Cell alone at 3J
     - Cell alone at 4J
   * - x_ss_cold_rc_low
     - -0.87 %
     - -0.58 %
     - -0.69 %
     - -0.81 %
   * - x_ff_hot_low_supply
     - 0.70 %
     - -0.26 %
     - -1.10 %
     - -2.77 %
   * - x_ff_hot_rc_high
     - 1.01 %
     - 0.01 %
     - -0.77 %
     - -2.23 %
   * - x_sf
     - -0.26 %
     - -0.41 %
     - -0.40 %
     - -0.37 %
   * - x_fs
     - -0.48 %
     - -0.71 %
     - -0.91 %
     - -1.32 %

The two fast, hot crossings that the old transconductor missed (1.04 %
and 1.30 %) gave 0.33 % and 0.61 % with the new one, because the current
into the cell no longer follows the cell's node. Before the layout
change the macro missed at x_ss_cold_rc_low (-1.06 %) and the cell alone
at x_fs (-1.03 %). The layout change moved the cell's error up by up to
0.3 points (0.02 at x_sf), so both now hold, but the macro's error at
x_ff_hot_rc_high rose to 1.01 %, against plus or minus 1 %. At the two
fast, hot crossings the macro sits about one point above the cell alone,
as it did before the change, and the case stays open in signoff/pending
as crossing_transmission. Each bench set J from the transconductor's own
Gm, within 0.4 % of 15 uA in the sampled input.

Offset at the extreme corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The offset row runs its 20 mismatch samples at tt only in sign-off. The
same 20 seeds were run at ss_cold and ff_hot with `signoff sim
crossings/iwavehold.toml offset --corner ss_cold,ff_hot` (extracted cell,
part of `make crossings`). Three sigma about the mean spans -6.06 % to
3.30 % of J at ss_cold and -5.60 % to 3.55 % of J at ff_hot (sigma 2.15 %
and 2.11 % of J), against 5 %; at tt the sign-off run of the same cell
gave -6.52 % to 6.34 %. These seeds were not rerun after the layout
change, with which the sign-off run gives -6.63 % to 6.04 % at tt. This
stays open with the offset row.

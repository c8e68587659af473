Crossings of the specification's ranges
=======================================

The specification's corners pair each MOS corner with one passive corner: ss with high resistors and
low MiM capacitance, ff with low resistors and low MiM capacitance, tt with both typical. Every CI
signoff run already holds each block at all nine temperature and supply points of those corners, so
slow and cold (ss, 0 °C, 2.5 V) and fast and hot at low supply (ff, 100 °C, 2.5 V) are covered by the
rows of the track, boot_track, core_dc and tg_track benches in every run, and are not repeated here.
The worst figures of those rows and their points stand in doc/frontend_rows.rst.

What CI does not run is MOS against the other passive corners. signoff/crossings.toml defines four more
corners for that, and ``make crossings`` runs each block's shortest bench at them outside CI, on the
extracted cells, without mismatch.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors
     - MiM capacitors
   * - tt_rlow_chigh
     - tt
     - low
     - high
   * - tt_rhigh_clow
     - tt
     - high
     - low
   * - ss_rlow_chigh
     - ss
     - low
     - high
   * - ff_rhigh_chigh
     - ff
     - high
     - high

Each bench runs at the point where its rows are nearest their limits. The switches' Ron is worst at
100 °C and 2.5 V, so all four benches run there at all four corners (the DC core's only limited row,
its supply current, keeps a margin of about 2.5 at every point). Gate stress is worst at 0 °C
and 3.6 V and grows with the boost capacitor, so the track and boot_track benches run there at the
three corners with high MiM capacitance. The sampled error is worst at 100 °C and 3.6 V with low MiM
capacitance, so the track bench runs there at tt_rhigh_clow.

Results
-------

Every row holds at every crossing, so nothing was mended and no row was added. Each cell gives the
figure and its margin, the limit over the figure (the figure over the limit for the turn-off margin).
The worst crossing, ss_rlow_chigh at 100 °C and 2.5 V, reads Ron 460.7 Ω, which is below the 469.07 Ω
of the specification's own ss corner at the same point (doc/frontend_rows.rst, the CI run at 2fda11d).

The command was ``make crossings`` on 2026-12-23 in a tree whose blocks and views were those of commit
df99e01. Its output is build/crossings.txt, and each run's deck and log stand in build/crossings/.

100 °C, 2.5 V
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt_rlow_chigh
     - tt_rhigh_clow
     - ss_rlow_chigh
     - ff_rhigh_chigh
   * - ron
     - at most 500 Ohm
     - 431.4 (1.16x)
     - 438.7 (1.14x)
     - 460.7 (1.09x)
     - 405.4 (1.23x)
   * - sample_error
     - at most 0.15 mV
     - 0.08504 (1.76x)
     - 0.09421 (1.59x)
     - 0.08439 (1.78x)
     - 0.07728 (1.94x)
   * - supply_current
     - at most 25 uA
     - 10.5 (2.38x)
     - 10.5 (2.38x)
     - 10.45 (2.39x)
     - 10.54 (2.37x)
   * - gate_stress
     - at most 5 V
     - 3.049 (1.64x)
     - 3.022 (1.65x)
     - 3.052 (1.64x)
     - 3.054 (1.64x)
   * - droop
     - at most 0.1 mV
     - 0.0122 (8.19x)
     - 0.01544 (6.48x)
     - 0.01236 (8.09x)
     - 0.0121 (8.26x)
   * - fe_turnoff_margin
     - at least 0.5 ns
     - 19.83 (39.66x)
     - 19.84 (39.67x)
     - 22.92 (45.84x)
     - 17.33 (34.66x)
   * - boot_ron
     - at most 500 Ohm
     - 401.7 (1.24x)
     - 409 (1.22x)
     - 430.8 (1.16x)
     - 375.9 (1.33x)
   * - boot_gate_stress
     - at most 5 V
     - 2.958 (1.69x)
     - 2.95 (1.70x)
     - 2.963 (1.69x)
     - 2.967 (1.69x)
   * - tg_ron
     - at most 500 Ohm
     - 378.2 (1.32x)
     - 378.2 (1.32x)
     - 425.6 (1.17x)
     - 338.5 (1.48x)
   * - core_supply_current
     - at most 25 uA
     - 10.01 (2.50x)
     - 10.01 (2.50x)
     - 10.01 (2.50x)
     - 10.02 (2.50x)

0 °C, 3.6 V
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt_rlow_chigh
     - ss_rlow_chigh
     - ff_rhigh_chigh
   * - ron
     - at most 500 Ohm
     - 258.4 (1.93x)
     - 268.6 (1.86x)
     - 249.1 (2.01x)
   * - sample_error
     - at most 0.15 mV
     - 0.05507 (2.72x)
     - 0.05071 (2.96x)
     - 0.05879 (2.55x)
   * - supply_current
     - at most 25 uA
     - 10.89 (2.30x)
     - 10.84 (2.31x)
     - 10.93 (2.29x)
   * - gate_stress
     - at most 5 V
     - 4.307 (1.16x)
     - 4.31 (1.16x)
     - 4.308 (1.16x)
   * - droop
     - at most 0.1 mV
     - 0.005259 (19.02x)
     - 0.005191 (19.26x)
     - 0.005358 (18.66x)
   * - fe_turnoff_margin
     - at least 0.5 ns
     - 9.09 (18.18x)
     - 10.3 (20.60x)
     - 8.089 (16.18x)
   * - boot_ron
     - at most 500 Ohm
     - 229.5 (2.18x)
     - 239.7 (2.09x)
     - 220.2 (2.27x)
   * - boot_gate_stress
     - at most 5 V
     - 4.198 (1.19x)
     - 4.224 (1.18x)
     - 4.185 (1.19x)

100 °C, 3.6 V
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt_rhigh_clow
   * - ron
     - at most 500 Ohm
     - 330.8 (1.51x)
   * - sample_error
     - at most 0.15 mV
     - 0.09566 (1.57x)
   * - supply_current
     - at most 25 uA
     - 11.03 (2.27x)
   * - gate_stress
     - at most 5 V
     - 4.136 (1.21x)
   * - droop
     - at most 0.1 mV
     - 0.01558 (6.42x)
   * - fe_turnoff_margin
     - at least 0.5 ns
     - 10.87 (21.73x)

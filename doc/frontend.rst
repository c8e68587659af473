ΔVEB sampling front end
=======================

``magpie_frontend`` samples the ΔVEB of a substrate PNP pair for a primary temperature sensor, as
in the analog front end of "A Primary-Auxiliary Temperature Sensing Scheme for Multiple Hotspots in
System-on-a-Chips" (Section III-A), but without the gain stage. It runs from the 3.3 V analog rail
down to 2.5 V and holds both emitter voltages on MiM capacitors at 100 kS/s. The difference of the
two hold voltages is the sampled ΔVEB, about 0.366 mV per degree.

Circuit
-------

Two sky130_fd_pr__pnp_05v5_W3p40L3p40 devices sit in a 3x3 common-centroid array, Q1 the centre
unit and Q2 the eight around it, with bases and collectors on VSS. An 8:1 pfet_g5v0d10v5 mirror
takes its reference from IREF and drives 8 µA into Q1 and 1 µA into Q2 at IREF = 1 µA, so the
current density ratio is 64 and ΔVEB = n·VT·ln 64. Each emitter carries a 5 pF emitter capacitor to
VSS and is sampled by its own bootstrapped nfet_g5v0d10v5 switch onto a 5 pF hold capacitor. The
boot switch, its phases and the sampled-error study are described in doc/boot_switch.rst, and the
mirror and the array in doc/dveb_core.rst.

.. list-table::
   :header-rows: 1

   * - Part
     - Cell
     - Devices
   * - PNP array
     - magpie_pnp_array
     - 9 units of pnp_05v5_W3p40L3p40 in a p+ guard ring
   * - Bias mirror
     - magpie_bias
     - 22 pfet_g5v0d10v5 fingers of 1 x 18 µm (2 per unit, 1 dummy at each end) in an n+ ring
   * - Boot switches
     - magpie_boot_switch, two
     - switch of 5 fingers of 2.18 x 0.5 µm, 2 x 2 plates of 11 µm boost capacitor, own clock logic,
       49 thick-oxide devices each
   * - Hold and emitter capacitors
     - magpie_hold_cap, magpie_emitter_cap, two each
     - 6 x 4 cap_mim_m3_1 plates of 11 µm, 5.22 pF at the low MiM corner

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - 2.5 to 3.6 V, 3.3 V nominal. The rows hold on a DC supply. Ripple on VDD during a track, or a
       change between 3.6 and 2.5 V within one, fails sample_error for the samples that it touches,
       and more so with capacitance from IREF to VSS.
   * - VSS
     - supply
     - ground, the PNP collectors and bases, every capacitor's bottom plate
   * - IREF
     - input
     - reference current, 1 µA sunk by an external source
   * - CLK
     - input
     - sample clock from 0 to VDD, high = track, 2 µs in every 10 µs
   * - VH1, VH2
     - output
     - hold voltages of Q1 and Q2, to a load without resistive path

Operation
---------

While CLK is high both switches track their emitters. At the falling edge each switch gate is
pulled to VSS before its boost capacitor leaves the emitter, and both hold nodes are then isolated
for the 8 µs of hold. The block buffers CLK itself, so one clock pin with ordinary edges is enough
(the benches use 5 ns). The hold voltages are read 200 ns after the falling edge, when the turn-off
sequence has settled at every corner. The static current is 10 µA from the bias and the reference
branch, and the clock logic adds 0.4 to 1.1 µA at 100 kS/s.

The benches start the hold nodes near their final value, and every figure below is taken from the
second sample. After power-up the first two samples can fail sample_error and must be discarded.

Layout
------

.. image:: frontend_layout.png
   :alt: Layout of magpie_frontend

The four MiM arrays run along the top (emitter, hold, hold and emitter capacitor), the two boot
switches with their boost capacitors sit below them as mirror images, and the DC core, turned a
quarter, sits at the bottom with the mirror above the PNP array. The block is 305.9 by 137.3 µm
(42,004 µm²). The capacitors sit beside the devices, not over them, so the stretch area row of
10,000 µm² is not met. The picture is drawn by ``make frontend-picture`` from the GDS that
``make views`` writes.

Temperature response
--------------------

.. image:: frontend_dveb.png
   :alt: Sampled ΔVEB against temperature at every corner and supply, and its deviation from a straight line

The linearity bench (benches/linearity.sp) samples ΔVEB at 0, 25, 50, 75 and 100 °C on the
extracted block and fits a straight line. At all nine points (tt, ss and ff at 2.5, 3.3 and 3.6 V)
the slope lies between 0.3662 and 0.3664 mV/°C, 2.2 % above the ideal (k/q)·ln 64 = 0.3584 mV/°C,
because the kit's PNP model has an ideality above 1. The deviation from the line is largest at both
ends and at 50 °C, and stays under 0.065 °C against the 0.3 °C row. The sampled ΔVEB sits 0.05 to
0.09 mV below the DC one, with the largest offset at 100 °C, so the offset changes by about 0.04 mV
over the range and adds to the curvature of the PNP pair.

The plot and the table of rows below are drawn by ``make datasheet`` from the signoff run in
``.ci/run`` at 2fda11d (2026-12-23, clean clone, two cores).

Rows
----

The table holds every row of the signoff configuration with its worst figure over corners, supplies
and temperatures, the point where it is worst and the margin against its limit (limit over figure for a
ceiling, figure over limit for a floor, the smaller of the two for a window). Rows without a limit
record figures for the tool's predictions. The rows of the sub-cells are included.

.. include:: frontend_rows.rst

Noise, Monte Carlo and crossings
--------------------------------

The sampled ΔVEB noise at tt, 100 °C and 2.5 V is 40.52 µV over 200 held values against the row's
179 µV, and .noise on the static front end gives 37.54 µV (doc/noise.rst). Over 400 fixed seeds at
tt, 27 °C and 2.5 V the σ of sampled ΔVEB is 0.4265 °C and every sample meets every row of the track
bench (doc/monte_carlo.rst). Every row holds where the MOS corners meet the other passive corners
(doc/crossings.rst). The table above came from an earlier run and holds no noise row.

Not measured yet
----------------

* IREF away from 1 µA, and the fs and sf corners.
* The hold_nodes_shorted_both fault inside signoff, because Magic's resistance extraction crashes on
  the patched block (signoff/pending). Its row is run on the patched schematic instead.

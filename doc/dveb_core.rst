DC core: PNP array and bias mirror
==================================

``magpie_dveb_core`` is the DC part of the front end. It holds the PNP array and the 8:1 mirror of
sky130_fd_pr__pfet_g5v0d10v5 fingers, which takes 1 µA from the IREF pin and feeds 8 µA into Q1 and
1 µA into Q2. Q1 is one unit and Q2 is eight, so the current density ratio is 64 and the DC ΔVEB is
n·VT·ln 64. The switches and capacitors of the sampled front end come in later cells.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - VDD
     - supply, 2.5 to 3.6 V
   * - VSS
     - ground, bases and collectors of the PNPs
   * - IREF
     - reference current, 1 µA sunk by an external source
   * - E1, E2
     - emitters of Q1 and Q2, each on its mirror output

Mirror sizing
-------------

``magpie size`` sizes the mirror from the gm/ID tables (``make gmid``). Each unit is two fingers, and
the placement reads ``DAAAAAAAABRRBAAAAAAAAD`` from the bottom of the column: a dummy at each end, Q1's
sixteen fingers outside, and Q2's output and the reference split about the centre, so all three share
one centroid.

The ratio error of the mirror moves ΔVEB by n·VT times that error. With the kit's Vt mismatch of
12 mV·µm/√(W·L) per finger, two fingers per unit and eight units against one, the error has the sigma
(gm/ID)·σVT,unit·√(1 + 1/8). The PNPs add their IS mismatch (0.216 % per unit) and their BF mismatch
(2.49 % per unit, which moves the collector current by IB/IC of it because the emitter current is
forced). The sizer keeps 0.2 °C for the switch path and looks for the least gate area whose DC sigma
stays within √(0.5² − 0.2²) = 0.458 °C, with the mirror output above its saturation voltage and IREF
at least 0.5 V above ground at 2.5 V, ss and 0 °C.

At tt and 27 °C the finger runs in strong inversion, where the current mismatch falls with L and hardly
depends on W. The longest length that meets the budget with the least area is chosen, and the width
stops at the narrowest width of the table.

.. list-table:: Sizing report of ``magpie size designs/frontend.toml`` (2026-12-22)
   :header-rows: 1

   * - Figure
     - Value
   * - Finger W and L
     - 1.0 µm and 18 µm
   * - VSG and gm/ID at tt, 27 °C, 0.5 µA
     - 1.728 V and 2.37 V⁻¹
   * - Predicted sigma of DC ΔVEB
     - 0.425 °C (PNP IS 0.168, PNP BF 0.135, mirror 0.367)
   * - With the switch path's 0.2 °C
     - 0.470 °C, budget 0.5 °C
   * - Headroom at 2.5 V, ss, 0 °C
     - Q1's emitter at 0.781 V, the output 0.904 V above its saturation voltage, IREF at 0.715 V

DC core: PNP array and bias mirror
==================================

``magpie_dveb_core`` is the DC part of the front end. It holds the PNP array and the 8:1 mirror of
sky130_fd_pr__pfet_g5v0d10v5 fingers, which takes 1 µA from the IREF pin and feeds 8 µA into Q1 and
1 µA into Q2. Q1 is one unit and Q2 is eight, so the current density ratio is 64 and the DC ΔVEB is
n·VT·ln 64. The switches and capacitors of the sampled front end are cells of their own
(doc/boot_switch.rst, doc/frontend.rst).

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

Layout
------

The array sits on the left and the mirror on the right, with their guard rings 2 µm apart. E1 leaves
the top of the array on met3 and turns onto the IO1 bus of the mirror, and E2 does the same at the
bottom onto IO2. The mirror's fingers are stacked in one column inside a closed n+ ring on VDD, and the
array keeps its own p+ ring. Both groups pass checks/guard_rings.py.

.. list-table:: Cell sizes after ``make views`` (2026-12-22)
   :header-rows: 1

   * - Cell
     - Area
   * - magpie_pnp_array
     - 503.1 µm²
   * - magpie_bias
     - 998.0 µm²
   * - magpie_dveb_core
     - 2020 µm²

Results after extraction
------------------------

The bench benches/core_dc.sp drives the core from an ideal 1 µA sink on IREF and reads the supply
current and ΔVEB at one operating point. signoff runs it on the RC-extracted core at every corner,
supply and temperature, and 40 times with fixed mismatch seeds at tt, 27 °C and 2.5 V.

.. list-table:: ``make test`` (signoff run signoff/magpie.toml), 2026-12-22
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - core_supply_current
     - at most 25 µA
     - 10.095 µA
     - ff, 0 °C, 3.6 V
   * - core_mismatch, sigma of 40 samples
     - at most 0.6666 °C
     - 0.366 °C
     - tt, 27 °C, 2.5 V
   * - core_dveb (stretch, no limit)
     -
     - 99.30 to 136.05 mV
     - 0 to 100 °C, 2.5 V

The 40 fixed seeds read low against the longer run below, which is within the scatter of a sigma taken
from 40 samples (11 %, so 0.37 °C lies about two of its standard deviations under 0.485 °C).

Mismatch on the schematic
-------------------------

Before the 40 seeds are relied on, 300 samples were run on the schematic with
``make mismatch-study``, which is
``signoff sim signoff/magpie.toml core_dc --schematic --samples 300 --corner tt --at vdd=2.5``
(2026-12-22). The sigma of DC ΔVEB was 0.485 °C, under the 0.5 °C of the whole budget but above the
0.458 °C that the sizer leaves for the DC part. The 0.2 °C kept for the switch path therefore shrinks
to about 0.12 °C unless the mirror grows.

The sizer's figure of 0.425 °C is 12 % low. Two causes were seen in separate runs with only one
source of mismatch switched on (throw-away ngspice scripts on the schematic, 400 samples for the mirror and
200 for each PNP part, not committed):

- The mirror alone gave 0.394 °C against the predicted 0.367 °C. In the kit's BSIM4 model a Vt shift
  also moves the mobility term, so a shift of σVT changes the current by more than gm·σVT. At
  W = 2.25 µm and gm/ID = 3.6 V⁻¹ the two agreed within 1 %.
- The PNP IS mismatch alone gave 0.182 °C against 0.168 °C, and BF alone 0.128 °C against 0.135 °C,
  both within the 5 % scatter of 200 samples.

Predictions against ngspice
---------------------------

``make compare`` holds the tool's predictions, made at the committed sizes, against the figures that
signoff recorded. ΔVEB is n·VT·ln 64 with the ideality fitted from the PNP table between 0.125 µA and
8 µA (1.0134 at 0 °C, 1.0140 at 27 °C, 1.0157 at 100 °C, tt), corrected for the mirror's output
conductance. The mismatch is the sum of the three parts above.

.. list-table:: ``make compare`` after ``make test``, 2026-12-22
   :header-rows: 1

   * - Figure
     - Predicted
     - ngspice, extracted
     - Difference
     - Tolerance
   * - DC ΔVEB, tt, 0 / 27 / 100 °C
     - 99.18 / 109.04 / 135.78 mV
     - 99.34 / 109.22 / 136.00 mV
     - −0.16 %
     - 0.5 %
   * - DC ΔVEB, ss and ff, 0 to 100 °C
     - 
     - 
     - −0.13 to −0.19 %
     - 0.5 %
   * - ΔVEB swing, 0 to 100 °C, each corner
     - 36.60 mV
     - 36.66 mV
     - −0.17 %
     - 1 %
   * - Sigma of DC ΔVEB, tt, 27 °C, 2.5 V
     - 0.425 °C
     - 0.366 °C (40 seeds), 0.485 °C (300 samples, schematic)
     - +16 %, −12 %
     - 25 %

The tolerance of the sigma is ours, since the specification gives none, and 25 % is 2.2 standard deviations of a
sigma taken from 40 samples. Every figure agrees, so no ``predict:core_`` row stands on signoff/pending.

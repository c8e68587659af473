Transmission-gate sampler
=========================

``magpie_tg_sampler`` is a plain transmission gate from VIN to VH onto a cap_mim_m3_1 hold capacitor.
The tool sizes it from designs/tg_sampler.toml and draws every view from the committed
designs/tg_sampler.sized.toml. It is the reference against which we judge the bootstrapped front end,
and the second block on which ``magpie compare`` holds the tool's predictions to ngspice.

Circuit
-------

Two inverters buffer CLK. The first drives the pfet gates (GP) and the second the nfet gates (GN), so
CLK high tracks and CLK low holds. Over the specified inputs of 0.4 to 0.9 V the pfet has at most 0.9 V
of VSG against a body bias of 1.6 to 3.2 V and stays off, so the nfet sets Ron, which rises with the
input at every corner and peaks at 0.9 V. The pfet is kept at the nfet's width so that the two gates'
overlap charges cancel at the clock edges.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - Gate nfet (nfet_g5v0d10v5)
     - 4 fingers of 4.935 × 0.5 µm
   * - Gate pfet (pfet_g5v0d10v5)
     - 4 fingers of 4.935 × 0.5 µm
   * - Clock inverters
     - nfet 2 × 0.5 µm, pfet 4 × 0.5 µm
   * - Hold capacitor
     - 2 × 1 plates of 11 × 11 µm, 0.435 pF at the low MiM corner, 0.497 pF typical

The gate is the narrowest that keeps the predicted Ron under 500/1.2 Ω at every corner, temperature,
supply and input of the specification. The sizing report gives 415.9 Ω at ss, 100 °C, 2.5 V and 0.9 V.
The hold capacitor is the fewest plates above the kT/C bound of 320.9 fF per node at 100 °C, the bound
for two samplers that hold ΔVEB at N = 64.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Use
   * - VDD, VSS
     - Supply, 2.5 to 3.6 V
   * - CLK
     - High to track, low to hold
   * - VIN
     - Input, 0.4 to 0.9 V
   * - VH
     - Held output on the hold capacitor

Layout
------

.. image:: tg_sampler_layout.png
   :width: 60 %

The cell is 23.77 × 21.54 µm (512 µm²), drawn by ``make frontend-picture``. The nfets stand in a closed
p+ ring on the left and the pfets in an n-well inside a closed n+ ring on the right, with the gate
fingers of both meeting in the middle. VIN and VH run on met2 over the fingers, and the hold capacitor
sits below the row. The extracted route from VIN to VH adds 12.3 Ω (tg_track at ss, 100 °C, 2.5 V gave
425.6 Ω extracted against 413.2 Ω on the schematic), mostly in Magic's model of the diffusion contacts.

Rows
----

The specification binds only tg_ron. The tg_pair rows are stretch rows of our own, which record the
figures that ``magpie compare`` needs. The figures are from the signoff run of a clean-clone ``.ci/run`` at
5dbe878 (2026-12-23, every spec row passed, the run failed on the fault check), after RC extraction, with the schematic beside them from ngspice runs of
the same benches with the kit library.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst after extraction
     - Schematic
     - Point
   * - tg_ron
     - 500 Ω
     - 425.6 Ω
     - 413.3 Ω
     - ss, 100 °C, 2.5 V
   * - tg_sample_error
     - none (stretch)
     - +0.52 to +1.04 mV
     - +1.74 to +2.19 mV
     - tt, ss and ff, 27 °C, 2.5 V
   * - tg_dveb, tg_dc_dveb
     - none (stretch)
     - 110.20 and 109.24 mV
     - 111.15 and 109.19 mV
     - tt, 27 °C, 2.5 V

The tool predicts Ron within 0.7 % of the schematic at tt, ss and ff (27 °C, 2.5 V,
``make compare-tg-schematic``). After extraction it agrees within 10 % at 2.5 V, but at 3.3 and 3.6 V,
where the channel is only 112 to 150 Ω, the extracted route of about 12 Ω puts 11 of the 27 points
10 to 13 % above the prediction. These stand on signoff/pending as ``predict:tg_ron`` rows. The
predicted DC ΔVEB of the pair agrees within 0.18 % and the sampled ΔVEB within 0.36 % after extraction.
On the schematic the sampled error is about twice the predicted +0.96 mV, because the prediction sends
half of each channel's charge to the hold capacitor. The extracted emitter wiring takes a larger share
and brings the error down to the prediction's size.

What the bootstrap buys at 2.5 V
--------------------------------

Both samplers below hold ΔVEB of the kit PNP pair at 8 µA and 1 µA. The front end's figures are from its
extracted track and pair runs (doc/frontend.rst), the TG pair's from its extracted tg_pair runs at 27 °C.

.. list-table::
   :header-rows: 1

   * - Figure
     - Boosted front end
     - TG pair
   * - Switch widths
     - one nfet, 5 × 2.18 µm
     - nfet 4 × 4.935 µm and pfet 4 × 4.935 µm
   * - Worst Ron, ss, 100 °C, 2.5 V
     - 469.1 Ω
     - 425.6 Ω
   * - Sampled minus DC ΔVEB
     - at most 0.096 mV, with 5 pF hold and 5 pF emitter capacitors
     - +0.52 to +1.04 mV, with 0.5 pF hold capacitors and bare emitters
   * - Area per channel
     - 3,015 µm² switch cell, 3,439 µm² hold capacitor
     - 512 µm² with its hold capacitor

The TG reaches the same Ron with 1.8 times the nfet width (3.6 times with its pfet), since its gate sees VDD − VIN instead of
a boosted VDD, and its channel charge lands on the hold node as an error five to ten times the front end's.
Its small hold capacitor keeps it compact, but holding the error under the 0.15 mV of sample_error would
need emitter and hold capacitors of several picofarads, as the front end carries.

Monte Carlo of the front end
============================

The rows mismatch and yield hold the sampled ΔVEB of the extracted front end at tt, 27 °C and 2.5 V
over 40 fixed seeds in every CI run. The σ of 40 samples scatters by 1/√78, about 11 %, so we ran
400 fixed seeds once outside CI to see whether the 40 stand for a larger draw. ``make mc400`` runs the
track bench on the extracted ``magpie_frontend`` with signoff's mismatch models, and doc/mc400.py reads
each sample's figures from its run log and draws the histogram from the samples that spec/values.csv
names.

The command was ``make mc400`` at commit df99e01 on 2026-12-23, that is::

    signoff sim signoff/magpie.toml track --samples 400 --corner tt --at temp=27 --at vdd=2.5 -j 3 --out build/mc400
    python3 doc/mc400.py build/mc400/spec/values.csv doc/mc400.png --samples 400 --run "make mc400 at df99e01, 2026-12-23"

It took 75 min 40 s on three cores while other runs shared the machine.

Sampled ΔVEB
------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Mean of sampled ΔVEB, in degrees of 0.358384 mV
     - 304.536 °C
   * - σ over 400 samples
     - 0.4265 °C (limit of the mismatch row 0.6666 °C)
   * - 3σ
     - 1.279 °C
   * - Range about the mean
     - −1.195 to +1.431 °C
   * - Scatter of a σ from 400 samples, 1/√(2·399)
     - 3.5 %
   * - σ of seeds 1 to 40
     - 0.4681 °C

.. image:: mc400.png
   :alt: Histogram of sampled ΔVEB about its mean over 400 samples, with ±σ, ±3σ and three times the mismatch limit

Yield
-----

Every sample meets every row that the track bench measures at this point.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Met
     - Worst sample
     - Seed
   * - ron
     - at most 500 Ω
     - 400 of 400
     - 363.08 Ω
     - 13
   * - sample_error
     - at most 0.15 mV
     - 400 of 400
     - 0.0843 mV
     - 57
   * - supply_current
     - at most 25 µA
     - 400 of 400
     - 10.552 µA
     - 220
   * - gate_stress
     - at most 5 V
     - 400 of 400
     - 3.172 V
     - 218
   * - droop
     - at most 0.1 mV
     - 400 of 400
     - 0.0055 mV
     - 128
   * - fe_turnoff_margin
     - at least 0.5 ns
     - 400 of 400
     - 17.19 ns
     - 122
   * - fe_sample_error_typical
     - at most 0.15 mV
     - 400 of 400
     - 0.0843 mV
     - 57
   * - mismatch (σ)
     - at most 0.6666 °C
     - met
     - 0.4265 °C
     -
   * - yield (mean of the 0/1 pass figure)
     - at least 0.95
     - met
     - 1
     -

Do the 40 seeds stand for the 400?
----------------------------------

Seeds 1 to 40 of this run give 0.4681 °C, the figure of the CI row (0.468 °C in the signoff run at
e864f7e), so the fixed seeds repeat exactly. Against the 400 they read 9.7 % high, inside the 11 %
that a 40-sample σ scatters by, so the CI figure is a slightly pessimistic draw and not a lucky one.
A 40-sample σ would have to read 56 % above the 400-sample figure to reach the limit of 0.6666 °C,
about five of its standard deviations, so we take the 40 seeds as standing for the 400.

The 300-sample run of the DC core on its schematic (``make mismatch-study``, doc/dveb_core.rst) gave
0.485 °C for DC ΔVEB, 14 % above this sampled figure on the extracted block, about two and a half
standard deviations of the difference of the two estimates (4.1 % and 3.5 %). The two runs draw different mismatch on
different netlists (the schematic core against the extracted front end, whose devices are numbered
otherwise), so the draws differ, but a difference of that size was not expected and its cause was not
looked into. The budget of DR-3 was made against the larger figure.

Sampled noise
=============

Each hold node freezes the noise of its channel at the end of track. Three parts make it up: the
thermal noise of the switch, which leaves kT·Ce/(Ch·(Ce + Ch)) on the hold capacitor Ch from the
emitter node of capacitance Ce, the shot noise of the PNP, n·kT/(2·(Ce + Ch)) through its own emitter
resistance nVT/IE, and the channel noise of the mirror output that biases the emitter. Sampled ΔVEB
carries both nodes, which are independent but for the small share of the common reference. The row
noise holds the RMS of sampled ΔVEB on the extracted front end at tt, 100 °C and 2.5 V to at most
179 µV.

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so .noise never runs on a deck with the
switch. The noise is found in two steps instead. A static deck with each switch replaced by a resistor
of its on-resistance gives the noise of each node by .noise and sizes trnoise current sources, and a
sampled bench runs the whole front end under those sources and takes the RMS of 200 held values.

Static case
-----------

benches/noise_static.sp is the extracted ``magpie_dveb_core`` with its two emitter capacitors, two
resistors of the extracted track Ron at tt, 100 °C and 2.5 V (434.7 and 426.2 Ω) and the two hold
capacitors, all extracted cells. .noise integrates the output noise of V(VH1) − V(VH2), of each node
and of each resistor from 2 kHz to 10 GHz. The band starts near the inverse of the sampled bench's 200
periods and ends past every pole.

Two AC runs with a unit test current into each emitter then give the transfer of a source there to
its hold node. A trnoise current of amplitude A and step T has the one-sided density 2·A²·T·sinc⁴(fT)
with its linear steps, so the gain of each source is the integral of 2·T·sinc⁴(fT)·|Z(f)|², and the
amplitude that gives a part's power P is √(P/gain). Each node gets two sources on its emitter, one for
its switch and one for the rest of the circuit (the PNP, its mirror fingers and its share of the
reference). The switch's own noise has its pole near 120 MHz, which would need a step of about 0.1 ns,
so its source sits on the emitter too, sized to give the hold node the same power.

The step is 75 ns, about a fifth of the slower emitter's time constant (Q2 at 1 µA, 402 ns). Q1's
emitter at 8 µA settles in 54 ns, so its sources are no longer white across its band, and the sinc⁴
term of its gain raises their amplitude by the power that the step leaves out. A step of 10 ns would
keep it white but cost about three times the run.

The command was ``make noise-sources`` on 2026-12-23 (``signoff sim signoff/magpie.toml noise_static
--corner tt --at temp=100 --at vdd=2.5``, then benches/noise_sources.py, which writes the generated
benches/noise_sources.sp).

.. list-table::
   :header-rows: 1

   * - Figure
     - Q1 side
     - Q2 side
   * - Hold node noise
     - 26.78 µV
     - 26.64 µV
   * - of it, the switch resistor
     - 21.21 µV
     - 20.77 µV
   * - Emitter time constant
     - 53.8 ns
     - 402.3 ns
   * - Switch source, step 75 ns
     - 8.001 nA
     - 2.182 nA
   * - Source for the rest, step 75 ns
     - 6.174 nA
     - 1.753 nA

The static ΔVEB noise is 37.54 µV (row fe_static_noise). On the schematic, the part of each
contributor at V(VH1) was read from the same analysis (a deck of the schematic cells outside signoff):
the switch 454.6 µV², the PNPs 240.3 µV² (24.2 µV² of it flicker noise, which the band's low end
takes in), the mirror outputs 15.0 µV² and the reference branch 16.2 µV², 726 µV² in all.

The check of the sources against .noise (``StaticCheck`` in tests/benches/test_noise.py) places the
committed sources on the static deck of the schematic cells and runs it as a transient of 650 µs, of
which the last 600 µs are read, so its RMS scatters by √(402 ns / 1.2 ms) = 1.8 %. It must come within
10 % of .noise on every node and on their difference. One run read 38.31 against 37.77 µV for ΔVEB, 27.37
against 26.96 µV on VH1 and 26.75 against 26.81 µV on VH2.

Sampled bench
-------------

benches/noise.sp runs the extracted ``magpie_frontend`` under the four sources with a clock of 3.7 µs,
whose 3.4 µs track covers 8.5 time constants of the slower emitter, so the held values are independent.
Two periods settle the start, and the next 200 hold phases are each read 100 ns before the following
track. The bench prints the RMS of the held ΔVEB and of each node about their means (with N − 1).

A run is void when a held value is missing, a hold node lies more than 1 mV from its emitter 10 ns
before the last track ends, or a source is not alive. Each source feeds its emitter through a 0 V
source, and the RMS of its current must come within 15 % of √(2/3) of its amplitude, the RMS of
linear steps. ngspice reads a trnoise source without its step silently as no noise, so without this
check a garbled source would give a valid figure.

Its self-tests (tests/benches/test_noise.py) run a stand-in front end of ideal parts whose emitters sit
behind 50 kΩ, where a trnoise source of the resistor's own thermal density must give each node kT/C
less what its step leaves out, within four standard deviations of 400 samples. They also drive each
channel alone, void a run whose measure falls after its end, a switch that never closes, a front end of
the wrong port count, a garbled source and a missing source file, and hold the static bench to kT/C on
a stand-in of resistors and capacitors.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Static ΔVEB noise, extracted cells (fe_static_noise)
     - 37.54 µV
     - ``signoff sim signoff/magpie.toml noise_static --corner tt --at temp=100 --at vdd=2.5``, 2026-12-23
   * - Sampled ΔVEB noise, 200 samples, extracted front end (noise)
     - 40.52 µV (VH1 27.92 µV, VH2 26.19 µV), limit 179 µV
     - ``signoff sim signoff/magpie.toml noise --corner tt --at temp=100 --at vdd=2.5``, 2026-12-23,
       37 min 16 s on one core of a loaded machine
   * - Predicted sampled ΔVEB noise
     - 36.67 µV, −2.3 % against the static and −9.5 % against the sampled figure (tolerance 20 %)
     - ``magpie compare``
   * - Two runs of 900 samples
     - 37.87 and 36.60 µV, 3.4 % apart (tolerance 10 %), each −3.2 and +0.2 % from the prediction
     - ``make noise-repeat``, 2026-12-23, 143 min for both at once on a loaded machine

The sampled figure lies 8 % above the static one, 1.6 standard deviations of a 200-sample RMS (5 %),
so the scatter alone can account for it. The two 900-sample runs, whose RMS scatters by 2.4 % each,
average 37.24 µV, 0.8 % below the static figure.

The two long runs were started with ``make noise-repeat`` from the bench that commit 1a83651 holds (its
only later change is a comment), on the extracted cells at tt, 100 °C and 2.5 V with ``--at
samples=900``. The target's last step was then a plain grep of the two figures, so the agreement was
judged afterwards by running the step that the target now runs::

    python3 benches/noise_agree.py build/noise_repeat/run1/spec/noise/*/run.log \
        build/noise_repeat/run2/spec/noise/*/run.log --least-samples 900

which printed ``dveb_noise_uv: 37.873 and 36.598, 3.4 % apart (tolerance 10 %): agree``.

TG sampler
----------

The TG pair of the tg_pair bench, two ``magpie_tg_sampler`` on the PNP array with ideal currents of
8 µA and 1 µA, is held to the same study at the same point. benches/tg_noise_static.sp replaces each
gate by a resistor of its Ron at its emitter (269 and 242 Ω, read from the extracted tg_track bench at
tt, 100 °C, 2.5 V between its inputs of 0.4 and 0.65 V) and places the sampler's two MiM plates on each
hold node. Without an emitter capacitor the emitters settle in 2.9 and 21.5 ns, so the sources step by
4 ns and benches/tg_noise.sp runs a period of 0.4 µs with a track of 0.3 µs. Its sampled figure reads
below the static one (see below), so it takes 800 samples instead of 200, which keep the 20 %
tolerance of the prediction more than four standard deviations away. One run of 800 takes about
4.5 minutes on one core, so both TG figures are stretch rows of every CI run (tg_static_noise and
tg_sampled_noise).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Static ΔVEB noise, extracted PNP array
     - 115.63 µV (VH1 82.93, VH2 80.52 µV, of which the gates 47.60 and 48.89 µV)
     - ``signoff sim signoff/magpie.toml tg_noise_static --corner tt --at temp=100 --at vdd=2.5``, 2026-12-23
   * - Sources, step 4 ns
     - gates 17.98 and 5.135 nA, the rest 25.65 and 6.719 nA
     - benches/noise_sources.py on that log, benches/tg_noise_sources.sp
   * - Sampled ΔVEB noise, 200 samples, extracted sampler and PNP array
     - 103.1 µV (VH1 76.75, VH2 73.11 µV)
     - ``signoff sim signoff/magpie.toml tg_noise --corner tt --at temp=100 --at vdd=2.5``, 2026-12-23, 82 s,
       when the bench took 200 samples
   * - Sampled ΔVEB noise, 800 samples
     - 106.82 µV (VH1 78.16, VH2 74.03 µV)
     - the same with ``--at samples=800``, 2026-12-23, 4 min 28 s
   * - Static check, schematic
     - 118.35 against 114.86 µV over 40 µs (1.7 % scatter)
     - ``StaticCheck`` in tests/benches/test_tg_noise.py
   * - Predicted sampled ΔVEB noise
     - 113.0 µV, −2.3 % against the static and +5.8 % against the 800-sample figure (tolerance 20 %)
     - ``magpie compare``

An earlier sampled run of the same sources, before the bench checked its sources, read 111.0 µV. All
three sampled runs lie below the static figure, by 4, 11 and 8 %. We did not look into this further. One
likely part is the sampler's own junction capacitance, which the static deck leaves out and which
weighs more beside 0.5 pF of hold capacitance than in the front end. The TG sampler's ΔVEB noise is three times the
front end's, because its hold capacitor is a twelfth of the front end's 6 pF.

Predictions
-----------

``magpie predict`` sums, for each node, the switch part kT·Ce/(Ch·(Ce + Ch)), the PNP part
n·kT/(2·(Ce + Ch)) and, for the front end, the mirror part kT·γ·(gm/ID)·n·VT/(Ce + Ch) with γ = 2/3 and
gm/ID of the mirror finger from the tables (src/physics.rs, src/predict/noise.rs). Ce is the emitter
capacitor with the PNP's own capacitance, the emitter junction at its VEB and the forward transit time
on its gm, from the unit's model card (src/kit.rs). The ideality comes from the PNP table's fit. The
reference branch is left out, because the mirror's gate node filters its noise below the emitter's
band, and so is flicker noise. ``magpie compare`` holds the prediction to both the static and the
sampled figure of each block within 20 %.

Design review
=============

Before any design work, the plan of the front end went through three independent reviews. Each
finding below came with a failing case, worked with short ngspice runs on the kit models or with
hand calculations. The table keeps the case, how much it matters, what
we changed and which test or run now covers it. A finding whose part is not built yet names the part
that will carry its test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Switches onto 1 pF hold capacitors from emitters of 3.2 kΩ and 26 kΩ gave +1.7 to +6.6 mV of
       sampled error against the 0.15 mV row, because the switch charge returns unequally.
     - Blocks a binding row
     - Equal emitter decoupling capacitors (about 5 pF), hold capacitors of about 2.5 pF, and a
       turn-off order in which the boost capacitor leaves the emitter after the gate is off.
     - The review decks are cases of the self-tests of the pair bench (tests/benches/test_pair_track.py,
       ``Review``) and of the front end's track bench (tests/benches/test_track.py, ``Review``). Under
       the track bench's timing, the bare emitters with 1 pF must read +3.53, +6.81, +6.73 and +4.17
       mV at tt 2.5 V, tt 3.6 V, ff 100 °C 3.6 V and ff 0 °C 2.5 V, and the deck with equal emitter
       capacitors less than 0.1 mV. The extracted ``magpie_frontend`` meets sample_error at all 27
       points in every signoff run, worst 0.096 mV at ss, 100 °C, 3.6 V (``make track-study``).
   * - DR-2
     - The same deck read 3.8 mV at reltol 1e-3 and 5.0 mV converged, so the verdict depended on
       the simulator tolerance.
     - Blocks two binding rows
     - The configuration sets reltol=1e-5 in ``[spice] options`` (signoff/magpie.toml). Every
       transient that measures a sampled voltage sets its own maximum step.
     - reltol=1e-5 is set for every run, with ngspice's KLU solver. benches/pair_track.sp holds its
       maximum step at 0.5 ns, and its self-test has the convergence cases (``Convergence`` in
       tests/benches/test_pair_track.py). benches/track.sp sets a 10 ns maximum step, because on the
       extracted switch pair steps of 0.5 to 50 ns gave the same sampled error to 0.1 µV. Its
       ``Convergence`` cases halve the step to 5 ns: the sampled error of the front end's schematic
       moves by 0.01 µV and that of the equal review deck by 3.9 µV, against 15 µV allowed.
       benches/linearity.sp keeps the track bench's 10 ns step at all five temperatures. Its
       ``Convergence`` case (tests/benches/test_linearity.py) halves it on the front end's schematic
       at tt and 2.5 V: the slope moves by 0.0000005 mV/°C, the residual by 0.00006 °C and each
       sampled ΔVEB by at most 0.1 µV.
   * - DR-3
     - A mismatch budget of σ = 0.62 °C against 0.667 °C fails a fixed set of 40 seeds about one
       run in three, and left out the PNP BF and the switch path.
     - Fails CI runs at random
     - Design to σ ≤ 0.5 °C with every part budgeted, mirror units of about 72 to 81 µm².
     - ``make mismatch-study``, 300 samples of the DC core on its schematic (2026-12-22): σ of DC ΔVEB
       0.485 °C, recorded in doc/dveb_core.rst with the command. The 40 fixed seeds then stand as the
       row core_mismatch on the extracted core (0.366 °C). Note that the DC part alone takes most of
       the 0.5 °C, so the switch path has about 0.12 °C left instead of 0.2 °C. ``make mc400``, 400
       fixed seeds of the track bench on the extracted front end at tt, 27 °C, 2.5 V (df99e01,
       2026-12-23): σ of sampled ΔVEB 0.4265 °C, seeds 1 to 40 of it 0.4681 °C as in the CI row
       mismatch, and every sample meets every row of the bench (doc/monte_carlo.rst).
   * - DR-4
     - Every ngspice process spends 7 to 9 s loading the library, and separate benches summed to
       about 26 minutes before faults.
     - CI over 60 minutes
     - Rows share runs of one track bench, transients of at most two periods started by ``.ic``,
       linearity at five temperatures in one process, one thread per run.
     - CI is timed under ``taskset -c 0,1`` by every part that adds a bench, in doc/ci_time.rst.
       The array's own DC bench sweeps its five temperatures in one process. With the KLU solver one
       track run on the extracted front end (12.4 µs of transient) takes about 12 s on one core
       against 62 s with ngspice's default solver, so the 27 points and the 40 seeds of the track
       bench run in every CI. doc/ci_time.rst holds the measured total.
   * - DR-5
     - Two or three sampled values per noise run scatter by about 41 %, against a 20 % tolerance of
       the noise prediction.
     - Stretch row unusable
     - One noise run at tt, 100 °C and 2.5 V with at least 200 samples (DR-10), a clock period of
       3.7 µs whose 3.4 µs track covers eight time constants of the slower emitter, and trnoise
       steps of 75 ns sized by .noise on the static front end.
     - benches/noise.sp and the row noise, 200 samples in every CI run (40.52 µV in the first run,
       doc/noise.rst). ``make noise-repeat`` runs the bench twice with 900 samples and
       benches/noise_agree.py holds the two within 10 %. On 2026-12-23 they read 37.87 and 36.60 µV,
       3.4 % apart (doc/noise.rst).
   * - DR-6
     - ``magpie views`` writing to the committed paths regenerates them before signoff, so a stale
       committed view never fails.
     - Stale views pass CI
     - The tool writes every view under build/views/, signoff reads them there, and ``[[rebuilt]]``
       compares the committed copies of the netlists, LEF and sized descriptions with the fresh ones.
     - The planted fault ``committed_view_edited`` (tests/faults/committed_view_edited.patch) is a
       hand edit of the committed netlist and must fail rebuilt. It is caught in every signoff run.
   * - DR-7
     - Every PNP unit carries its own closed collector ring, so a per-device ring check passes with
       the array's outer ring removed.
     - Fault not caught
     - checks/guard_rings.py works per group, and a ring inside the group's own footprint does not
       count.
     - The self-test case of nine units with their own collector rings and no outer ring must print
       "guard ring missing" (tests/guard_rings/test_guard_rings.py), and the planted fault
       ``guard_ring_removed`` is caught by the check in every signoff run.
   * - DR-8
     - With single-plate capacitors a cut MiM spacing constant leaves the GDS unchanged, and
       separate capacitors spaced by capm.2a break capm.2b.
     - Fault not caught
     - Capacitors are drawn as unit plates on one bottom plate at exactly capm.2a, with capm.2b as a
       constant of its own.
     - The unit test ``neighbouring_plates_are_exactly_capm_space_apart`` (src/layout/mim.rs), and
       the planted fault ``mim_spacing_cut`` (tests/faults/mim_spacing_cut.patch), which cuts the
       constant to 0.7 µm and is caught by DRC (capm.2a) in every signoff run.
   * - DR-9
     - Every planned patch changes Rust source or a sized description, and without a build step the
       copy's views stay clean.
     - Faults not caught
     - Every ``[[fault]]`` has ``build = "make views"``, which rebuilds the tool and the views in
       the copy.
     - The faults check of every signoff run. All seven faults in place now
       (``guard_ring_removed``, ``pnp_four_units_lvs``, ``committed_view_edited``,
       ``mim_spacing_cut``, ``boot_cap_shrunk``, ``hold_nodes_shorted`` and
       ``hold_nodes_shorted_both``) use it.

Second review
-------------

A second reading of the plan and the specification raised the case below. Nothing was simulated for
it when it was raised.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - SR-1
     - The transmission-gate sampler is compared with ngspice on Ron alone. Its bench has one channel
       and one hold capacitor, so a wrong prediction of its sampled ΔVEB or noise would pass unseen.
     - Acceptance test not run
     - A bench with two sampler instances on the emitters of the PNP pair, with predicted and
       simulated ΔVEB and noise compared at stated tolerances.
     - benches/tg_pair.sp places two ``magpie_tg_sampler`` on the kit PNP pair at 8 µA and 1 µA and
       prints tg_dveb_mv, tg_dc_dveb_mv and tg_sample_error_mv, which the stretch rows tg_dveb,
       tg_dc_dveb and tg_sample_error read at tt, ss and ff, 27 °C, 2.5 V. ``magpie compare`` holds
       the predicted DC ΔVEB and sampled ΔVEB to them, which agree after extraction within 0.18 and
       0.36 % (on the schematic the sampled ΔVEB misses by 0.67 to 1.11 %, doc/tg_sampler.rst). The noise of
       the pair is held by the stretch rows tg_static_noise (.noise with each gate a resistor of its
       Ron, benches/tg_noise_static.sp) and tg_sampled_noise (800 sampled values under trnoise sources,
       benches/tg_noise.sp) at tt, 100 °C, 2.5 V, and ``magpie compare`` holds the predicted noise to
       both within 20 % (113.0 µV against 115.6 and 103.1 µV, doc/noise.rst).

Review of the changed plan
--------------------------

One more review read the statement of work, the specification, the plan after SR-1 and the sign-off
command's fault, spec-table and sim code, and showed the four faults below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-10
     - trnoise does not repeat from run to run, and the RMS of 50 samples scatters by 10 %, so an
       exact noise prediction falls outside its 20 % tolerance in 4.6 % of CI runs.
     - CI fails at random on a correct design
     - At least 200 samples in CI, and the two-run check with 900 samples each outside CI.
     - The noise row reads 200 samples in every CI run, so the 20 % tolerance of ``predict:noise``
       is four standard deviations. The static check of the sources against .noise is
       ``StaticCheck`` in tests/benches/test_noise.py, a transient of 600 µs whose RMS scatters by
       1.8 %, which must land within 10 % of .noise (38.31 against 37.77 µV on the schematic). The
       two-run check is ``make noise-repeat`` (doc/noise.rst). The same holds for the TG pair
       (tests/benches/test_tg_noise.py, 40 µs, 1.7 %).
   * - DR-11
     - signoff records only the figures that a row reads, so ``magpie compare`` could not find a
       DC ΔVEB at 0 or 100 °C and would fail a correct design or skip the test.
     - CI fails on a correct design, or the test is skipped
     - Every compared figure has a row of our own at the points of the comparison.
     - For the DC core, the stretch row core_dveb records DC ΔVEB at 0, 27 and 100 °C and
       core_mismatch its sigma. ``magpie compare`` fails on a missing figure and on a garbled values
       file (tests/cli.rs, ``compare_without_a_figure_fails`` and
       ``compare_with_a_garbled_values_file_fails``, and the unit tests in src/compare/mod.rs). The boot
       switch's Ron, the larger of its two emitters as the tool predicts it, is compared at the 27
       points of the row boot_ron. The track bench prints ron1_ohm, ron2_ohm and dc_dveb_mv, and
       the stretch rows fe_ron1, fe_ron2, fe_dc_dveb and fe_dveb record them at all 27 points of the
       front end, and ``magpie compare`` reads fe_ron1, fe_ron2 and fe_dveb there. Its Ron misses at
       all 54 points by 11 to 17 % and stands on signoff/pending as ``predict:fe_ron*`` rows.
       A values file without a point, and a compare without a values file, fail too (src/compare,
       ``missing_point_fails``, and tests/cli.rs, ``compare_without_a_values_file_fails``). The linearity bench prints the sampled and the DC
       ΔVEB at 0, 25, 50, 75 and 100 °C, and the stretch rows fe_sweep_dveb_0c to
       fe_sweep_dveb_100c and fe_sweep_dc_dveb_0c to fe_sweep_dc_dveb_100c record them at the nine
       points of the linearity row, in the same runs.
   * - DR-12
     - Faults aimed at binding rows re-run them at all their points on one core, about 21 minutes
       against 6 planned.
     - CI over 60 minutes
     - Such faults aim at rows of our own at one point with the specification's limits.
     - ``boot_cap_shrunk`` aims at boot_ron_low_supply, a row of our own at one point (ss, 100 °C,
       2.5 V) with the specification's 500 Ω, so its fault run costs one extracted boot_track run.
       ``hold_nodes_shorted_both`` aims at fe_sample_error_typical, the sample_error limit at tt,
       27 °C and 2.5 V, so its fault run costs one extracted track run. Magic's resistance extraction
       crashes on that patched block, so the fault stands on signoff/pending with a ``tool:`` reason,
       and ``make schematic-faults`` runs the same row on the patched schematic in CI (109 mV against
       0.15 mV). ``pnp_four_units_slope`` aims at fe_slope_typical, the slope window at tt and
       3.3 V, so its fault run costs one extracted linearity run (five transients in one ngspice
       process). On the patched copy the row reads 0.3058 mV/°C against the window's 0.3441.
   * - DR-13
     - A doubled Ron model sizes the TG twice as wide, and the doubled prediction at the new width
       matches the simulation, so compare sees no miss.
     - Fault not caught
     - Compare predicts at the sizes of the sized description that drew the compared netlist and never
       sizes afresh.
     - ``magpie compare`` reads the committed sized description, only predicts from it, and refuses a
       netlist that was not drawn from it (tests/cli.rs, ``compare_refuses_a_netlist_of_other_sizes``,
       one boot switch finger 5 nm wider). The planted ``ron_prediction_doubled`` doubles the TG's
       predicted Ron in the tool; ``make views`` then sizes the gate afresh to about twice the width,
       but the views and ``make compare-tg-schematic`` use the committed description, so the fault's
       command fails on ``predict:tg_ron`` at tt, ss and ff, 27 °C, 2.5 V. Without the fault the
       prediction agrees there within 0.7 %.

Review of the landed front end
------------------------------

A review of the front end after it landed raised six cases. Only the parts below are built so far.
The last row is a later finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV-6
     - OpenROAD refuses every LEF that we write ("Lef parser has encountered an error ... at line 3,
       on token ;"), because lef21 writes ``MACRO magpie_frontend ;``.
     - Abstract unusable by a placer
     - The MACRO line is written again without the semicolon, and each pin has its direction.
     - ``make lef-read`` in every CI run reads all nine committed LEFs with OpenROAD after the kit's
       technology LEF (checks/lef_read.py, tests/lef/test_lef_read.py), and
       ``lef21_still_ends_the_macro_line_with_a_semicolon`` in src/views.rs fails once lef21 is
       mended. Not built yet: placement and routing of the front end in a floorplan, and pins on
       their layers' routing tracks.
   * - RV-7
     - The README said that the boost capacitor "will use" the MiM generator, doc/dveb_core.rst that
       the switches "come in later cells", and the README's view-time row timed three of the eight
       cells.
     - Stale documents
     - The lines were rewritten, and the view time measured again for all eight cells (112 ms per run).
     - The README and doc/dveb_core.rst.
   * - Datasheet
     - After power-up the first two samples can fail sample_error, and so can a sample whose track
       sees VDD ripple or a step between 3.6 and 2.5 V.
     - Incomplete datasheet
     - Conditions of use stated.
     - doc/frontend.rst, Operation and Ports.


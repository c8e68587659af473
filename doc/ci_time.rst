CI time
=======

The whole of ``.ci/run`` is timed on a fresh clone of main, on two cores (``taskset -c 0,1``), with an
empty ``HOME`` and so a fresh cargo registry.

.. list-table::
   :header-rows: 1

   * - Date
     - Commit
     - Wall time
     - Processor time
     - What ran
   * - 2026-12-22
     - 690f579
     - 1 min 36 s
     - 132 s user, 14 s system
     - cargo build and test from an empty registry, the guard-ring check and its 31 tests, the 14
       tests of the array's DC bench (29 s), and the whole signoff run (DRC, LVS, RC extraction, LEF,
       rebuilt, the DC bench at tt, ss and ff after extraction, three planted faults)
   * - 2026-12-22
     - 4c611ce
     - 4 min 35 s
     - 454 s user, 33 s system
     - the same, and before them the gm/ID and PNP tables (18 ngspice runs, 91 s), the 13 table tests,
       the CLI tests of compare, the 9 tests of the core's DC bench, and in signoff the mirror and the
       DC core (DRC, LVS, RC extraction, LEF, core_dc at 27 points and 40 mismatch seeds), then
       ``make compare``
   * - 2026-12-22
     - 175fcb6
     - 28 min 14 s
     - 2896 s user, 60 s system
     - the same, and the boot switch and the switch pair: their cargo and table tests, the 7 tests of
       boot_track and the 17 of pair_track (41 bench tests in 269 s, the DR-1 review decks and the two
       convergence cases among them), DRC, LVS, extraction and LEF of seven cells, boot_track at 27
       points after extraction, pair_track at two points (about 3.5 minutes each on one core), and five
       planted faults (146 s, boot_cap_shrunk among them); spec took 995 s. ``make pair-study`` ran on
       the other six cores (``taskset -c 2-7``) at the same time
   * - 2026-12-22
     - c305221
     - 26 min 44 s
     - 2700 s user, 60 s system
     - the same as at 175fcb6, with only the notes, the README and signoff/pending changed, and
       nothing else running on the machine; spec took 898 s and the faults 164 s

   * - 2026-12-23
     - e864f7e
     - 29 min 26 s
     - 3018 s user, 87 s system
     - the same, and the whole front end: its cargo tests, the 19 tests of the track bench (60 bench
       tests in 292 s), the patched schematic of hold_nodes_shorted_both (``make schematic-faults``,
       one build of the tool in a copy and one track run, about 80 s), DRC, LVS, extraction and LEF of
       eight cells, and in spec 166 runs in 884 s: array_dc 3, core_dc 27 and 40 seeds, boot_track 27,
       pair_track 2, track 27 and 40 seeds on the extracted ``magpie_frontend``. Seven planted faults
       took 197 s, each rebuilding the tool and the views in a copy on one core, and
       hold_nodes_shorted_both among them runs one extracted track run, which Magic's resistance
       extraction ends before ngspice starts
   * - 2026-12-23
     - 905c309
     - 29 min 48 s
     - 3047 s user, 90 s system
     - the same as at e864f7e, with two tests of the schematic fault script added (62 bench tests in
       310 s), notes and signoff/pending; spec took 906 s and the faults 173 s
   * - 2026-12-23
     - 2fda11d
     - 33 min 6 s
     - 3405 s user, 55 s system
     - the same, and the linearity bench: its 23 self-tests (85 bench tests in 341 s), the 19 tests
       of the datasheet scripts, and in spec the 9 extracted linearity runs, each five transients in
       one ngspice process and 57 to 73 s on one core, so spec took 1078 s. Eight planted faults took
       204 s. pnp_four_units_slope among them took 51 s: 13 s to rebuild the tool and the views, 5 s
       of extraction and 33 s for its one linearity run at tt and 3.3 V
   * - 2026-12-23
     - 68a65ee
     - 40 min 22 s
     - 4258 s user, 64 s system
     - the same as at 2fda11d, with the datasheet and its scripts' tests (21 tests) changed. Every
       ngspice run took longer than in the run at 2fda11d, whose benches and cells were the same
       (linearity 76 to 117 s, track 15 to 29 s against about 13 s), for a reason not looked into,
       so spec took 1433 s and the faults 252 s. The run still ends 20 minutes inside the hour, and no bench was shortened
   * - 2026-12-23
     - ad57102
     - 42 min 45 s
     - 4581 s user, 71 s system
     - the same, and the TG sampler: its cell in drc, lvs, pex and lef, the 31 self-tests of tg_track
       and tg_pair, 27 extracted tg_track runs and 3 tg_pair runs in spec, and the planted
       ron_prediction_doubled among nine faults, which took 375 s. Spec took 1478 s. One extracted
       tg_track run takes 0.32 s and one tg_pair run 0.88 s on one core (``ngspice -b run.sp`` in
       signoff's run folders of ss, 100 °C, 2.5 V and tt, 27 °C, 2.5 V), so the TG adds little to spec,
       and the rest of its growth over the run at 2fda11d is the other benches' run-to-run spread
   * - 2026-12-23
     - 09c7b48
     - more than 60 min, not finished
     - not measured
     - the same, and the noise study: the noise benches' 56 self-tests, OpenROAD reading the nine
       LEFs (5 tests), the bench self-tests in two halves at once (272 and 450 s, against about 606 s
       in one process in an earlier run of this session), and in spec the noise row (one extracted
       run of 200 samples), the static noise rows of both blocks and the TG noise row of 800 samples.
       The run started at 22:27 on an otherwise idle machine. Signoff began spec at about 22:47, and
       only at 23:12, 45 minutes in, did it start the noise run, because the locked configuration lists
       the noise row after the track and linearity rows and signoff runs them in that order. Linearity
       runs took about 2.5 minutes each against 57 to 117 s before. The session ended before the run
       did, so no verdict and no total were recorded, and the 60-minute bound is not shown for this
       commit.
   * - 2026-12-24
     - ce329f0
     - 106 min 26 s
     - 11814 s user, 171 s system
     - the same as at 09c7b48, with the locked specification now listing the noise row first, so
       signoff started the noise run as spec began (42 min 43 s on one core) and ran the other rows on
       its second worker. The bench self-tests took 301 and 504 s in their two halves, spec 4366 s and
       the nine planted faults 733 s. SIGNOFF OPEN, exit 0, on an otherwise idle machine: over the
       60-minute bound and the 45-minute budget

One converged track run on the extracted front end (12.4 µs of transient, 10 ns maximum step,
9569 wiring resistors) takes 15.5 s on one core of this machine, about 8 s of it loading the kit
library (tt, 27 °C, 2.5 V, ``ngspice -b run.sp`` in signoff's run folder, 2026-12-23). The KLU solver
set in ``[spice] options`` makes this possible: the same run with ngspice's default solver took 62 s
at ss, 100 °C, 2.5 V. An estimate of 30 s per track run and 51 minutes in all, made before the
front end was drawn, is therefore replaced by the measured 29 min 26 s, so no bench had to be shortened.

The command of the first run was::

    env HOME=/tmp/cihome1 CI=true RUSTUP_HOME=/root/.rustup taskset -c 0,1 bash .ci/run

That clone had no ``../shared`` beside it, so signoff's lock check printed N/A in that run. The
second and third runs were made in a clone beside ``../shared``, where the lock check passed, the
third and fourth each with a new empty ``HOME``, with::

    env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=/tmp/cihome CI=true RUSTUP_HOME=/root/.rustup \
        PDK_ROOT=/opt/pdk bash -c 'time taskset -c 0,1 bash .ci/run'

The runs at 2fda11d and 68a65ee were made the same way, each in a new clone beside ``../shared``
with a new empty ``HOME``, while the other cores of the machine were idle.

The tables take 91 s of the second run on two cores and about 380 MB in build/gmid.

The noise study makes CI too long. One extracted noise run of 200 samples took 37 min 16 s on one core
of a loaded machine (``signoff sim``, 2026-12-23) and about 15 minutes is expected on an idle core, and
it starts late in spec. Two earlier clean-clone runs of this session were stopped: the one at 1a83651,
with other runs on the remaining cores, was still in spec after 75 minutes, and the one at a4e85bd was
stopped in spec so that 09c7b48 could run alone. CI is also past the 50 minutes under which the TG
sampler's sampled noise row may stay in CI, so that row must move to a make target outside CI, and the
front end's noise bench must be shortened (its period, its trnoise step or its number of clock edges)
before the issue of the noise study is closed.


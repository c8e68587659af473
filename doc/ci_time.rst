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

The command of the first run was::

    env HOME=/tmp/cihome1 CI=true RUSTUP_HOME=/root/.rustup taskset -c 0,1 bash .ci/run

That clone had no ``../shared`` beside it, so signoff's lock check printed N/A in that run. The
second and third runs were made in a clone beside ``../shared``, where the lock check passed, the
third and fourth each with a new empty ``HOME``, with::

    env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=/tmp/cihome CI=true RUSTUP_HOME=/root/.rustup \
        PDK_ROOT=/opt/pdk bash -c 'time taskset -c 0,1 bash .ci/run'

The tables take 91 s of the second run on two cores and about 380 MB in build/gmid.

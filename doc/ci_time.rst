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

The command of the first run was::

    env HOME=/tmp/cihome1 CI=true RUSTUP_HOME=/root/.rustup taskset -c 0,1 bash .ci/run

That clone had no ``../shared`` beside it, so signoff's lock check printed N/A in that run. The
second run was made in a clone beside ``../shared``, where the lock check passed, with::

    env -i PATH=/usr/local/bin:/usr/bin:/bin HOME=/tmp/cihome CI=true RUSTUP_HOME=/root/.rustup \
        PDK_ROOT=/opt/pdk bash -c 'time taskset -c 0,1 bash .ci/run'

The tables take 91 s of the second run on two cores and about 380 MB in build/gmid.

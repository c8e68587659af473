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

The command was::

    env HOME=/tmp/cihome1 CI=true RUSTUP_HOME=/root/.rustup taskset -c 0,1 bash .ci/run

The clone had no ``../shared`` beside it, so signoff's lock check printed N/A in that run. It passes
in the project folder, where the lock is present.

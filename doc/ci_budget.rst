CI budget
=========

CI must end within 60 minutes, install included, on a machine that may have only 2 cores. The times below were measured on 2026-12-23 by ``bash .ci/run`` in a fresh clone of main with an empty HOME, on the 8-core development machine. The 2-core figures are the same ``.ci/run`` in another fresh clone under ``taskset -c 0,1``.

.. list-table::
   :header-rows: 1

   * - Step
     - Content
     - 8 cores (s)
     - 2 cores (s)
   * - packages
     - apt-get update and install of make, rsync and patch
     - 3
     - 3
   * - build
     - venv with requirements.txt, then ``make`` of specs/obs8.yaml
     - 23
     - 23
   * - test
     - eight test builds with the ring and shield checkers, unit tests, signoff's DRC and LVS on each test build, the whole ``signoff run`` with five faults and four benches, the comparison tests
     - 202
     - 293
   * - total
     - ``.ci/run``
     - 228
     - 318

Benches
-------

Each bench is timed on one core with ``taskset`` through ``signoff sim``, which includes signoff's own set-up of the run.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analyses
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
   * - benches/channel.sp
     - one dc sweep of the input (25 points), two dc sweeps of OUT (up to 27 points)
     - 2.0
     - 2.6
     - 2.1
   * - benches/ron.sp
     - one dc sweep of the input (25 points) over 16 extracted kt_mux8 instances
     - 15.0
     - 14.2
     - 10.6
   * - benches/isolation.sp
     - one ac point at 1 MHz over 4 extracted kt_mux8 instances
     - 3.9
     - 3.2
     - 4.2
   * - benches/mux_leakage.sp
     - two dc sweeps of OUT (up to 27 points) over 4 extracted kt_mux8 instances, at 27 °C
     - 4.1
     - 3.8
     - 4.0

Within the whole ``signoff run`` of obs8, the four layout faults (each a rebuild of a copy of the project and one check) took 21 s on 8 cores and 30 s on 2 cores, before the three stack benches and the ron_quarter fault were added. The CI step times above were measured again after they were added.

Build time against channel count
--------------------------------

``make`` was run from an empty build folder for 2, 8 and 16 channels, one after the other on 2026-12-23 (8-core machine, the venv already made). The stack steps (plan, tile and the block netlist) were then timed alone for each count.

.. list-table::
   :header-rows: 1

   * - Channels
     - ``make`` (s)
     - plan, tile and netlist (s)
   * - 2
     - 7.9
     - 2.4
   * - 8
     - 7.3
     - 2.8
   * - 16
     - 7.7
     - 3.1

Drawing the cells takes the same time for every count, and the stack steps grow from 2.4 s to 3.1 s for eight times the channels (a ratio of 1.27), most of which is the start-up of Python and KLayout. The build grows far slower than linearly in the channel count.

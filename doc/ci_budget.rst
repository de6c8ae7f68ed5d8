CI budget
=========

CI must end within 60 minutes, install included, on a machine that may have only 2 cores. The times below were measured by ``bash .ci/run`` in fresh clones of main with an empty HOME on the 8-core development machine. The runs of 2026-12-24 before the gate rails were side by side, one under ``taskset -c 2-7`` (6 cores) and one under ``taskset -c 0,1`` (2 cores). The run with the gate rails (commit 62c9b29) was under ``taskset -c 1-7`` (7 cores), while studies/crossings.sh ran on core 0. The 2-core time has not been measured again with the gate rails.

.. list-table::
   :header-rows: 1

   * - Step
     - Content
     - before the rails, 6 cores (s)
     - before the rails, 2 cores (s)
     - with the rails, 7 cores (s)
   * - packages
     - apt-get update and install of make, rsync and patch
     - 2
     - 2
     - 2
   * - build
     - venv with requirements.txt, then ``make`` of specs/obs8.yaml
     - 20
     - 18
     - 23
   * - test
     - eight test builds with the ring and shield checkers, unit tests, signoff's DRC and LVS on each test build, the whole ``signoff run`` with five faults and its benches, the comparison tests
     - 452
     - 616
     - 517
   * - total
     - ``.ci/run``
     - 474
     - 637
     - 542

Benches
-------

Each bench was timed on 2026-12-24 on one core with ``taskset`` through ``signoff sim``, which includes signoff's own extraction and set-up of the run. The stack's benches run both signs of the guard error, each kt_mux8 instance with its own kt_rails. benches/channel.sp runs both signs at both ends of the Vd window on kt_channel alone. Where a corner was not timed the table says so.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analyses
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
   * - benches/channel.sp
     - one dc sweep of the input (25 points) over 8 kt_channel instances, two dc sweeps of OUT (up to 27 points) over 8 more
     - 3.3
     - not timed
     - not timed
   * - benches/ron.sp
     - one dc sweep of the input (25 points) over 32 extracted kt_mux8 instances, about 1.2 GB of memory
     - 54
     - 54
     - 158
   * - benches/isolation.sp
     - one ac point at 1 MHz over 8 extracted kt_mux8 instances
     - 8.0
     - not timed
     - not timed
   * - benches/mux_leakage.sp
     - two dc sweeps of OUT (up to 27 points) over 4 extracted kt_mux8 instances, at 27 °C
     - 7.0
     - not timed
     - not timed
   * - benches/rails.sp
     - a dc sweep of GUARD (up to 133 points) and a 92 µs transient of kt_rails with 8 kt_channel instances as its gate load
     - 50
     - 43
     - 48

benches/ron.sp still dominates, and at ff_cold it takes three times as long as at the other corners. The ron_quarter fault reruns it at the three corners. A whole ``signoff run`` runs benches/rails.sp at the three corners and once more at ff_cold's process and supply at 27 °C, for the high end of the Vd window.

Within the whole ``signoff run`` of obs8, the spec check took 108 s on 6 cores and 213 s on 2 cores before the rails, and 148 s on 7 cores with them. The five faults took 221 s and 250 s before, and 169 s with the rails, most of it the ron_quarter fault's three runs of benches/ron.sp. The whole CI with the rails was not run on 2 cores. Scaled from the runs above it is estimated at 12 to 15 minutes there, inside the 60 minutes.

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

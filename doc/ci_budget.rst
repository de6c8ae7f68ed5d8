CI budget
=========

CI must end within 60 minutes, install included, on a machine that may have only 2 cores. The times below were measured on 2026-12-24 by ``bash .ci/run`` in fresh clones of main at commit c560afc with an empty HOME on the 8-core development machine, one after the other, under ``taskset -c 2-7`` (6 cores) and ``taskset -c 0,1`` (2 cores). Both ended with exit 0 and ``SIGNOFF OPEN``.

.. list-table::
   :header-rows: 1

   * - Step
     - Content
     - 6 cores (s)
     - 2 cores (s)
   * - packages
     - apt-get update and install of make, rsync and patch
     - 3
     - 2
   * - build
     - venv with requirements.txt, then ``make`` of specs/obs8.yaml
     - 22
     - 21
   * - test
     - eight test builds with the ring and shield checkers, unit tests, signoff's DRC and LVS on each test build, the whole ``signoff run`` with five faults and five benches, the comparison tests
     - 488
     - 580
   * - total
     - ``.ci/run``
     - 513
     - 603

Before the gate rails the same runs, side by side, took 474 s on 6 cores and 637 s on 2 cores. The stack's benches now hold half the kt_mux8 instances, since the Vd window's two ends gave way to the rails, and that saves more than the rails bench adds.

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

Within the whole ``signoff run`` of obs8 in the same CI runs, the spec check took 156 s on 6 cores and 204 s on 2 cores, and the five faults took 154 s and 167 s, most of it the ron_quarter fault's three runs of benches/ron.sp.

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

CI budget
=========

CI must end within 60 minutes, install included, on 8 cores and within 100 minutes on 2. The latest times were measured on 2026-12-26 by ``.ci/run`` in fresh clones of main with an empty HOME on the 8-core development machine, each ending with exit 0 and ``SIGNOFF OPEN``. At commit 64b1744, alone on the 8 cores, it took 2310 s (38.5 minutes). At commit 5801986 two clones ran at once, one under ``taskset -c 0,1`` (2 cores) in 5120 s (85.3 minutes) and one under ``taskset -c 2-7`` (6 cores) in 3211 s (53.5 minutes), so for their first 53 minutes they shared the machine's memory. The 8-core run was not repeated alone on 5801986, whose benches differ from 64b1744's only by the turn-on bench's shunt (doc/decoder.rst). From commit b6dbfed the step function returns its command's status (tests/test_ci.py); CI runs before it could end with exit 0 on a failing test.

.. list-table::
   :header-rows: 1

   * - Step
     - Content
     - 2 cores, 5801986 (s)
     - 8 cores, 64b1744 (s)
   * - packages
     - apt-get update and install of make, rsync and patch
     - 2
     - 4
   * - build
     - venv with requirements.txt, then ``make`` of specs/obs8.yaml
     - 29
     - 35
   * - test
     - nine test builds with the ring and shield checkers, unit tests (905 passed, 5 listed strict xfails; 84 s on 2 cores, 83 s on 8), signoff's DRC and LVS on each test build and on the pair cells, the whole ``signoff run`` and tests/after_signoff (50 passed; 165 s, 122 s)
     - 5089
     - 2271
   * - total
     - ``.ci/run``
     - 5120
     - 2310

signoff printed these times for the checks of the whole run, on 2 and on 8 cores: DRC 28 and 14 s, LVS 23 and 5 s, extraction 480 and 20 s, the benches at their corners (spec) 3152 and 767 s, the six faults 1268 and 925 s. On 2 cores the extraction took 480 s against 20 to 24 s on 6 and 8 cores; why was not looked into. In the 2-core run apt-get update found its lists locked by the other clone's install and failed, and the install that followed it succeeded, so the step passed.

Benches
-------

Each bench runs as one ngspice thread. The times below are the wall times of each run within ``signoff run signoff/obs8.toml`` of 2026-12-24 on the tree of commit 3061cdc, which runs eight benches at a time on the 8-core machine, one per core, so they include some sharing of memory bandwidth. They run on the extracted netlists, with kt_mux8 extracted with capacitance only (doc/mux.rst). benches/isolation.sp and mux_leakage.sp use ngspice's KLU solver. The decoder adds about 1000 devices to every kt_mux8 instance, nine in ten of them in the slices.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analyses
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
   * - benches/channel.sp
     - one dc sweep of the input (25 points) over 8 kt_channel instances, two dc sweeps of OUT (up to 27 points) over 8 more
     - 2
     - 2
     - 2
   * - benches/ron.sp
     - eight dc sweeps of the input (13 points each), one a channel, over 4 extracted kt_mux8 instances
     - 284
     - 257
     - 190
   * - benches/isolation.sp
     - one ac point at 1 MHz over 8 extracted kt_mux8 instances
     - 50
     - 67
     - 35
   * - benches/mux_leakage.sp
     - two dc sweeps of OUT (up to 27 points) over 4 extracted kt_mux8 instances, at 27 °C
     - 39
     - 38
     - 43
   * - benches/mux_leakage_guard.sp
     - two dc sweeps of OUT (up to 27 points) over 2 extracted kt_mux8 instances, each with its own extracted kt_guard, at ff_cold's process and supply and 27 °C only
     - not run
     - not run
     - 48
   * - benches/mux_bandwidth.sp
     - one ac sweep from 100 kHz to 100 MHz (61 points) over 6 extracted kt_mux8 instances, each with R sec and a package pin
     - 48
     - 48
     - 63
   * - benches/rails.sp
     - a dc sweep of GUARD (up to 133 points) and a 92 µs transient of kt_rails with 8 kt_channel instances as its gate load
     - 25
     - 24
     - 24
   * - benches/decoder.sp
     - a 43 µs transient of one extracted kt_mux8 with three channel changes and both edges of EN
     - 152
     - 136
     - 149
   * - benches/qinj.sp
     - a 21.2 µs transient of three extracted kt_mux8 with both edges of EN and a channel change
     - 320
     - 310
     - 315

In an earlier 2-core CI run, of commit 8ecae72, which ran two benches at a time, the decoder and qinj decks (now at trtol 1, doc/decoder.rst) took 352, 329 and 387 s and 333, 318 and 327 s at tt, ss_hot and ff_cold, benches/ron.sp 308, 290 and 214 s, isolation 41, 55 and 49 s, mux_leakage 41, 64 and 52 s, rails 25 to 30 s and channel 2 to 3 s (from the times of each run's files in signoff's run folders).

benches/mux_bandwidth.sp was timed apart from these runs, on 2026-12-24 on the tree of commit 0fb1737: the deck that ``signoff sim signoff/obs8.toml mux_bandwidth --corner CORNER`` had written was rerun by ngspice alone with the kit's .spiceinit, tt under ``taskset -c 6`` beside ss_hot under ``taskset -c 7``, then ff_cold under ``taskset -c 6``. Each ``signoff sim`` of one corner, extraction included, took 63 to 69 s. The bench adds about 2.7 CPU-minutes to the spec check, and no fault reruns it.

benches/mux_leakage_guard.sp was also timed apart, on 2026-12-25 on the tree of commit e83c029. The deck that ``taskset -c 7 signoff sim signoff/obs8.toml mux_leakage_guard`` had written was rerun by ngspice alone with the kit's .spiceinit under ``taskset -c 7`` in 48.3 s. Its row's corners keep it to one run, which adds less than a CPU-minute to the spec check, and no fault reruns it.

The guard benches were timed apart on the tree of commit a67265c. The decks that ``signoff run signoff/obs8.toml --only spec`` had written were rerun by ngspice alone with the kit's .spiceinit, two at a time under ``taskset -c 2`` and ``taskset -c 3``, and benches/guard_loop.py was rerun on copies of its run folders in the same way. benches/guard.sp and guard_loop.py use KLU, and benches/guard_step.sp does not, since in a trial with KLU the time step collapsed at the IBIAS node of the extracted kt_guard.

.. list-table::
   :header-rows: 1

   * - Bench
     - Analyses
     - tt (s)
     - ss_hot (s)
     - ff_cold (s)
   * - benches/guard.sp
     - one dc sweep of 73 points over three extracted kt_guard; also at ff_cold's process and supply at 27 °C (11.0 s), and each mismatch sample 9.3 to 9.8 s
     - 9.1
     - 7.8
     - 9.1
   * - benches/guard_step.sp
     - two 92 µs transients of one extracted kt_guard with kt_rails and eight kt_channel
     - 23.9
     - 20.6
     - 19.6
   * - benches/guard_loop.py
     - an operating point and two ac sweeps of 141 points over six extracted kt_guard, the script included
     - 15.7
     - 13.6
     - 14.9

With ten samples at tt and ten at ff and 27 °C, the guard benches take about 335 CPU-seconds (5.6 CPU-minutes), 190 s of them in the samples, besides the extraction of kt_guard. Ten samples at each corner as well would take about 530 s. The whole spec check of that run took 2108 s on the two cores 2 and 3, all benches included, and tests/after_signoff/test_guard_figures.py takes 28 s on one core.

benches/qinj.sp and benches/ron.sp now dominate. benches/rails.sp also runs at ff_cold's process and supply at 27 °C (23 s). The ron_quarter fault reruns benches/ron.sp at the three corners one after the other, in 207, 419 and 364 s. Before the decoder benches/ron.sp took 54 to 158 s with resistance extracted. With the decoder and 32 instances in one sweep, one run at tt went past 19 minutes and was stopped, and with the wire resistance of the slices the operating point of one stack alone took 171 s, which is why the stacks are extracted with capacitance only and benches/ron.sp now sweeps four instances once for each channel. KLU ran that 32-instance sweep in 192 s, but found no operating point for the ron_quarter fault at ss_hot, and with KLU the time step collapsed in benches/qinj.sp at ss_hot, so only benches/isolation.sp and mux_leakage.sp use it.

The whole ``signoff run`` of that tree took 939 s on the 8 cores, 343 s of it in the spec check. The benches' runs add up to about 2500 s in the spec check and the ron_quarter fault's to 990 s, which on 2 cores would be about 35 minutes of simulation alone.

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

Channel stack
=============

kt_mux8 is the stack of eight kt_channel tiles that the array compiler builds from specs/obs8.yaml (kt_muxN for N channels, from 2 to 16), with the gate rails kt_rails below it (doc/rails.rst). Tile k spans k to k + 1 tile heights, and every odd tile is mirrored, so that neighbouring tiles share a VDD or a VSS rail and the OUT and GUARD buses run through the stack by abutment. Two Metal3 spines west of the stack join every VDD rail and every VSS rail through Via2 arrays and run down to the supply pins of kt_rails, 4 µm below tile 0. The GUARD bus continues down into that gap and across to the rails' GUARD pin through a Via3. East of every tile sits its decoder slice kt_slice, and kt_addr sits above the top tile (doc/decoder.rst), so a channel is selected through A0 to A2 and EN.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - IN0 to IN7
     - Metal2, west edge of each tile
     - observed nodes
   * - OUT, GUARD
     - Metal4, the full height of the stack
     - mux output and guard
   * - A0 to A2, EN
     - Metal4, top ends of their corridor tracks
     - channel address and enable
   * - VGH, VGL
     - Metal3, bottom edge of kt_rails
     - the gate rails, for observation
   * - IBIAS
     - Metal3, bottom edge of kt_rails
     - 1 µA into the block
   * - VDD, VSS
     - Metal3 spines west of the stack
     - supply and substrate

The placement (build/obs8/placement.json) lists every tile, slice, kt_addr and the rails with their origin, orientation and nets, the corridor tracks and their vias, the spine, guard and supply routes and vias, the block pins and the port order. The tiler draws it and the netlister writes one X line per instance from it. kt_abut is the same compiler's stack of three tiles with its rails. It holds both junctions that the compiler makes, a shared VDD rail (a tile below its mirror image) and a shared VSS rail (a mirrored tile below a plain one), and is listed in signoff so that tile abutment is judged in every build.

On-resistance
-------------

benches/ron.sp (written by benches/make_benches.py) holds four kt_mux8 instances, a pair held 1 mV above and below the input at each sign of the guard error table, with GUARD from a behavioural source that follows the input. Its control section selects every channel in turn through A0 to A2, routes the swept input to that channel's input, and sweeps it from 0 to 1.2 V in 0.1 V steps. The off inputs sit at VSS. Each instance has its own kt_rails and decoder, biased by 1 µA into IBIAS. The figures below come from ``signoff run signoff/obs8.toml`` of 2026-12-24 on the tree of commit 3061cdc.

kt_mux8 and kt_abut are extracted with capacitance only, while every other cell, kt_channel among them, keeps its wire resistance. The ron row therefore leaves out the wiring of the stack, which tests/after_signoff measures (see below). Every channel reads the same in the row, since only wiring sets them apart. With capacitance only, 32 stacks in one sweep took more than 19 minutes at tt, and four stacks swept once for each channel take about 4 minutes with the same figures to six digits.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - worst channel, worst input (Ω)
     - 1067
     - 1926
     - 809
   * - worst channel at 0.6 V (Ω)
     - 776
     - 1926
     - 351

The specification allows 5 kΩ, so the ron row is met with 3.07 kΩ to spare at ss_hot, and with 3.02 kΩ once the wiring of the stack is added. With the bench's rails at the low end of the Vd window the stack gave 1439, 1767 and 1088 Ω. The real rails give a larger Vd than that end at tt and ff_cold, which lowers the figures near the supplies, and at ss_hot the worst input is 0.6 V, where both rails sit in their knee (VGL 19 mV above VSS in this bench), which raises it by 9 %. At tt and 0.6 V the worst channel of the stack is now 1.3 % below the lone kt_channel of benches/channel.sp (786 Ω, behavioural rails, with wire resistance), which tests/after_signoff compares.

The fault ron_quarter draws and netlists the NMOS of TG a and TG b at a quarter of their width. Every tile shares one kt_channel cell, so every channel is hit rather than one, and the worst channel that the row reads is the same either way. In the same run signoff measured 2834 Ω at ss_hot for it, inside the row, so the fault survives and is listed as a miss in signoff/pending. doc/switch.rst gives the reason.

Wire resistance of the stack
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With wire resistance the extracted kt_mux8 holds 6584 resistors, most of them on the VDD and VSS nets of the slices' standard cells, and its operating point is hard to find. With ``parasitics = "rc"`` on kt_mux8, ``taskset -c 4 signoff sim signoff/obs8.toml ron --corner ss_hot`` took about 18 minutes for the sweep of channel 0. The sweep of channel 1 had found no operating point 9.7 minutes later, and the run was stopped after 1661 s. A copy of the same deck with ``.options klu``, run by ngspice alone on core 5, found no operating point for channel 0 (gmin stepping, source stepping and the transient start all failed), and was stopped after 8 minutes. Both ran on 2026-12-24 on the tree of commit 6ff17f8. benches/ron.sp runs at three corners in the spec check and at three more in the ron_quarter fault, against 190 to 284 s a corner with capacitance only, so the stacks stay on capacitance only.

tests/after_signoff/test_stack_resistance.py measures what the wiring adds. It extracts kt_mux8 twice with ``signoff extract tests/cases/mux_rc.toml kt_mux8``, with ``-D parasitics=c`` and with resistance, and picks the channel with the most series wiring in the resistive netlist. tests/cases/ron_rc_point.sp then reads that channel's on-resistance at ss_hot from 0 to 1.2 V in 0.1 V steps by the method of benches/ron.sp (both signs of the guard error, OUT 1 mV either side of the input, each stack on its own kt_rails), on two instances in place of four. It runs on the capacitance-only stack first. KLU finds the resistive stack's operating point from nodesets that put every piece of a net at the voltage of that net in the first run. Without the nodesets KLU failed at ss_hot, and the default solver had found no operating point after 5 minutes even with them.

The hand sum is the resistance of the IN wire, the mid node and the OUT bus between each port and the fingers of TG a and TG b. It is solved from the resistors of the resistive netlist, with the current of each gate spread evenly over its fingers, or sent through one device type alone. The test fails if the resistive figure exceeds the 5 kΩ row, if the capacitance-only figure lies more than 0.5 % from the ron row at ss_hot, or if the resistive figure exceeds the row by less than 0.8 times the even hand sum or by more than 1.2 times the largest one-type sum. The band covers the share of the NMOS and PMOS, which moves with the input, and catches a factor of 2 either way. At 0 V only the NMOS conduct, and there the difference of the two stacks must lie within 5 % of the NMOS hand sum.

.. list-table::
   :header-rows: 1

   * - Figure at ss_hot
     - Ω
   * - ron row, capacitance only (signoff)
     - 1926.3
   * - channel 0, capacitance only, worst input (0.6 V)
     - 1926.3
   * - channel 0, with resistance, worst input (0.6 V)
     - 1980.9
   * - difference from the ron row
     - 54.7
   * - difference at 0 V, NMOS alone
     - 61.6
   * - hand sum, even (IN wire 3.6, mid node 8.9, OUT bus 37.9)
     - 50.4
   * - hand sum, NMOS alone
     - 61.6
   * - hand sum, largest with one device type in each gate
     - 63.4

The figures come from ``taskset -c 4 .venv/bin/python -m pytest -q tests/after_signoff/test_stack_resistance.py`` of 2026-12-24 at commit 6319805, read from its sweep tables. The ron row's figure came from ``signoff sim signoff/obs8.toml ron --corner ss_hot --out build/signoff/obs8`` on the same tree, since a run limited with ``--items`` writes no values.csv, and ``signoff run signoff/obs8.toml --only spec --items=ron`` gave the same 1926.25 Ω. The test took 228 s on one core. Wiring adds 54.7 Ω (2.8 %) to the worst channel at ss_hot. The end channels carry the most, 50.4 Ω by the even hand sum against 42.2 Ω for channels 3 and 4, since the OUT port of the extraction lies at the middle of the bus, as the symmetry of the sums shows. At commit a66713a, before the decoder, the end channels read 1120 Ω at tt with resistance and the middle ones 1111 Ω.

In the CI run on a clean clone of commit 635c6a0 (2 cores) ngspice found no operating point on the resistive stack: Magic's pieces of the resistive netlist differ from one extraction to the next, and with the offset swept inside the input, KLU stopped at an input of 0.9 V on channel 0, after the step from 0.8 V at the other offset, with a singular matrix at pieces of IN6, an off input. The same netlist, rerun by ngspice alone, stopped at the same point, and with 0.05 V steps it stopped too. The deck now sweeps the input inside and the offset outside, so that each point starts from its neighbour at the same offset. On that saved netlist the sweep then ran through and gave the figures above again (1980.9 Ω against 1926.3 Ω on channel 0, ngspice alone on 2026-12-25), and a run of the test's extraction and sweeps on /work/main the same day ran through as well. A sweep that ngspice cannot finish fails the test.

Two effects are left out. Magic extracts the wiring with the kit's typical sheet and via resistances at every corner, and the resistors carry no temperature coefficient, so at ss_hot the true figure is higher. The high-resistance variant of the kit's extraction rules has 17 to 23 % more metal sheet resistance and 2.2 times the via resistance. And kt_obs8 will take OUT from one point of the bus rather than its middle. Between the OUT fingers of channels 0 and 7 the bus measures 75.7 Ω, so a tap at one end adds about 38 Ω to the far channel.

Adjacent-channel isolation
--------------------------

benches/isolation.sp (written by benches/make_benches.py) selects a channel whose input sits on 10 kΩ to VSS and drives one neighbour through 10 kΩ with 1 V at 1 MHz, for both neighbours of channel 3 and for the end channels 0 and 7, at both signs of the guard error, with the rails of each instance's own kt_rails. OUT is left unloaded, which is the worst case, and GUARD follows the DC level of OUT (VSS). The figures come from the same run as above, worst over signs.

.. list-table::
   :header-rows: 1

   * - Selected channel, driven neighbour
     - tt (dB)
     - ss_hot (dB)
     - ff_cold (dB)
   * - 3 from 2
     - 142.3
     - 133.9
     - 144.6
   * - 3 from 4
     - 142.3
     - 133.9
     - 144.6
   * - 0 from 1
     - 142.3
     - 133.9
     - 144.6
   * - 7 from 6
     - 142.3
     - 133.9
     - 144.6

The specification asks for at least 60 dB. With behavioural rails the stack gave 136.4, 128.0 and 138.6 dB, and the same bench then on the unextracted schematic (``signoff sim signoff/obs8.toml isolation --corner tt --schematic``) gave 174.6 dB at tt, so the extracted figure is set by wiring coupling, not by the off switches. The schematic was not rerun with kt_rails. No independent second calculation of the extracted figure has been made yet.

Leakage at OUT
--------------

The specification's leakage row is measured through the pad on kt_obs8, which does not exist yet. benches/mux_leakage.sp (written by benches/make_benches.py) applies the row's conditions to kt_mux8 alone, as the project's stretch rows mux_leakage, mux_leakage_zero and mux_leakage_guard_below. Channel 0 is selected with its input open, the seven off inputs sit at VSS or at VDD, OUT is swept from 0 to VDD in 50 mV steps and at VDD itself, GUARD follows OUT at both signs of the guard error table, clipped at the rails, VGH and VGL come from each instance's kt_rails, and the temperature is 27 °C at every corner's process and supply. The figures come from the same run as above.

.. list-table::
   :header-rows: 1

   * - Figure (27 °C)
     - tt, 1.2 V
     - ss, 1.08 V
     - ff, 1.32 V
   * - worst magnitude over OUT (nA)
     - 0.181
     - 0.070
     - 0.523
   * - at OUT = 0 V (nA)
     - 0.167
     - 0.057
     - 0.517
   * - at OUT = VDD with GUARD 2 mV below it (nA)
     - 0.181
     - 0.070
     - 0.523

With behavioural rails at the two ends of the Vd window the stack gave 0.464 nA (low end) and 0.680 nA (high end) at ff. The rails give a Vd of 0.714 to 0.727 V on VGH at ff and 27 °C, inside the window, and the figure falls between the two. Before the decoder, with the controls tied to the rails, the stack gave 0.508 nA at ff; the 3 % rise with the decoder was not traced further.

The target for the stack alone is 0.8 nA at ff and 1.32 V, which leaves room in the 1 nA row for the guard buffer's inputs and the pad. The worst case lies at OUT = 0 V, where the two on NMOS of the selected channel tunnel with Vd across their oxide. tests/after_signoff compares the figure with the on path of a schematic channel at the rails' Vd plus seven off channels. The first switch, with full-rail drive, drew 3.39 nA here (studies/tunnelling.sh, output in studies/tunnelling.txt). doc/switch.rst gives the study behind the change and compares the figure with a hand calculation and with the schematic.

Shields
-------

Every tile passes its eight control tracks and its well line under the OUT and GUARD buses beneath its own two VSS plates (doc/channel.rst). The shield checker extracts the stack through its hierarchy and judges each tile's nets by the names that kt_channel and kt_slice give them, so that a plate missing, shrunk or cut from VSS in one tile is reported with that tile's place. On the build of specs/obs8.yaml at commit cc3dd1d, ``make shields`` printed the following line for kt_mux8 on 2026-12-24.

.. code-block:: text

   shields: pass (17 rows, 11 sensitive nets, 8 mid nodes, 64 control nets, 8 well lines)

The sensitive nets are IN0 to IN7, OUT, GUARD and the net inside kt_rails from OUT1 of kt_mirror_n to IN of kt_mirror_p, which kt_rails leaves unlabelled, so the mirror's own IN names it. The 17 rows are the two rows of each slice and the row of kt_addr.

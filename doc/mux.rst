Channel stack
=============

kt_mux8 is the stack of eight kt_channel tiles that the array compiler builds from specs/obs8.yaml (kt_muxN for N channels, from 2 to 16), with the gate rails kt_rails below it (doc/rails.rst). Tile k spans k to k + 1 tile heights, and every odd tile is mirrored, so that neighbouring tiles share a VDD or a VSS rail and the OUT and GUARD buses run through the stack by abutment. Two Metal3 spines west of the stack join every VDD rail and every VSS rail through Via2 arrays and run down to the supply pins of kt_rails, 4 µm below tile 0. The GUARD bus continues down into that gap and across to the rails' GUARD pin through a Via3. The decoder and gate drivers do not exist yet, so every channel control is a block pin, and so are VGH and VGL, to which the benches tie the controls.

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
   * - CAk, CANk, CBk, CBNk, CSk, CSNk, CWk, CWNk
     - Metal3, east edge of tile k
     - the controls of channel k, as in kt_channel
   * - VGH, VGL
     - Metal3, bottom edge of kt_rails
     - the gate rails, outputs
   * - IBIAS
     - Metal3, bottom edge of kt_rails
     - 1 µA into the block
   * - VDD, VSS
     - Metal3 spines west of the stack
     - supply and substrate

The placement (build/obs8/placement.json) lists every tile and the rails with their origin, orientation and nets, the spine, guard and supply routes and vias, the block pins and the port order. The tiler draws it and the netlister writes one X line per instance from it. kt_abut is the same compiler's stack of three tiles with its rails. It holds both junctions that the compiler makes, a shared VDD rail (a tile below its mirror image) and a shared VSS rail (a mirrored tile below a plain one), and is listed in signoff so that tile abutment is judged in every build.

On-resistance
-------------

benches/ron.sp (written by benches/make_benches.py) selects every channel in turn, each in its own pair of kt_mux8 instances held 1 mV above and below the input, and sweeps the input from 0 to 1.2 V in 50 mV steps. The off inputs sit at VSS. Each instance takes VGH and VGL from its own kt_rails, biased by 1 µA into IBIAS, and GUARD comes from a behavioural source that follows the input at both signs of the guard error table, so each channel runs in four instances. The figures below come from ``signoff run signoff/obs8.toml`` on the extracted (RC) kt_mux8 of commit 62c9b29, run on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - worst channel, worst input (Ω)
     - 1120
     - 1930
     - 869
   * - worst channel at 0.6 V (Ω)
     - 823
     - 1930
     - 403

The specification allows 5 kΩ, so the ron row is met with 3.07 kΩ to spare at ss_hot. At tt the end channels (0 and 7) are worst at 1120 Ω and the middle ones best at 1111 Ω, 0.8 % apart. With the bench's rails at the low end of the Vd window the stack gave 1439, 1767 and 1088 Ω. The real rails give a larger Vd than that end at tt and ff_cold, which lowers the figures near the supplies, and at ss_hot the worst input is 0.6 V, where both rails sit in their knee (VGL 19 mV above VSS in this bench), which raises it by 9 %. At tt and 0.6 V the worst channel of the stack is 4.7 % above the lone kt_channel of benches/channel.sp (786 Ω, behavioural rails), which tests/after_signoff compares.

The fault ron_quarter draws and netlists the NMOS of TG a and TG b at a quarter of their width. Every tile shares one kt_channel cell, so every channel is hit rather than one, and the worst channel that the row reads is the same either way. In the same run signoff measured 2804 Ω at ss_hot for it, inside the row, so the fault survives and is listed as a miss in signoff/pending. doc/switch.rst gives the reason.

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
     - 142.0
     - 133.7
     - 144.1
   * - 3 from 4
     - 142.1
     - 133.8
     - 144.3
   * - 0 from 1
     - 141.9
     - 133.7
     - 144.0
   * - 7 from 6
     - 142.0
     - 133.7
     - 144.1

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
     - 0.508
   * - at OUT = 0 V (nA)
     - 0.167
     - 0.057
     - 0.508
   * - at OUT = VDD with GUARD 2 mV below it (nA)
     - 0.181
     - 0.070
     - 0.508

With behavioural rails at the two ends of the Vd window the stack gave 0.464 nA (low end) and 0.680 nA (high end) at ff. The rails give a Vd of 0.714 to 0.727 V on VGH at ff and 27 °C, inside the window, and the figure falls between the two.

The target for the stack alone is 0.8 nA at ff and 1.32 V, which leaves room in the 1 nA row for the guard buffer's inputs and the pad. The worst case lies at OUT = 0 V, where the two on NMOS of the selected channel tunnel with Vd across their oxide. tests/after_signoff compares the figure with the on path of a schematic channel at the rails' Vd plus seven off channels. The first switch, with full-rail drive, drew 3.39 nA here (studies/tunnelling.sh, output in studies/tunnelling.txt). doc/switch.rst gives the study behind the change and compares the figure with a hand calculation and with the schematic.

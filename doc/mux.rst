Channel stack
=============

kt_mux8 is the stack of eight kt_channel tiles that the array compiler builds from specs/obs8.yaml (kt_muxN for N channels, from 2 to 16). Tile k spans k to k + 1 tile heights, and every odd tile is mirrored, so that neighbouring tiles share a VDD or a VSS rail and the OUT and GUARD buses run through the stack by abutment. Two Metal3 spines west of the stack join every VDD rail and every VSS rail through Via2 arrays. The decoder does not exist yet, so every channel control is a block pin.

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
   * - VDD, VSS
     - Metal3 spines west of the stack
     - supply and substrate

The placement (build/obs8/placement.json) lists every tile with its origin, orientation and nets, the spine routes and vias, the block pins and the port order. The tiler draws it and the netlister writes one X line per tile from it. kt_abut is the same compiler's stack of three tiles. It holds both junctions that the compiler makes, a shared VDD rail (a tile below its mirror image) and a shared VSS rail (a mirrored tile below a plain one), and is listed in signoff so that tile abutment is judged in every build.

On-resistance
-------------

benches/ron.sp (written by benches/make_benches.py) selects every channel in turn, each in its own pair of kt_mux8 instances held 1 mV above and below the input, and sweeps the input from 0 to 1.2 V in 50 mV steps. The off inputs sit at VSS. GUARD, VGH and VGL come from behavioural sources that follow the input, at both signs of the guard error table and both ends of the Vd window (doc/switch.rst), so each channel runs in eight instances. The figures below come from ``signoff run signoff/obs8.toml`` on the extracted (RC) kt_mux8 on 2026-12-24, in the run before the commit that updated this page.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - worst channel, worst input, low end of the window (Ω)
     - 1439
     - 1767
     - 1088
   * - worst channel, worst input, high end of the window (Ω)
     - 1182
     - 1767
     - 902
   * - worst channel at 0.6 V (Ω)
     - 796
     - 1767
     - 453

The specification allows 5 kΩ, so the ron row is met with 3.23 kΩ to spare at ss_hot. At tt the end channels (0 and 7) are worst at 1439 Ω and the middle ones best at 1431 Ω, 0.6 % apart. At tt and 0.6 V the worst channel of the stack is 1.2 % above the lone kt_channel of benches/channel.sp (786 Ω), which tests/after_signoff compares.

The fault ron_quarter draws and netlists the NMOS of TG a and TG b at a quarter of their width. Every tile shares one kt_channel cell, so every channel is hit rather than one, and the worst channel that the row reads is the same either way. In the same run signoff measured 2901 Ω at ss_hot for it, inside the row, so the fault survives and is listed as a miss in signoff/pending. doc/switch.rst gives the reason.

Adjacent-channel isolation
--------------------------

benches/isolation.sp (written by benches/make_benches.py) selects a channel whose input sits on 10 kΩ to VSS and drives one neighbour through 10 kΩ with 1 V at 1 MHz, for both neighbours of channel 3 and for the end channels 0 and 7, at both signs of the guard error and both ends of the window. OUT is left unloaded, which is the worst case, and GUARD follows the DC level of OUT (VSS). The figures come from the same run as above, worst over signs and ends.

.. list-table::
   :header-rows: 1

   * - Selected channel, driven neighbour
     - tt (dB)
     - ss_hot (dB)
     - ff_cold (dB)
   * - worst pair, low end of the window
     - 136.4
     - 128.0
     - 138.6
   * - worst pair, high end of the window
     - 136.4
     - 128.1
     - 138.6

The specification asks for at least 60 dB. The same bench on the unextracted schematic (``signoff sim signoff/obs8.toml isolation --corner tt --schematic``) gives 174.6 dB at tt, so the extracted figure is set by wiring coupling, not by the off switches. No independent second calculation of the extracted figure has been made yet.

Leakage at OUT
--------------

The specification's leakage row is measured through the pad on kt_obs8, which does not exist yet. benches/mux_leakage.sp (written by benches/make_benches.py) applies the row's conditions to kt_mux8 alone, as the project's stretch rows mux_leakage, mux_leakage_vdlow, mux_leakage_vdhigh, mux_leakage_zero and mux_leakage_guard_below. Channel 0 is selected with its input open, the seven off inputs sit at VSS or at VDD, OUT is swept from 0 to VDD in 50 mV steps and at VDD itself, GUARD follows OUT at both signs of the guard error table, clipped at the rails, and the temperature is 27 °C at every corner's process and supply. The figures come from the same run as above.

.. list-table::
   :header-rows: 1

   * - Figure (27 °C)
     - tt, 1.2 V
     - ss, 1.08 V
     - ff, 1.32 V
   * - worst magnitude over OUT, low end of the window (nA)
     - 0.113
     - 0.034
     - 0.464
   * - worst magnitude over OUT, high end of the window (nA)
     - 0.170
     - 0.046
     - 0.680
   * - at OUT = 0 V (nA)
     - 0.145
     - 0.028
     - 0.680
   * - at OUT = VDD with GUARD 2 mV below it (nA)
     - 0.170
     - 0.046
     - 0.642

The target for the stack alone is 0.8 nA at ff and 1.32 V, which leaves room in the 1 nA row for the guard buffer's inputs and the pad. The worst case lies at OUT = 0 V at the high end of the window, where the two on NMOS of the selected channel tunnel with 0.8 V across their oxide. The first switch, with full-rail drive, drew 3.39 nA here (studies/tunnelling.sh, output in studies/tunnelling.txt). doc/switch.rst gives the study behind the change and compares the figure with a hand calculation and with the schematic.

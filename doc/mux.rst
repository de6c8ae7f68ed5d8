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
   * - CAk, CANk, CBk, CBNk, CSk, CSNk
     - Metal3, east edge of tile k
     - the controls of channel k, as in kt_channel
   * - VDD, VSS
     - Metal3 spines west of the stack
     - supply and substrate

The placement (build/obs8/placement.json) lists every tile with its origin, orientation and nets, the spine routes and vias, the block pins and the port order. The tiler draws it and the netlister writes one X line per tile from it. kt_abut is the same compiler's stack of three tiles. It holds both junctions that the compiler makes, a shared VDD rail (a tile below its mirror image) and a shared VSS rail (a mirrored tile below a plain one), and is listed in signoff so that tile abutment is judged in every build.

On-resistance
-------------

benches/ron.sp (written by benches/make_benches.py) selects every channel in turn, each in its own pair of kt_mux8 instances held 1 mV above and below the input, and sweeps the input from 0 to 1.2 V in 50 mV steps. The off inputs sit at VSS. GUARD is driven at the input's DC level, since the guard buffer does not exist yet. The figures below come from ``signoff run signoff/obs8.toml`` on the extracted (RC) kt_mux8 on 2026-12-23, in the run before the commit that added this page.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - worst channel, worst input (Ω)
     - 1534
     - 3243
     - 744
   * - worst channel at 0.6 V (Ω)
     - 1534
     - 2813
     - 693
   * - best channel, worst input (Ω)
     - 1527
     - 3235
     - 736

The specification allows 5 kΩ, so the ron row is met with 1.76 kΩ to spare at ss_hot. The end channels (0 and 7) are worst and the middle ones best, by 0.5 %. At tt and 0.6 V the worst channel of the stack is 0.6 % above the lone kt_channel of benches/channel.sp (1525 Ω), which tests/after_signoff compares.

The fault ron_quarter draws and netlists the NMOS of TG a and TG b at a quarter of their width. Every tile shares one kt_channel cell, so every channel is hit rather than one, and the worst channel that the row reads is the same either way. In the same run signoff reported 7602 Ω at ss_hot for it, and the row failed as it must.

Adjacent-channel isolation
--------------------------

benches/isolation.sp (written by benches/make_benches.py) selects a channel whose input sits on 10 kΩ to VSS and drives one neighbour through 10 kΩ with 1 V at 1 MHz, for both neighbours of channel 3 and for the end channels 0 and 7. OUT is left unloaded, which is the worst case, and GUARD is held at the DC level of OUT (VSS). The figures come from the same kind of run as above, on the extracted (RC) kt_mux8 with its coupling capacitances.

.. list-table::
   :header-rows: 1

   * - Selected channel, driven neighbour
     - tt (dB)
     - ss_hot (dB)
     - ff_cold (dB)
   * - 3, 2
     - 156.6
     - 150.2
     - 158.7
   * - 3, 4
     - 156.7
     - 150.3
     - 158.7
   * - 0, 1
     - 156.5
     - 150.2
     - 158.6
   * - 7, 6
     - 156.6
     - 150.2
     - 158.6

The specification asks for at least 60 dB. The same bench on the unextracted schematic gives 201.9 dB at tt, so the extracted figure is set by wiring coupling, not by the off switches. No independent second calculation of the extracted figure has been made yet.

Leakage at OUT
--------------

The specification's leakage row is measured through the pad on kt_obs8, which does not exist yet. benches/mux_leakage.sp (written by benches/make_benches.py) applies the row's conditions to kt_mux8 alone, as the project's stretch rows mux_leakage and mux_leakage_zero. Channel 0 is selected with its input open, the seven off inputs sit at VSS or at VDD, OUT is swept from 0 to VDD in 50 mV steps and at VDD itself, GUARD is held at OUT plus or minus 2 mV, and the temperature is 27 °C at every corner's process and supply. The figures come from the same kind of run as above.

.. list-table::
   :header-rows: 1

   * - Figure (27 °C)
     - tt, 1.2 V
     - ss, 1.08 V
     - ff, 1.32 V
   * - worst magnitude over OUT (nA)
     - 0.484
     - 0.084
     - 3.390
   * - at OUT = 0 V (nA)
     - 0.484
     - 0.064
     - 3.390

The figure is not set by the guarded off channels but by gate tunnelling in the selected channel. With OUT near VSS, the NMOS of TG a and TG b are on with their gates at VDD and their channels at 0 V, and the current that tunnels from the gates leaves through OUT, since the selected input is open. One 6/0.13 µm NMOS in that state draws 0.21 nA at tt and 1.2 V and 1.52 nA at ff and 1.32 V (tests/cases/gate_current.sp and a single operating point on the unextracted device). Two such gates plus seven off channels at their channel-bench figure predict 0.49 nA at tt against the 0.48 nA measured, which tests/after_signoff compares.

The specification allows 1 nA at OUT through the pad. At ff the selected channel's gates alone exceed it three times, so the present switch cannot meet the leakage row whatever the pad adds. The plan's budget counted the on gates' tunnelling at about 1 pA.

A narrower NMOS alone does not resolve it. studies/tunnelling.sh (output in studies/tunnelling.txt, unextracted devices, PMOS kept at 12 µm) gives the two on gates' current at ff, 1.32 V and 27 °C and the worst T-switch on-resistance at ss_hot for NMOS widths of 6, 4, 3, 2 and 1.5 µm: 3.04, 1.95, 1.51, 0.97 and 0.70 nA against 3.20, 4.03, 4.51, 6.04 and 7.62 kΩ. The current scales with gate area, and the 5 kΩ row is lost before the current falls below 1 nA. Because the selected input is open, the gate current of TG a leaves through OUT as well as that of TG b, so a thick-oxide TG b alone would remove only half of it. The directions left to study are a gate drive below VDD for the on NMOS, which lowers tunnelling steeply, and thick-oxide devices for both series gates with a bootstrapped drive.

Switch drive
============

The series gates of the T-switch take their on levels from two rails that follow the guard, VGH = min(VDD, GUARD + Vd) and VGL = max(VSS, GUARD − Vd). The selected channel's IN, mid node and OUT sit within the guard error of GUARD, so no on gate sees more than Vd + |e| across its oxide, while mid-rail both gates still reach the rails. TG b is also held off at guard-referenced levels, its NMOS at VGL and its PMOS at VGH, so that both of its gates only ever swing between VGL and VGH. TG s and TG a's off levels stay at the rails.

The PMOS wells follow the signal. TG b and TG s sit in NWells on GUARD. TG a's NWell is switched by a small well switch in the tile, to GUARD while the channel is on and to VDD while it is off, because an off channel's input may sit anywhere from 0 to VDD.

.. list-table::
   :header-rows: 1

   * - Group
     - NMOS W/L (µm)
     - PMOS W/L (µm)
     - PMOS well
     - On levels (NMOS, PMOS)
     - Off levels (NMOS, PMOS)
   * - TG a
     - 24/0.13, 8 fingers
     - 18/0.13, 6 fingers
     - GUARD while on, VDD while off
     - VGH, VGL
     - VSS, VDD
   * - TG b
     - 9/0.13, 3 fingers
     - 12/0.25, 4 fingers
     - GUARD
     - VGH, VGL
     - VGL, VGH
   * - TG s
     - 0.15/0.13
     - 0.15/0.13
     - GUARD
     - VDD, VSS
     - VSS, VDD
   * - well switch
     - two 0.15/0.13 gates
     - two 0.15/0.13 gates
     - VDD
     - VDD, VSS
     - VSS, VDD

The sizes are the specification's switch keys (wn_um, wp_um and l_um for TG a, b_wn_um, b_wp_um, b_ln_um and b_lp_um for TG b). The well switch is two minimum transmission gates, one from GUARD and one from VDD to TG a's well, driven by CW and CWN in opposite sense. Its VDD side keeps the NMOS of the cell, which only helps to pull the well up.

Vd window
---------

Vd must satisfy Vd − |e| ≥ 0.65 V at ss_hot and ff_cold, so that the on-resistance holds, and Vd + |e| ≤ 0.8 V at ff and 27 °C, so that the on gates' tunnelling holds, with e the guard error. With the guard error table (2 mV within 0.1 V of a rail, 50 mV elsewhere) Vd lies between 0.70 and 0.75 V mid-range and between 0.652 and 0.798 V near the rails. kt_rails must hold this at every level of GUARD.

kt_rails holds Vd from 0.755 to 0.805 V at ss_hot and ff_cold and from 0.696 to 0.727 V at ff and 27 °C (doc/rails.rst), and the stack's benches take VGH and VGL from it. Until kt_guard exists, every bench drives GUARD from a behavioural source, the followed node (the input for on-resistance, OUT for leakage, VSS for isolation) plus and minus the error bound, clipped at the rails. benches/channel.sp, on kt_channel alone, also drives VGH and VGL from behavioural sources, at both ends of the window, with Vd = 0.65 V + |e| (vdlow) and Vd = 0.8 V − |e| (vdhigh).

Study
-----

studies/switch_drive.py (output in studies/switch_drive.txt) runs every point at tt, ss_hot, ff_cold and the slow-cold crossing (ss, 1.08 V, −40 °C) for the worst on-resistance from 0 to 1.2 V, and at ff, 1.32 V and 27 °C for the currents at OUT of a mux of one selected channel (input open) and seven off channels. The devices are unextracted, and ideal sources stand in for the rails and the guard. On-resistance is taken at the low end of the window and currents at the high end, both with the guard error table in both signs.

The four approaches at the first kt_mux8's 6/12 µm gates are the first attempts.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Ron tt / ss_hot / ff_cold / ss_cold (Ω)
     - On path (nA)
     - One off channel (nA)
     - Mux, worst (nA)
     - Mux, OUT at VDD, GUARD 2 mV below (nA)
   * - (a) full-rail drive, wells on VDD
     - 1480 / 3190 / 691 / 28857
     - 3.04
     - 0.124
     - 3.59
     - 2.66
   * - (b) following wells alone
     - 1019 / 2021 / 506 / 8787
     - 3.04
     - 0.125
     - 3.50
     - 2.67
   * - (c) guard-referenced on levels alone
     - 1706 / 3190 / 1246 / 28857
     - 0.34
     - 0.124
     - 1.21
     - 1.21
   * - (d) both
     - 1328 / 2021 / 1045 / 8787
     - 0.34
     - 0.125
     - 1.22
     - 1.22

The guard-referenced on levels cut the on path's tunnelling nine times, and the following wells remove the PMOS body effect, which is worth 37 % at ss_hot and more than three times at the slow-cold crossing. With both, the mux still draws 1.22 nA, and all of it comes at OUT = VDD with GUARD 2 mV below OUT. There the off PMOS of every TG b has Vgs = 0 and 2 mV across it, and its NMOS, held at VSS, tunnels from its drain at VDD. This is the case of DR12, and it decides that TG b must change.

With a fixed Vd from 0.6 to 0.85 V the on path draws 0.14 to 0.42 nA, and the on-resistance at ff_cold falls from 2478 to 506 Ω. Below 0.65 V the on-resistance rises steeply (3405 Ω at tt with 0.6 V), which is the window's lower bound.

A longer TG b PMOS lowers the off current at the top of the range. From 0.13 to 0.3 µm, one off channel falls from 0.125 to 0.066 nA and the mux from 1.22 to 0.83 nA, while the ss_hot on-resistance rises from 2021 to 2380 Ω. Little is gained beyond 0.25 µm. Holding TG b's NMOS off at VGL instead of VSS removes most of the rest, because its gate no longer sits 1.32 V below a drain at VDD. With TG b's PMOS at 0.2 µm this takes the mux from 0.878 to 0.663 nA at 27 °C. Guard-referenced off levels for TG s as well change nothing (0.662 nA), so TG s keeps the rails. At 85 °C the guard-referenced off levels trade a lower figure with 2 mV of error (4.14 to 3.78 nA) for a higher one with the table's 50 mV mid-range (6.98 to 7.22 nA), since a gate at VGL is only Vd below the channel.

TG a and TG b were then sized apart. TG a's off current reaches GUARD, not OUT, so only its on gates count at OUT, and a wider TG a buys on-resistance at the price of the on path alone. TG b's off current reaches OUT seven times over. The on path peaks at OUT = 0 through the NMOS and at OUT = VDD through the PMOS, so NMOS width can grow until the bottom of the range meets the top.

Design point
------------

TG a 24/18 µm at 0.13 µm and TG b 9 µm NMOS at 0.13 µm with 12 µm PMOS at 0.25 µm were chosen, with TG b held off at VGL and VGH. In the study this point gives 1379, 1713 and 1027 Ω at tt, ss_hot and ff_cold, 4819 Ω at the slow-cold crossing, and 0.736 nA for the mux at ff and 27 °C, of which 0.732 nA comes at OUT = VDD with GUARD 2 mV below it. The reasons:

- It is the point of the study grid that meets both the 0.8 nA target of the mux and 5 kΩ at the slow-cold crossing with margin on each (8 % and 3.6 % on unextracted devices). A 21/21 µm TG a reaches 4654 Ω but 0.774 nA. A 20/24 µm TG a leaves less than 1 % of the target (0.797 nA) or exceeds it. A 14 µm TG b PMOS gives 4533 Ω but 0.796 nA.
- The harmful sign of guard error at VDD fits the mux target, so the guard buffer needs no deliberate offset for the mux alone. The budget of the whole block decides that when kt_guard is designed.
- Every finger is exactly 3 µm wide, so layout and netlist agree without rounding.
- TG b stays small, which keeps the charge that it injects into OUT small and keeps its seven off channels' leakage low. TG b's gates swing only between VGL and VGH, which also lowers their feedthrough into OUT.
- TG a's NMOS of 24 µm loads GUARD with its off current while the channel is off. That load is for kt_guard to carry.

Measured after extraction
-------------------------

The figures come from ``signoff run signoff/obs8.toml`` on the extracted (RC) kt_channel and kt_mux8 of specs/obs8.yaml, on 2026-12-24, in the run before the commit that added this page. mux_leakage is at 27 °C with each corner's process and supply.

.. list-table::
   :header-rows: 1

   * - Figure
     - Window end
     - tt
     - ss_hot
     - ff_cold
   * - ron, worst channel (Ω)
     - vdlow
     - 1439
     - 1767
     - 1088
   * - ron, worst channel (Ω)
     - vdhigh
     - 1182
     - 1767
     - 902
   * - mux_leakage, worst over OUT (nA)
     - vdlow
     - 0.113
     - 0.034
     - 0.464
   * - mux_leakage, worst over OUT (nA)
     - vdhigh
     - 0.170
     - 0.046
     - 0.680
   * - mux_leakage, OUT at VDD, GUARD 2 mV below (nA)
     - both
     - 0.170
     - 0.046
     - 0.642
   * - isolation, worst pair (dB)
     - vdlow
     - 136.4
     - 128.0
     - 138.6
   * - isolation, worst pair (dB)
     - vdhigh
     - 136.4
     - 128.1
     - 138.6

The ron row is met at every corner with 3233 Ω to spare at ss_hot, inside the 3.5 kΩ that the bandwidth budget leaves for the switch. mux_leakage at ff and 27 °C is 0.680 nA against the 0.8 nA target, at OUT = 0 V, where the two on NMOS tunnel with 0.8 V across them. The isolation row is met by 68 dB. Isolation is lower than with the first switch (150 dB at ss_hot). The schematic gives 174.6 dB at tt against 136.4 dB extracted, so the figure is set by wiring coupling, not by the off gates.

At the slow-cold crossing the extracted kt_mux8 reached 4873 Ω with behavioural rails and kt_channel 4863 Ω, and kt_mux8 reaches 4882 Ω on its own kt_rails (studies/crossings.sh, doc/crossings.rst), inside 5 kΩ. These figures were measured with behavioural rails at the two ends of the window. doc/mux.rst gives the stack's figures with its own kt_rails, which fall between the two ends (ron 1930 Ω at ss_hot, mux_leakage 0.508 nA at ff and 27 °C).

Comparisons
-----------

tests/after_signoff compares, at one point each:

- The on path with a hand calculation from the study's gate current per µm (ff, 27 °C). At OUT = 0 V only the two NMOS are on, 33 µm at 9.86 pA/µm with 0.8 V across, which gives 0.325 nA. The schematic channel (tests/cases/on_path.sp) draws 0.407 nA, 1.25 times more. The hand calculation counts only the two NMOS, on 1 µm test devices. At OUT = VDD, 18 µm at 13.08 pA/µm and 12 µm at 17.50 pA/µm give 0.445 nA against 0.478 nA simulated.
- The extracted mux_leakage at OUT = 0 V (0.508 nA at ff, VGH from kt_rails) with the schematic on path at the rails' largest Vd at ff and 27 °C (0.727 V) and seven schematic off channels at the same point (0.241 + 0.329 = 0.570 nA), a ratio of 0.89. With the behavioural rails at the window's high end the extracted figure was 0.680 nA against 0.407 + 0.329 = 0.736 nA.
- The extracted kt_channel on-resistance with following wells with the unextracted study: 1430, 1758 and 1078 Ω against 1379, 1713 and 1027 Ω at tt, ss_hot and ff_cold, 3 to 5 % of wiring.
- The channel at 0.6 V on the schematic (729 Ω) with TG a and TG b alone (207 and 522 Ω), whose sum it equals within 0.9 %.

Fault ron_quarter
-----------------

ron_quarter draws and netlists the NMOS of TG a and TG b at a quarter of their width. With the wells following the signal and the PMOS on at VGL, the PMOS carries most of the range, and the stack reaches only 2901 Ω at ss_hot (2529 Ω at tt, 2026 Ω at ff_cold), inside the 5 kΩ row. The fault therefore survives. It stays planted and is listed as a miss in signoff/pending. The design is not shrunk to catch it.

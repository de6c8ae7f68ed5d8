Crossings of the ranges
=======================

Signoff judges every row at tt, ss_hot (ss, 1.08 V, 125 °C, worst-case passives) and ff_cold (ff, 1.32 V, -40 °C, best-case passives). The ranges also allow their crossings, which studies/crossings.sh runs once, outside CI, with benches/channel.sp on the extracted kt_channel, benches/ron.sp on the extracted kt_mux8 and benches/rails.sp on the extracted kt_rails. The kt_channel and kt_rails columns come from the netlists of the whole signoff run of commit 62c9b29 on 2026-12-24 (output in studies/crossings.txt); neither cell has changed since. The kt_mux8 column was rerun on the stack with its decoder slices, as drawn since the pull-ups were mended for the fast and hot crossings (doc/decoder.rst), with ``RUN=... BENCHES=ron JOBS=2 studies/crossings.sh`` on the netlists of a ``signoff sim signoff/obs8.toml ron`` run of 2026-12-26 (output in studies/crossings_slices.txt, from the working copy that became commit d720b6d). That run also added the crossing ff, 1.32 V, 125 °C, at which kt_channel and kt_rails were run once on the netlists of the clean-clone CI run of commit 64b1744 on 2026-12-26 (``RUN=... BENCHES="channel rails" CROSSINGS=ff_hot studies/crossings.sh``, output in studies/crossings_ff_hot.txt). benches/channel.sp drives GUARD, VGH and VGL from behavioural sources at both ends of the Vd window, as doc/switch.rst describes. benches/ron.sp runs each kt_mux8 on its own kt_rails with GUARD from a behavioural source.

.. list-table::
   :header-rows: 1

   * - Crossing
     - kt_channel worst Ron (Ω)
     - kt_mux8 worst Ron (Ω)
     - kt_channel off leakage, worst (nA)
   * - ss, 1.08 V, -40 °C, worst-case passives
     - 4863
     - 3755 (worst of the 0.1 V points)
     - 0.0005
   * - ff, 1.08 V, 125 °C, best-case passives
     - 1065
     - 1770
     - 3.41
   * - ss, 1.08 V, 125 °C, best-case passives
     - 1758
     - 1925
     - 0.317
   * - ff, 1.32 V, -40 °C, worst-case passives
     - 1078
     - 809
     - 0.0072
   * - ff, 1.32 V, 125 °C, best-case passives
     - 1065
     - 1675
     - 4.16

The passive corners change nothing for the switch, since its path holds no kit resistor or capacitor and the extracted wiring is not cornered.

At ss, -40 °C and 1.08 V neither device is strongly on near mid-rail. The first switch (6/12 µm gates, full-rail drive, wells on VDD) reached 28.9 kΩ there. Wells that follow the signal remove the PMOS body effect, and the wider TG a of the chosen sizes brought the stack to 4882 Ω at the sweep's 0.1 V points with its own rails before it had decoder slices. With its slices the sweep's 0.1 V points give at most 3755 Ω. Ron peaks sharply between 0.5 and 0.6 V at this crossing, between those points, and the peak lies close to the 5 kΩ target. The rails give a Vd of 0.95 V there, above the window, which does not help near mid-rail, where both gates already sit at the supplies. No gate goes beyond the supplies, and no bootstrapped gate was needed. The ron bench holds a shunt of 1 TΩ at every node, since without it the first point of its sweep did not converge at this crossing and the sweep printed 208 kΩ.

At ff, 125 °C and 1.08 V one off channel leaks 3.4 nA into OUT, the hot crossing that the plan lists. The stack's Ron rises from 1065 Ω with behavioural rails to 1770 Ω with its own rails and slices, since the rails' Vd falls to 0.57 V there. Before its slices the stack gave 1554 Ω there. With the slices as they were before the pull-ups were mended, no channel turned on at ff and 125 °C at either supply (56.8 and 57.9 MΩ, doc/decoder.rst). At 1.32 V the stack gives 1675 Ω, and one off channel leaks 4.16 nA.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Vd of VGH (V)
     - Vd of VGL (V)
     - knee of VGH, VGL (mV)
     - settling (µs)
     - current into or out of GUARD (nA)
   * - ss, 1.08 V, -40 °C, worst-case passives
     - 0.965 to 0.966
     - 0.953 to 0.954
     - 41, 33
     - 5.4
     - 103
   * - ff, 1.08 V, 125 °C, best-case passives
     - 0.577 to 0.605
     - 0.568 to 0.597
     - 52, 47
     - 11.5
     - 120
   * - ss, 1.08 V, 125 °C, best-case passives
     - 0.777 to 0.805
     - 0.769 to 0.792
     - 52, 46
     - 8.8
     - 111
   * - ff, 1.32 V, -40 °C, worst-case passives
     - 0.774 to 0.781
     - 0.755 to 0.772
     - 42, 33
     - 15.1
     - 122
   * - ff, 1.32 V, 125 °C, best-case passives
     - 0.580 to 0.612
     - 0.568 to 0.605
     - 51, 47
     - 16.0
     - 125

The Vd window is specified at ss_hot and ff_cold, and the rails leave it at ss and -40 °C and at ff and 125 °C, since a source-gate voltage falls with temperature and with fast process. At ss and -40 °C Vd is 0.95 V, which adds gate current but only where the leakage row is not judged. At ff and 125 °C it is 0.57 V, below the window's low end, and Ron still passes with 1770 Ω (design review DR18). The MIM corner moves the settling time in proportion to the decap (8.8 µs with best-case passives at ss and 125 °C against 10.7 µs at ss_hot).

Turn-on at the crossings
------------------------

benches/turn_on.sp (doc/decoder.rst, Fast and hot crossings) runs one extracted kt_mux8 with its own kt_rails and slices, IBIAS 10 % low (0.9 µA), EN falling and rising once on channel 7, and times every step of the slice. At ff, 1.32 V and 125 °C it gates as project rows. It was run once at each crossing with ``RUN=... BENCHES=turn_on studies/crossings.sh`` on the netlists of a ``signoff sim signoff/obs8.toml turn_on`` run of 2026-12-26 on the tree of commit cec8063 (output in studies/crossings_turn_on.txt). At ss, 1.08 V and -40 °C the timer ends after the bench's 9 µs, so that crossing was run with ``TURN_ON_END=4.02e-05``, which ends the run and its reading windows 39 µs after EN rises. The bench holds a shunt of 1 TΩ at every node, since without it the operating point at that crossing was not found. Times are from the edge of EN.

.. list-table::
   :header-rows: 1

   * - Crossing, IBIAS 0.9 µA
     - order rows, turn-off and turn-on
     - TG a's PMOS conducting (ns)
     - the timer's end, TG a's NMOS driven (µs)
     - timer node at the end of the run (V)
   * - ss, 1.08 V, -40 °C, worst-case passives
     - 1, 1
     - 4112
     - 9.69
     - 0.0001 (39 µs)
   * - ff, 1.08 V, 125 °C, best-case passives
     - 1, 1
     - 1107
     - 3.75
     - 0.033 (9 µs)
   * - ss, 1.08 V, 125 °C, best-case passives
     - 1, 1
     - 2649
     - 7.57
     - 0.461 (9 µs)
   * - ff, 1.32 V, -40 °C, worst-case passives
     - 1, 1
     - 1006
     - 3.77
     - 0.002 (9 µs)
   * - ff, 1.32 V, 125 °C, best-case passives
     - 1, 1
     - 1000
     - 3.71
     - 0.094 (9 µs)

Every step comes in its order at every crossing, and the timer ends at each. The ramp and the timer run on the IBIAS reference through the starved chains, so they are slowest at ss and -40 °C, where the timer ends 9.69 µs after EN rises, 0.69 µs after the end of the bench's own run and of the charge-injection bench's reading window. Neither bench is judged there. At ff and 125 °C the pull-ups leak most against the chains, and the timer node ends the run at 0.094 V at 1.32 V. The figures at ff, 1.32 V and 125 °C are the row figures of that signoff sim run, repeated here by the study.

The guard buffer and the pad have not been run at the crossings yet, nor the decoder bench's channel changes.

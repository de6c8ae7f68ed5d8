Crossings of the ranges
=======================

Signoff judges every row at tt, ss_hot (ss, 1.08 V, 125 °C, worst-case passives) and ff_cold (ff, 1.32 V, -40 °C, best-case passives). The ranges also allow their crossings, which studies/crossings.sh runs once, outside CI, with benches/channel.sp on the extracted kt_channel, benches/ron.sp on the extracted kt_mux8 and benches/rails.sp on the extracted kt_rails. The kt_channel and kt_rails columns come from the netlists of the whole signoff run of commit 62c9b29 on 2026-12-24 (output in studies/crossings.txt); neither cell has changed since. The kt_mux8 column was rerun on the stack with its decoder slices, as drawn since the pull-ups were mended for the fast and hot crossings (doc/decoder.rst), with ``RUN=... BENCHES=ron JOBS=2 studies/crossings.sh`` on the netlists of a ``signoff sim signoff/obs8.toml ron`` run of 2026-12-26 (output in studies/crossings_slices.txt, from the working copy that became commit d720b6d). That run also added the crossing ff, 1.32 V, 125 °C. benches/channel.sp drives GUARD, VGH and VGL from behavioural sources at both ends of the Vd window, as doc/switch.rst describes. benches/ron.sp runs each kt_mux8 on its own kt_rails with GUARD from a behavioural source.

.. list-table::
   :header-rows: 1

   * - Crossing
     - kt_channel worst Ron (Ω)
     - kt_mux8 worst Ron (Ω)
     - kt_channel off leakage, worst (nA)
   * - ss, 1.08 V, -40 °C, worst-case passives
     - 4863
     - 3755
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
     - not run
     - 1675
     - not run

The passive corners change nothing for the switch, since its path holds no kit resistor or capacitor and the extracted wiring is not cornered.

At ss, -40 °C and 1.08 V neither device is strongly on near mid-rail. The first switch (6/12 µm gates, full-rail drive, wells on VDD) reached 28.9 kΩ there. Wells that follow the signal remove the PMOS body effect, and the wider TG a of the chosen sizes brought the stack to 4882 Ω with its own rails before it had decoder slices. With its slices it gives 3755 Ω, inside the 5 kΩ target by 1245 Ω. The rails give a Vd of 0.95 V there, above the window, which does not help near mid-rail, where both gates already sit at the supplies. No gate goes beyond the supplies, and no bootstrapped gate was needed. The ron bench holds a shunt of 1 TΩ at every node, since without it the first point of its sweep did not converge at this crossing and the sweep printed 208 kΩ.

At ff, 125 °C and 1.08 V one off channel leaks 3.4 nA into OUT, the hot crossing that the plan lists. The stack's Ron rises from 1065 Ω with behavioural rails to 1770 Ω with its own rails and slices, since the rails' Vd falls to 0.57 V there. Before its slices the stack gave 1554 Ω there. With the slices as they were before the pull-ups were mended, no channel turned on at ff and 125 °C at either supply (56.8 and 57.9 MΩ, doc/decoder.rst). At 1.32 V the stack gives 1675 Ω.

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

The Vd window is specified at ss_hot and ff_cold, and the rails leave it at ss and -40 °C and at ff and 125 °C, since a source-gate voltage falls with temperature and with fast process. At ss and -40 °C Vd is 0.95 V, which adds gate current but only where the leakage row is not judged. At ff and 125 °C it is 0.57 V, below the window's low end, and Ron still passes with 1770 Ω (design review DR18). The MIM corner moves the settling time in proportion to the decap (8.8 µs with best-case passives at ss and 125 °C against 10.7 µs at ss_hot).

The guard buffer and the pad have not been run at the crossings yet. Of the decoder, the turn-on bench runs as project rows at ff, 1.32 V and 125 °C with IBIAS 10 % low (doc/decoder.rst). The decoder bench's channel changes, the turn-on bench at the other crossings and the kt_channel and kt_rails benches at ff, 1.32 V and 125 °C have not been run there.

Crossings of the ranges
=======================

Signoff judges every row at tt, ss_hot (ss, 1.08 V, 125 °C, worst-case passives) and ff_cold (ff, 1.32 V, -40 °C, best-case passives). The ranges also allow their crossings, which studies/crossings.sh runs once, outside CI, with benches/channel.sp on the extracted kt_channel and benches/ron.sp on the extracted kt_mux8 (output in studies/crossings.txt). The benches drive GUARD, VGH and VGL from behavioural sources at both ends of the Vd window, as doc/switch.rst describes, and the figures are the worst of both ends.

.. list-table::
   :header-rows: 1

   * - Crossing
     - kt_channel worst Ron (Ω)
     - kt_mux8 worst Ron (Ω)
     - kt_channel off leakage, worst (nA)
   * - ss, 1.08 V, -40 °C, worst-case passives
     - 4863
     - 4873
     - 0.0005
   * - ff, 1.08 V, 125 °C, best-case passives
     - 1065
     - 1074
     - 3.41
   * - ss, 1.08 V, 125 °C, best-case passives
     - 1758
     - 1767
     - 0.317
   * - ff, 1.32 V, -40 °C, worst-case passives
     - 1078
     - 1088
     - 0.0072

The passive corners change nothing, since the switch path holds no kit resistor or capacitor and the extracted wiring is not cornered.

At ss, -40 °C and 1.08 V neither device is strongly on near mid-rail. The first switch (6/12 µm gates, full-rail drive, wells on VDD) reached 28.9 kΩ there. Wells that follow the signal remove the PMOS body effect, and the wider TG a of the chosen sizes brings the stack to 4873 Ω, inside the 5 kΩ target. No gate goes beyond the rails, and no bootstrapped gate was needed.

At ff, 125 °C and 1.08 V one off channel leaks 3.4 nA into OUT, the hot crossing that the plan lists.

The gate rails, the guard buffer, the decoder and the pad have not been run at the crossings yet.

Crossings of the ranges
=======================

Signoff judges every row at tt, ss_hot (ss, 1.08 V, 125 °C, worst-case passives) and ff_cold (ff, 1.32 V, -40 °C, best-case passives). The ranges also allow their crossings, which studies/crossings.sh runs once, outside CI, with benches/channel.sp on the extracted kt_channel and benches/ron.sp on the extracted kt_mux8 (output in studies/crossings.txt). GUARD is driven by the benches as described in doc/channel.rst and doc/mux.rst.

.. list-table::
   :header-rows: 1

   * - Crossing
     - kt_channel worst Ron (Ω)
     - kt_mux8 worst Ron (Ω)
     - kt_channel off leakage, worst (nA)
   * - ss, 1.08 V, -40 °C, worst-case passives
     - 28901
     - 28910
     - 0.0009
   * - ff, 1.08 V, 125 °C, best-case passives
     - 985
     - 993
     - 4.91
   * - ss, 1.08 V, 125 °C, best-case passives
     - 3234
     - 3243
     - 1.26
   * - ff, 1.32 V, -40 °C, worst-case passives
     - 735
     - 744
     - 0.019

The passive corners change nothing, since the switch path holds no kit resistor or capacitor and the extracted wiring is not cornered.

At ss, -40 °C and 1.08 V the T-switch reaches 28.9 kΩ, the dead zone that the plan foresaw (28.8 kΩ on unextracted devices). Neither NMOS nor PMOS is strongly on near mid-rail there. Wider devices would need about six times the width and would break the leakage and charge injection rows, so the plan's mends are a switched PMOS well and then a bootstrapped gate. Neither has been tried yet, and the crossing is not a signoff corner.

At ff, 125 °C and 1.08 V one off channel leaks 4.9 nA into OUT with a 2 mV guard error, the hot crossing that the plan lists.

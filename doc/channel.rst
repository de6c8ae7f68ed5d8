Switch channel
==============

kt_channel is one guarded T-switch channel of the observation path. TG a joins IN to the mid node, TG b joins the mid node to OUT, and TG s ties the mid node to GUARD while the channel is off. Each gate sits in its own guard ring, and each has its own true and complement control, so that the decoder can open TG b before TG a and close TG s last.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - IN
     - Metal2, west edge
     - observed node
   * - OUT, GUARD
     - Metal4, vertical buses over the full tile height
     - mux output and guard
   * - CA, CAN
     - Metal3, east edge
     - TG a on when CA is high and CAN is low
   * - CB, CBN
     - Metal3, east edge
     - TG b, same sense
   * - CS, CSN
     - Metal3, east edge
     - TG s, same sense
   * - VDD, VSS
     - Metal2 rails along the top and bottom edges
     - supply and substrate

Devices
-------

TG a and TG b are kt_tgate cells of the specified size (6 µm NMOS and 12 µm PMOS at 0.13 µm by default). A device is split into as few fingers as keep each within 3 µm, which gives two NMOS and four PMOS fingers by default. Narrow fingers cost on-resistance in the kit's models. In studies/fingers.sh (output in studies/fingers.txt, unextracted devices), a T-switch with the 6 µm NMOS in one, two and four fingers reaches 2831, 3202 and 3524 Ω at ss_hot, and its guarded leakage at ff and 27 °C with OUT at 0 V is 84, 78 and 75 pA. Two fingers keep the leakage of seven off channels well inside its budget and give up 13 % of on-resistance against one. TG s is kt_tgate_min, 0.15/0.13 µm with one finger. Every gate carries its own p+ tap beside the NMOS and an n+ tap in the PMOS well, each contacted at no more than the tap pitch. The ring style of the specification then surrounds each gate: a p+ ring tied to VSS, an NWell ring with n+ tap tied to VDD, or both with the p+ ring inside. The tap pitch is limited to 12 µm because the kit allows tap diffusion to extend at most 6 µm beyond a contact (rule LU.d).

The control tracks pass under the OUT and GUARD buses without a shield. The shield comes with the shield checker and the decoder.

Measured figures
----------------

The figures below come from benches/channel.sp, run by ``signoff run signoff/obs8.toml`` on the extracted (RC) kt_channel of specs/obs8.yaml on 2026-12-23, in the run that preceded the commit adding this page. GUARD is driven by the bench at the DC level of OUT, since the guard buffer does not exist yet. On-resistance is read small-signal from two instances held 1 mV above and below the input, so DC leakage cancels. The leakage is the current at OUT of one off channel, with OUT swept from 0 to VDD in 50 mV steps and VDD itself, the input at VSS and at VDD, and GUARD at OUT plus and minus 2 mV, worst magnitude.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - on-resistance, worst over 0 to 1.2 V (Ω)
     - 1525
     - 3234
     - 735
   * - on-resistance at 0.6 V (Ω)
     - 1525
     - 2805
     - 685
   * - off leakage at OUT, worst (nA)
     - 0.0139
     - 1.26
     - 0.0195
   * - off leakage at OUT with OUT at 0 V (nA)
     - 0.0115
     - 1.26
     - 0.0195

The corners run at their own temperatures (27 °C, 125 °C and -40 °C), so the ss_hot leakage is a 125 °C figure. The specification's leakage rows apply at 27 °C.

Comparisons
-----------

A second simulation of the unextracted schematic (tests/cases/channel_point.sp, run by tests/after_signoff) uses operating points instead of sweeps. At tt and 0.6 V it gives 1480 Ω for the channel and 740 Ω for one kt_tgate alone, a ratio of 2.00 as two equal gates in series should give. The extracted figure is 3.0 % higher, which is the wiring. The leakage at OUT = 0 V is 0.0159 nA on the schematic against 0.0115 nA extracted. The schematic devices carry the kit's pre-layout default, which models a longer gate overlap and leaks more. With that default set off on a copy of an earlier schematic, the two leakages agreed to 0.1 %.

The plan's study gave 1480 Ω at tt and 3202 Ω at ss_hot for the same T-switch on unextracted devices, which the schematic reproduces. The extracted channel adds about 30 to 45 Ω of wiring. With a secondary resistor of 300 Ω, the ss_hot path would reach about 3.55 kΩ, against the specification's 5 kΩ and the 4.08 kΩ that the bandwidth budget allows from input to PAD.

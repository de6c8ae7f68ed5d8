Switch channel
==============

kt_channel is one guarded T-switch channel of the observation path. TG a joins IN to the mid node, TG b joins the mid node to OUT, and TG s ties the mid node to GUARD while the channel is off. Each gate sits in its own guard ring, and each has its own true and complement control, so that the gate drivers can open TG b before TG a and close TG s last. TG b and TG s sit in NWells on GUARD. TG a's NWell is switched by a well switch in its own ring east of the buses, to GUARD while CW is high and to VDD while CW is low. The drive levels and the reasons for the sizes are in doc/switch.rst.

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
     - TG a on when CA is at VGH and CAN at VGL, off at VSS and VDD
   * - CB, CBN
     - Metal3, east edge
     - TG b on when CB is at VGH and CBN at VGL, off at VGL and VGH
   * - CS, CSN
     - Metal3, east edge
     - TG s on when CS is high and CSN is low, full rails
   * - CW, CWN
     - Metal3, east edge
     - TG a's well on GUARD when CW is high and CWN is low, on VDD in the other state, full rails
   * - VDD, VSS
     - Metal2 rails along the top and bottom edges
     - supply and substrate

With switch.topology plain, kt_channel holds TG a alone between IN and OUT, with its NWell on VDD and the ports IN OUT CA CAN VDD VSS.

Devices
-------

TG a is kt_tgate and TG b is kt_tgate_b, each of the specified sizes (24/18 µm at 0.13 µm and 9 µm NMOS at 0.13 µm with 12 µm PMOS at 0.25 µm by default). A device is split into as few fingers as keep each within 3 µm. In studies/fingers.sh (output in studies/fingers.txt, unextracted devices, the first 6/12 µm switch), a T-switch with the 6 µm NMOS in one, two and four fingers reaches 2831, 3202 and 3524 Ω at ss_hot, so narrow fingers cost on-resistance. TG s and both gates of the well switch are kt_tgate_min, 0.15/0.13 µm with one finger.

Every gate carries its own p+ tap beside the NMOS and an n+ tap in its PMOS's NWell. That NWell is the gate's port W, a net of its own, and the ring generator keeps it 1.8 µm from any NWell ring on VDD (rule NW.b1). Each tap is contacted at no more than the tap pitch. The ring style of the specification then surrounds each gate group: a p+ ring tied to VSS, an NWell ring with n+ tap tied to VDD, or both with the p+ ring inside. The tap pitch is limited to 12 µm because the kit allows tap diffusion to extend at most 6 µm beyond a contact (rule LU.d).

Two Metal3 lines run above the rings. The lower one joins the NWells of TG b and TG s to the GUARD bus, and the upper one, the well line, joins TG a's NWell to the switched side of the well switch. The well switch's own NWells and its supply side rise to the VDD rail on Metal2.

The control tracks pass under the OUT and GUARD buses on Metal2, beneath a Metal3 plate that a row of Via2 cuts ties to the VSS rail. The well line moves between GUARD and VDD at every channel change, so it too drops to Metal2 under the buses, beneath a second Metal3 plate. That plate is tied to the first by a Metal3 strip east of the GUARD bus, because the rail above it is VDD. The mid node is labelled MID and the well line WELL (label purpose only, no pin), so that the shield checker judges both in the channel and in every tile of a stack.

Measured figures
----------------

The figures below come from benches/channel.sp (written by benches/make_benches.py), run by ``signoff run signoff/obs8.toml`` on the extracted (RC) kt_channel of specs/obs8.yaml on 2026-12-24, in the run before the commit that added this page. GUARD, VGH and VGL come from behavioural sources in the bench, at both ends of the Vd window and both signs of the guard error table, as doc/switch.rst describes. On-resistance is read small-signal from two instances held 1 mV above and below the input, so DC leakage cancels. The leakage is the current at OUT of one off channel, with OUT swept from 0 to VDD in 50 mV steps and VDD itself and the input at VSS and at VDD, worst magnitude.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - on-resistance, worst over 0 to 1.2 V (Ω)
     - 1430
     - 1758
     - 1078
   * - on-resistance at 0.6 V (Ω)
     - 786
     - 1758
     - 443
   * - off leakage at OUT, worst (nA)
     - 0.0078
     - 0.317
     - 0.0072
   * - off leakage at OUT with OUT at 0 V (nA)
     - 0.0078
     - 0.042
     - 0.0072

The corners run at their own temperatures (27 °C, 125 °C and −40 °C), so the ss_hot leakage is a 125 °C figure. The specification's leakage rows apply at 27 °C.

Comparisons
-----------

A second simulation of the unextracted schematic (tests/cases/channel_point.sp, run by tests/after_signoff) uses operating points instead of sweeps. At tt and 0.6 V, where VGH and VGL sit at the rails, it gives 729 Ω for the channel, 207 Ω for TG a alone and 522 Ω for TG b alone, whose sum the channel equals within 0.9 %. The extracted channel's figure at 0.6 V (786 Ω) is the worst over both signs of a 50 mV guard error, which moves the wells and the gate levels, so it lies 8 % above the schematic point at zero error. tests/after_signoff compares the extracted worst on-resistance with the switch study's design point, doc/switch.rst gives the figures.

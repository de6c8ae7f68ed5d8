Gate rails
==========

kt_rails generates the on levels of the series gates, VGH = min(VDD, GUARD + Vd) and VGL = max(VSS, GUARD − Vd), for every channel of a stack. It sits below the channel stack of every kt_muxN, takes GUARD from the stack's bus and is biased by 1 µA into IBIAS. Only the selected channel is on, so one cell serves the whole stack, and its static load is the gate current of the on devices.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Description
   * - GUARD
     - Metal3, top edge
     - the guard, 0 to VDD
   * - VGH, VGL
     - Metal3, bottom edge
     - the rails
   * - IBIAS
     - Metal3, bottom edge
     - 1 µA into the cell
   * - VDD, VSS
     - Metal2, west edge
     - supply and substrate

Circuit
-------

Each rail is GUARD shifted by two diode-connected PMOS in series, each in an NWell of its own source, so that neither has body effect.

.. list-table::
   :header-rows: 1

   * - Device
     - Drain and gate
     - Source and well
     - Size
   * - xh1
     - H1
     - VGH
     - 1 / 3.6 µm
   * - xh2
     - GUARD
     - H1
     - 1 / 3.6 µm
   * - xl1
     - L1
     - GUARD
     - 1 / 3.6 µm
   * - xl2
     - VGL
     - L1
     - 1 / 3.6 µm
   * - kt_mirror_n
     - IBIAS (reference), PREF and VGL (outputs)
     - VSS
     - 20 reference units and two outputs of 2 units, 0.5 / 8 µm each
   * - kt_mirror_p
     - PREF (reference), VGH (output)
     - VDD
     - 2 and 2 units, 0.5 / 8 µm each
   * - xch, xcl
     - VGH, VGL (top plate)
     - VSS (bottom plate)
     - MIM, 30 × 53.3 µm, 2.4 pF each

kt_mirror_n divides IBIAS by its ratio of 10 and sinks 100 nA from VGL and 100 nA from the reference of kt_mirror_p, which sources 100 nA into VGH. The VGH current flows through xh1 and xh2 into GUARD, and the VGL current through xl1 and xl2 out of GUARD, so Vd is twice the source-gate voltage of one diode at 100 nA on both rails. When GUARD + Vd passes VDD the source of VGH runs out of headroom, its current falls and VGH settles at VDD. VGL clips at VSS on its sink in the same way. The mirrors use 8 µm units, since their outputs see the full swing of the rails and shorter units let the current, and with it Vd, move with GUARD.

The plan's prototype, two source followers from GUARD at 100 nA on each rail, was the starting point, and studies/rails_sizing.py (output in studies/rails_sizing.txt) compares it with the chains on schematic devices. The PMOS followers of VGH are flat over GUARD, but NMOS followers for VGL carry the body effect and their sink's headroom, so their Vd moves by 0.19 V over GUARD at ff and 27 °C for 1/1 µm devices and still by 0.13 V for 0.3/10 µm, against the 50 mV that the window leaves for everything. The chain of PMOS diodes on VGL has no body effect and moves by 23 mV. The diodes draw their current from GUARD, and the guard buffer must supply it (see Guard load).

Vd window
---------

The window of the switch drive needs Vd − abs(e) ≥ 0.65 V at ss_hot and ff_cold and Vd + abs(e) ≤ 0.8 V at ff, 1.32 V and 27 °C over the unclipped range of GUARD, with abs(e) = 50 mV away from the supplies, so Vd must lie from 0.70 to 0.75 V at those corners. A source-gate voltage falls with temperature and with fast process, and the three corners place ff at 27 °C lowest. The diode length sets the level. The study gives, for the lengths tried on schematic devices:

.. list-table::
   :header-rows: 1

   * - Diodes (µm)
     - smallest Vd at ss_hot (V)
     - smallest Vd at ff_cold (V)
     - largest Vd at ff, 27 °C (V)
   * - 1 / 3.0
     - 0.747
     - 0.739
     - 0.707
   * - 1 / 3.6
     - 0.769
     - 0.755
     - 0.727
   * - 1 / 4.0
     - 0.786
     - 0.764
     - 0.740

1 / 3.6 µm leaves 55 mV at the low end and 23 mV at the high end. The high end also carries the leakage row under mismatch. The design review (DR16) found 16 mV left there in the worst of 40 mismatch samples and 1.9 mV with IBIAS 20 % high, so IBIAS must be held within 10 % of 1 µA. A mirror ratio of 12 would centre Vd lower but slow the settling by a fifth, and was not taken.

Vd is read where a rail lies at least 0.1 V inside the supplies. Between that range and the clip lies a knee, in which the source or sink of the rail loses its headroom and its current falls, so the rail sits up to about 50 mV from the supply when GUARD ∓ Vd just reaches it. It comes within 10 mV of the supply once GUARD has passed that point by 95 to 207 mV. The switch sees the knee as a slightly lower gate drive near mid-rail, and the ron row measures it with the rails in place.

Decoupling and settling
-----------------------

A channel change moves about 150 fC onto or off each rail: the new channel's NMOS gates go to VGH and its PMOS gates to VGL, and TG b of the old channel moves from one rail to the other. The gate load of a 16-channel stack is about 0.55 pF on VGH, and 2.4 pF on each rail, about four times that load, keeps the step of a channel change to 51 to 64 mV (design review DR19), where up to 0.9 V would be seen without it. Each rail moves in one direction through its diodes, which conduct exponentially, and in the other only by the 100 nA of its mirror. After a full-range GUARD step the slow rail therefore slews at 100 nA into the decap and the gate load, about VDD − Vd = 0.39 V in 10 µs at tt. tests/after_signoff compares the settling time with C ΔV / I from the decap and a simulated gate load.

While the slow rail settles, the off TG b of the other channels are held at a stale level. The design review (DR14) found that at ff they turn on for several µs after a full-range change and let the guard's error reach OUT. The decoder's gate drivers should hold them at the supplies for that time, and do not yet (design review DR24).

Guard load
----------

With GUARD near VSS, VGL is clipped and the diodes of VGH push about 115 nA into GUARD at tt. Near VDD the diodes of VGL draw about as much from it. The largest figure is 122 nA, at ff_cold. The bench reads the rails' own current, apart from the leakage of its load channels into GUARD. Between the two both rails are clipped and the current is small. kt_guard must source and sink this current within the 2 mV of the error table near the supplies (design review DR17).

Layout
------

kt_rails is 64.7 µm wide and 54.5 µm high. The two mirrors and the ring of diodes sit in a row along the bottom, each inside its own guard ring, with a routing channel and the supply lines above them. Each diode has its own NWell and n+ tap on its source, 1.8 µm from the next. The two MIM capacitors cover the whole cell, with their Metal5 bottom plates on VSS over the devices. kt_mirror draws its units turned by 90 degrees, so that the 8 µm gates run vertically, in two rows of which the second is the first reversed, with dummies at the row ends and the source tap between the rows.

The compiler places kt_rails 4 µm below tile 0 of the stack. The GUARD bus continues down into the gap and across to the rails' GUARD pin, and the VDD and VSS spines run down to the rails' supply pins. VGH, VGL and IBIAS are block pins of kt_muxN. The rails and the IBIAS reference node also run up the decoder's corridor to every kt_slice, whose gate drivers switch between them and whose starved devices take their gate from the reference (doc/decoder.rst).

Measured
--------

benches/rails.sp (written by benches/make_benches.py) holds the extracted kt_rails and eight extracted kt_channel instances as its gate load, one on and seven off. GUARD is an ideal source, swept from 0 to VDD in 10 mV steps and then stepped from 0 to VDD and back. The supply current excludes IBIAS. The figures come from a whole ``signoff run signoff/obs8.toml`` of 2026-12-24 on commit 62c9b29, which runs the bench at the three corners and at ff_cold's process and supply at 27 °C.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ff, 27 °C
   * - Vd of VGH, smallest to largest (V)
     - 0.814 to 0.826
     - 0.777 to 0.805
     - 0.774 to 0.781
     - 0.714 to 0.727
   * - Vd of VGL, smallest to largest (V)
     - 0.799 to 0.815
     - 0.769 to 0.792
     - 0.755 to 0.772
     - 0.696 to 0.718
   * - VDD − VGH at GUARD = VDD (mV)
     - 0.007
     - 0.007
     - 0.009
     - 0.010
   * - VGL at GUARD = VSS (mV)
     - 0.036
     - 0.036
     - 0.037
     - 0.037
   * - knee of VGH, VGL (mV)
     - 47, 38
     - 52, 46
     - 42, 33
     - 48, 39
   * - clip depth of VGH, VGL (mV)
     - 154, 129
     - 207, 179
     - 124, 95
     - 154, 126
   * - settling after a full-range GUARD step (µs)
     - 10.3
     - 10.7
     - 12.3
     - 13.7
   * - supply current (nA)
     - 231
     - 223
     - 244
     - 244
   * - largest current into or out of GUARD (nA)
     - 115
     - 111
     - 122
     - 122

The window holds. The smallest Vd at ss_hot and ff_cold is 0.774 V on VGH and 0.755 V on VGL, and the largest at ff and 27 °C is 0.727 V, on VGH. tests/after_signoff compares Vd at tt with twice the source-gate voltage of one diode at 100 nA (0.809 V on schematic devices) and the settling time with C ΔV / I. The slow-cold crossing and the other crossings are in doc/crossings.rst.

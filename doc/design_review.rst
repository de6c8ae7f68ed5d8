Design review findings
======================

The design review of the architecture raised ten findings before any cell was drawn, and the review of the switch drive three more (DR11 to DR13). Each is listed with the fix taken into the design and the test or run that now covers it. Where the covering test belongs to a part that is not built yet, the table says "not yet covered".

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Leakage at ss, 1.08 V, with OUT at 1.2 V: GUARD clips at VDD and eight off PMOS leak about 4 nA. The charge injection row drifts the same way.
     - high
     - Guarded range 0 to VDD for the leakage and charge injection benches, Ron from 0 to 1.2 V measured small-signal so that DC leakage cancels, and the loss above VDD printed in its own row.
     - Ron small-signal with two offsets (plus and minus 1 mV) from 0 to 1.2 V in benches/channel.sp (row channel_ron) and benches/ron.sp on kt_mux8 (row ron). The leakage_above_vdd row and the qinj bench: not yet covered.
   * - DR2
     - Leakage at ff, 1.32 V, with a guard error of 5 mV near a rail or GUARD on VSS while OUT is at 0.2 V. A bench at 0, 0.6 and 1.2 V alone misses it.
     - high
     - Guard error table of 2 mV within 0.1 V of a rail. The leakage benches sweep OUT in 50 mV steps.
     - benches/channel.sp and benches/mux_leakage.sp sweep OUT from 0 to VDD in 50 mV steps with GUARD at OUT plus and minus the guard error table's bound, rows channel_leakage and mux_leakage. The guard buffer bench and the leakage_mc row: not yet covered.
   * - DR3
     - The leakage budget counted only the seven off TG b. The selected channel's TG s, junctions, gate tunnelling, the guard input and the pad diodes also reach OUT.
     - high
     - Every path is budgeted. TG s is a minimum-size gate. The TG b PMOS length stays a design variable.
     - TG s is drawn at 0.15/0.13 µm in kt_channel. benches/mux_leakage.sp measures kt_mux8 with the selected input open (stretch row mux_leakage). The first switch drew 3.39 nA at ff and 1.32 V through its on gates' tunnelling, against the plan's estimate of about 1 pA. The guard-referenced switch drive brings it to 0.680 nA (doc/switch.rst). The leakage bench through the pad: not yet covered.
   * - DR4
     - The kit's LVS deck orders ESD terminals differently from the ngspice subcircuits, so the pad's own extraction could fail the match or simulate a forward diode across the supply.
     - high
     - A test extracts one up and one down finger with labelled nets, requires signoff's match, and requires a copy with two pins swapped to fail.
     - Not yet covered.
   * - DR5
     - A datasheet built from signoff's figures can never equal a committed copy under the rebuilt check, because signoff empties its folder at every run.
     - high
     - The datasheet is written after the signoff run and is not under the rebuilt check. The LEF stays under it.
     - Not yet covered.
   * - DR6
     - Bandwidth at ss_hot with the package pin chosen by C1 alone. The pin with the largest C1 + C2 holds 5.30 pF.
     - medium
     - The bandwidth bench uses the pin row with the largest C1 + C2, and the path to PAD may hold at most 4.08 kΩ.
     - Not yet covered.
   * - DR7
     - Clamp at -40 °C leaves 2.8 Ω for wiring with four fingers, and the halved-finger fault is caught by about 8 mV.
     - medium
     - 1.5 Ω allowed from PAD through the fingers to VDD, extraction with wire resistance, the clamp bench with EN low and inputs open, and the esd_half fault listed as a miss if it does not fail clearly.
     - Not yet covered.
   * - DR8
     - CI on a 2-core machine with the 40-sample spread row on the full Ron bench, and without transients and extraction in the time split.
     - medium
     - The spread row has its own short bench, benches use dc sweeps, and each bench is timed on one core in the CI budget table.
     - doc/ci_budget.rst, with benches/channel.sp timed on one core and using dc sweeps only. The spread bench: not yet covered.
   * - DR9
     - The slow-cold crossing (ss, -40 °C, 1.08 V) mended by wider devices, which break the leakage and charge injection rows.
     - medium
     - A switched PMOS well and then a bootstrapped gate are tried, or the crossing is listed with its best figure after three recorded attempts.
     - Following wells (TG a's switched, TG b's and TG s's on GUARD) in kt_channel. studies/switch_drive.py gives 28857 Ω with wells on VDD and 8787 Ω with following wells at 6/12 µm, and 4819 Ω at the chosen sizes. studies/crossings.sh gives 4873 Ω on the extracted kt_mux8 (doc/crossings.rst). No bootstrapped gate was needed.
   * - DR10
     - Charge injection at ff_cold when TG a and TG b open together, and an address change that briefly turns two channels on.
     - medium
     - TG b opens first, then TG a, then TG s closes, and turn-on runs in reverse. Every decoder slice turns off fast and on after a delay longer than the address skew.
     - kt_channel has separate true and complement controls for TG a, TG b and TG s (CA, CAN, CB, CBN, CS, CSN), so that the decoder can sequence them. The decoder timing bench and the qinj bench: not yet covered.
   * - DR11
     - Ron at ss_hot with guard-referenced gate levels and a guard error of 0.2 V away from the rails: 8.4 kΩ at an input of 0.63 V with Vd = 0.65 V.
     - high
     - Guard error held to 50 mV away from the rails, and the Vd window held over the whole range with the error included: Vd − abs(e) at least 0.65 V at ss_hot and ff_cold, Vd + abs(e) at most 0.8 V at ff and 27 °C.
     - benches/channel.sp, ron.sp, isolation.sp and mux_leakage.sp run both signs of the error table at both ends of the window (rows ron_vdlow, ron_vdhigh, isolation_vdlow, isolation_vdhigh, mux_leakage_vdlow, mux_leakage_vdhigh), and studies/switch_drive.py sweeps Vd from 0.6 to 0.85 V (doc/switch.rst). The rails bench over GUARD and the guard bench: not yet covered.
   * - DR12
     - Leakage at ff, 1.32 V, 27 °C with OUT at VDD and GUARD 2 mV below it: seven off TG b with Vgs = 0 draw 0.875 nA.
     - high
     - A deliberate positive guard offset near VDD, or TG b's off current near VDD cut far enough that the harmful sign fits.
     - TG b's PMOS at 0.25 µm and its off levels at VGL and VGH, chosen by studies/switch_drive.py, which reports the case for every point. The extracted kt_mux8 draws 0.642 nA in that case at ff and 27 °C (row mux_leakage_guard_below), inside the 0.8 nA target. The guard bench near VDD: not yet covered.
   * - DR13
     - A turn-on from IN3 = 0.05 V to IN4 = 1.1 V that moves TG a's well to GUARD before GUARD has settled forward-biases TG a's input-side junction, and OUT outrunning GUARD forward-biases every TG b junction.
     - medium
     - TG a and TG b close with TG a's well on VDD, the well moves to GUARD after the guard has settled, and TG b closes slowly enough that OUT follows at the guard's slew rate. A transient bench reports every p+ to NWell forward bias.
     - kt_channel has a well switch with its own controls (CW, CWN) beside the gate controls, so that the decoder can sequence the well apart from the gates. The decoder, gate drivers and transient bench: not yet covered.

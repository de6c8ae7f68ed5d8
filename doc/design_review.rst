Design review findings
======================

The design review of the architecture raised ten findings before any cell was drawn. Each is listed with the fix taken into the design and the test or run that now covers it. Where the covering test belongs to a part that is not built yet, the table says "not yet covered".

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
     - benches/channel.sp sweeps OUT from 0 to VDD in 50 mV steps with GUARD at OUT plus and minus 2 mV, row channel_leakage. The guard buffer bench and the leakage_mc row: not yet covered.
   * - DR3
     - The leakage budget counted only the seven off TG b. The selected channel's TG s, junctions, gate tunnelling, the guard input and the pad diodes also reach OUT.
     - high
     - Every path is budgeted. TG s is a minimum-size gate. The TG b PMOS length stays a design variable.
     - TG s is drawn at 0.15/0.13 µm in kt_channel. benches/mux_leakage.sp measures kt_mux8 with the selected input open (stretch row mux_leakage) and shows that the on gates' tunnelling, not the off channels, sets the figure: 3.39 nA at ff and 1.32 V, against the plan's estimate of about 1 pA (doc/mux.rst). The leakage bench through the pad: not yet covered.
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
     - Not yet covered.
   * - DR10
     - Charge injection at ff_cold when TG a and TG b open together, and an address change that briefly turns two channels on.
     - medium
     - TG b opens first, then TG a, then TG s closes, and turn-on runs in reverse. Every decoder slice turns off fast and on after a delay longer than the address skew.
     - kt_channel has separate true and complement controls for TG a, TG b and TG s (CA, CAN, CB, CBN, CS, CSN), so that the decoder can sequence them. The decoder timing bench and the qinj bench: not yet covered.

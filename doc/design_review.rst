Design review findings
======================

The design review of the architecture raised ten findings before any cell was drawn, and the review of the switch drive three more (DR11 to DR13). The review of the gate rails before their layout raised eight more (DR14 to DR21), listed under Gate rails. The decoder's design and its first simulations raised three more (DR22 to DR24), listed under Decoder with DR43 from the crossings. The review of the tree at commit 6ff17f8 raised six more (DR25 to DR30), listed under its own heading, and the review of the guard buffer before its layout ten more (DR31 to DR40), with DR41 and DR42 from the guard's own studies, listed under Guard buffer. Each is listed with the fix taken into the design and the test or run that now covers it. Where the covering test belongs to a part that is not built yet, the table says "not yet covered".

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
     - benches/channel.sp and benches/mux_leakage.sp sweep OUT from 0 to VDD in 50 mV steps with GUARD at OUT plus and minus the guard error table's bound, rows channel_leakage and mux_leakage. benches/guard.sp holds the extracted kt_guard to the error table over OUT from 0 to VDD − 1 mV with the DC load either way, on 1 mV steps near each rail, at every corner and in ten mismatch samples at tt (rows guard_error_low_min to guard_error_mid_max and their _mc rows, doc/guard.rst, Bench). The leakage_mc row and the leakage benches on kt_guard: not yet covered.
   * - DR3
     - The leakage budget counted only the seven off TG b. The selected channel's TG s, junctions, gate tunnelling, the guard input and the pad diodes also reach OUT.
     - high
     - Every path is budgeted. TG s is a minimum-size gate. The TG b PMOS length stays a design variable.
     - TG s is drawn at 0.15/0.13 µm in kt_channel. benches/mux_leakage.sp measures kt_mux8 with the selected input open (stretch row mux_leakage). The first switch drew 3.39 nA at ff and 1.32 V through its on gates' tunnelling, against the plan's estimate of about 1 pA. The guard-referenced switch drive brings it to 0.680 nA with behavioural rails at the high end of the Vd window (doc/switch.rst) and to 0.523 nA with kt_rails and the decoder (doc/mux.rst). The leakage bench through the pad: not yet covered.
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
     - kt_slice sequences every channel from taps of its decoded select (doc/decoder.rst). benches/decoder.sp prints the delay of every step after both edges of EN and flags their order (rows decoder_order_off and decoder_order_on), and counts the channels whose two series gates conduct at once over address changes with 2 ns of skew between bits, through codes 7, 1 and 3 (row decoder_overlap). benches/qinj.sp prints the step after both edges of EN and after a channel change at inputs of VSS, VDD/2 and VDD (row qinj), and tests/after_signoff compares one edge with a hand calculation and a second simulation. The skew tolerance rests on TG a's slow ramp rather than on a delay before every step (see DR22).
   * - DR11
     - Ron at ss_hot with guard-referenced gate levels and a guard error of 0.2 V away from the rails: 8.4 kΩ at an input of 0.63 V with Vd = 0.65 V.
     - high
     - Guard error held to 50 mV away from the rails, and the Vd window held over the whole range with the error included: Vd − abs(e) at least 0.65 V at ss_hot and ff_cold, Vd + abs(e) at most 0.8 V at ff and 27 °C.
     - benches/channel.sp runs both signs of the error table at both ends of the window, and studies/switch_drive.py sweeps Vd from 0.6 to 0.85 V (doc/switch.rst). benches/rails.sp sweeps GUARD over kt_rails and prints the smallest and largest Vd of each rail (rows rails_vgh_window_low, rails_vgl_window_low, rails_vgh_window_high, rails_vgl_window_high), and benches/ron.sp, isolation.sp and mux_leakage.sp run kt_mux8 on its own kt_rails at both signs of the error table (doc/rails.rst). benches/guard.sp holds kt_guard to 50 mV away from the rails with the DC load either way (rows guard_error_mid_min and guard_error_mid_max, −0.21 to 1.09 mV).
   * - DR12
     - Leakage at ff, 1.32 V, 27 °C with OUT at VDD and GUARD 2 mV below it: seven off TG b with Vgs = 0 draw 0.875 nA.
     - high
     - A deliberate positive guard offset near VDD, or TG b's off current near VDD cut far enough that the harmful sign fits.
     - TG b's PMOS at 0.25 µm and its off levels at VGL and VGH, chosen by studies/switch_drive.py, which reports the case for every point. The extracted kt_mux8 draws 0.642 nA in that case at ff and 27 °C (row mux_leakage_guard_below), inside the 0.8 nA target. benches/guard.sp holds kt_guard's error from VDD − 0.1 V to VDD − 1 mV at 0 to 2 mV with the load either way (rows guard_error_high_min and guard_error_high_max, and their _mc rows at tt). The point OUT = VDD: not yet covered.
   * - DR13
     - A turn-on from IN3 = 0.05 V to IN4 = 1.1 V that moves TG a's well to GUARD before GUARD has settled forward-biases TG a's input-side junction, and OUT outrunning GUARD forward-biases every TG b junction.
     - medium
     - TG a and TG b close with TG a's well on VDD, the well moves to GUARD after the guard has settled, and TG b closes slowly enough that OUT follows at the guard's slew rate. A transient bench reports every p+ to NWell forward bias.
     - kt_slice moves TG a's well to GUARD only after its timer, and OUT follows TG a's slowly ramped PMOS gate instead of a slowly closed TG b (see DR22). benches/decoder.sp changes channels between inputs at VSS and VDD with 7.8 pF on OUT and GUARD slewing at 2 V/µs, and prints the worst forward bias over every p+ to NWell junction of the switches (row decoder_forward_bias) and the charge drawn from the new input (row decoder_charge).

Gate rails
----------

The review of kt_rails before layout ran studies/rails_review.py (output in studies/rails_review.txt) on the unextracted kt_rails of specs/obs8.yaml with the kit's models and ideal sources for GUARD and IBIAS. It sweeps GUARD at fourteen combinations of process, supply and temperature with IBIAS at 0, 0.8, 1 and 1.2 µA, runs 40 mismatch samples at ss_hot, ff_cold and ff at 27 °C, ramps VDD up and down, steps GUARD over the full range, moves 150 fC onto and off each rail, changes channels on the design point's switches and measures the design point's on-resistance with the gates driven by kt_rails. The whole run takes about two and a half minutes with six ngspice runs at a time. The gate load of eight channels is taken as a capacitor equal to its largest small-signal gate capacitance over bias, 0.275 to 0.317 pF on VGH and 0.155 to 0.175 pF on VGL, which settles 1.3 to 2.4 µs slower than the devices themselves and so errs on the slow side. The review raised eight findings (DR14 to DR21).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR14
     - A full-range channel change at ff. After GUARD steps between 0 and 1.2 V the rail that only the 100 nA mirror can move takes 10.4 to 15.4 µs at tt, ss_hot and ff to come within 10 mV, where C ΔV / I gives 8.0 to 16.1 µs, and for that time the gates of the seven off TG b sit up to 0.48 V on the wrong side of their channel at ff and 27 °C. They turn on, and the guard buffer drives OUT through TG s and TG b with its own error. With a 10 kΩ source OUT is off by 47 mV at 2 µs and 12.6 mV at 5 µs after the rising edge, and with 100 kΩ by up to 146 mV at 2 µs and 22.0 mV at 5 µs. Ideal rails leave 0.1 mV or less after 2 µs. ff_cold leaves 15.7 mV at 2 µs with 10 kΩ, tt and ss_hot 1.7 mV or less. No row of the specification covers the settling after a channel change, and the observed node takes the disturbance.
     - high
     - Hold the off TG b at VSS and VDD for a settling window after every channel change, at least 20 µs at ff and 27 °C, and move them to VGL and VGH afterwards, or give kt_rails a slew current in its slow direction that the decoder enables for that window. The specification gains a settling time after a channel change.
     - Not yet covered. A transient bench steps the selected input from 0 to 1.2 V and back through 10 kΩ and 100 kΩ into 2 pF with kt_rails driving kt_mux8 and GUARD at OUT plus and minus the error table, and prints OUT's error at 2, 5 and 10 µs beside a copy with ideal rails, at ff_cold and at ff and 27 °C. studies/rails_review.py runs this on the unextracted switches.
   * - DR15
     - The knee between the unclipped range and the clip. There VGH is neither at GUARD + 0.65 V + abs(e) nor within 10 mV of VDD. At ss_hot it falls 24.0 mV short at GUARD = 0.37 V and VGL 21.1 mV at 0.71 V, at ff_cold 12.5 mV, and in the worst of 40 mismatch samples with IBIAS at 0.8 µA 30.6 mV. Near VDD the mirror's output PMOS leaves saturation, its current falls and the diodes' drop with it. With the gates driven by kt_rails the design point's worst on-resistance at ss_hot is 1875 Ω at an input of 0.60 V, against 1713 Ω with ideal rails at the window's low end, and 1906 Ω with IBIAS at 0.8 µA.
     - medium
     - Judge the rails by the on-resistance they give and not by the rail levels inside the knee, since a mirror in weak inversion needs about four thermal voltages of headroom for its full current. The Vd window in Switch drive then requires the on-resistance rows to hold with kt_rails in place of the behavioural rails.
     - benches/ron.sp runs kt_mux8 on its own extracted kt_rails at every corner (row ron, 1930 Ω at ss_hot), studies/crossings.sh at the crossings, and benches/rails.sp prints the knee and how far GUARD must pass it before the rail is within 10 mV (rows rails_vgh_knee, rails_vgl_knee, rails_vgh_clip_depth, rails_vgl_clip_depth, doc/rails.rst). IBIAS at 0.8 µA: not yet covered.
   * - DR16
     - The window's high end at ff and 27 °C. Vd + abs(e) stays 23.0 mV inside 0.8 V with IBIAS at 1 µA, 1.9 mV with IBIAS at 1.2 µA and 16.0 mV in the worst of 40 mismatch samples. The same samples with IBIAS at 1.2 µA exceed it by 5.2 mV. The low end keeps 28 mV at ff_cold in the worst sample with IBIAS at 0.8 µA, so Vd sits high in the window.
     - medium
     - Centre Vd lower with a mirror ratio of 12, which gives 83 nA in each rail. The study's trial with that ratio keeps 14.9 mV at the high end in the worst sample with IBIAS at 1.2 µA, and Vd at least 11 mV above 0.7 V at ff_cold and 14 mV at ss_hot in the worst samples with IBIAS at 0.8 µA. The knee of DR15 deepens by about 4 mV. Otherwise the specification holds IBIAS within 10 %.
     - benches/rails.sp prints both ends of the window at nominal IBIAS without mismatch (rows rails_vgh_window_low and the like). The mirror ratio was left at 10, since 12 slows the settling of DR14 by a fifth, and doc/rails.rst asks for IBIAS within 10 %. IBIAS at 0.8 and 1.2 µA and mismatch samples in the rails bench: not yet covered.
   * - DR17
     - The load that the rails put on the guard buffer. At GUARD = 0 the buffer sinks 103 to 125 nA and at GUARD = VDD it sources 91 to 120 nA over the fourteen sweeps, 144 and 135 nA with IBIAS at 1.2 µA, exactly where the error table allows only 2 mV. A full-range GUARD step moves 0.73 to 2.11 pC through the GUARD pin with peaks of 1.8 to 3.6 µA. Small-signal, the rails load GUARD with 2.2 to 2.7 pF below 10 kHz near the rails, behind at least 0.86 MΩ at 1 MHz, and with at most 0.13 pF mid-range.
     - medium
     - Take these figures into the requirements of kt_guard. Its output stage must source and sink 150 nA at the rails within 2 mV, an output resistance of at most 13 kΩ there, and absorb 2.1 pC per full-range step.
     - benches/guard.sp runs the extracted kt_guard with its DC load, 10 times seven channels plus 150 nA for kt_rails, sinking and sourcing over OUT from 0 to VDD − 1 mV, and benches/guard_step.sp steps it over the full range with kt_rails and eight kt_channel as its load (rows guard_settle_rise to guard_slew_fall, doc/guard.rst, Bench). The output resistance at the rails and the charge per step are not printed.
   * - DR18
     - ff when hot. The window's low end is specified only at ss_hot and ff_cold, and the rails sit below it at ff, 1.08 V, 125 °C (Vd from 0.568 to 0.606 V) and at ff, 1.32 V, 85 °C (0.625 to 0.663 V). The on-resistance with kt_rails at ff, 1.08 V, 125 °C is 1496 Ω and passes. The leakage at 85 °C is run with Vd at the window's ends, from 0.652 V up, while the rails give as little as 0.625 V there, and a gate at VGL is only Vd below the channel.
     - low
     - Add ff at 85 °C and at 125 °C to the rails' table with the Vd that kt_rails gives, and run the leakage_hot row at that Vd or with kt_rails.
     - Not yet covered. The leakage bench at 85 °C with kt_rails driving the gates, or with behavioural rails at the Vd of the rails bench at that corner.
   * - DR19
     - 150 fC moved by a channel change. With the 2.4 pF decap, which is about eight times the VGH load of eight channels, a rail moves by 50.6 to 63.7 mV and comes back within 10 mV in at most 8.2 µs. A change draws charge off VGH and pushes it onto VGL, and both shrink Vd. At ff_cold Vd − abs(e) dips to 0.654 V on VGL, and to 0.634 V with IBIAS at 0.8 µA. Without the decap the rails move by 0.42 to 0.92 V and VGL rises above GUARD, so the decap is needed.
     - low
     - Keep the 2.4 pF and state the window as a static limit, since the dip lasts a few µs and the on-resistance at ff_cold is 809 Ω with kt_rails. If the dip matters, a larger decap shrinks it in proportion and slows the settling of DR14 in the same proportion.
     - Not yet covered. A rails bench draws 150 fC off VGH and pushes it onto VGL at ff_cold and ss_hot with IBIAS at 0.8 µA and prints the worst Vd − abs(e) and the recovery time. benches/rails.sp prints the settling after a full-range GUARD step (row rails_settle).
   * - DR20
     - Start-up and power-down. With VDD ramping in 1 µs the rails need 19.3 to 30.7 µs after VDD has arrived to settle within 10 mV, and with GUARD following VDD the drain of xh2 (GUARD) forward-biases its NWell by 0.645 V at ff_cold while GUARD supplies 1.37 µA. A 100 µs ramp settles within 4.7 µs with at most 0.22 V of forward bias. Powering down in 1 µs leaves VGH up to 0.64 V above VDD on the mirror's drain junction.
     - low
     - The decoder keeps every channel off for 40 µs after its power-on reset, or until a rails-ready flag. No change to kt_rails.
     - Not yet covered. A start-up bench ramps VDD in 1 µs with GUARD at VSS and following VDD, and prints the settling time and the largest forward bias of each junction.
   * - DR21
     - IBIAS missing. Vd collapses to 0.27 to 0.36 V, so the selected channel is nearly open and the off TG b gates sit only about 0.3 V beyond their channel. TG a, whose gates stay on VSS and VDD, still isolates every off input, and no junction is forward-biased.
     - low
     - The datasheet states that the multiplexer needs IBIAS. A bias-present flag is optional.
     - Not yet covered. A rails bench row with IBIAS at 0 prints Vd at each end and mid-range.

These cases passed. The clip at the ends holds within 0.1 mV at every corner, with VGH at VDD when GUARD is at VDD and VGL at VSS when GUARD is at VSS. At the slow-cold crossing Vd lies from 0.953 to 0.977 V and the on-resistance with kt_rails is 4824 Ω, against 4819 Ω with ideal rails. VDD at 1.08 and 1.32 V moves Vd by at most 11 mV and otherwise moves only the clip edge. The voltage at IBIAS stays at or below 0.327 V. Under mismatch the GUARD current at mid-range lies from −1.4 to 3.8 nA. No rail junction is forward-biased by more than 0.241 V in the GUARD steps. kt_rails draws 211 to 250 nA from VDD besides the 1 µA of IBIAS.

These cases were not run in the review. The extracted kt_rails, which was not drawn then and which benches/rails.sp now runs, the real guard buffer, decoder and gate drivers, for which ideal steps and charge pulses stand in, the leakage benches with kt_rails, the global statistical sections and the sf and fs corners, mismatch of the MIM capacitors, ripple on VDD, and the fixes proposed above other than the mirror ratio of 12.

Decoder
-------

These findings came from the schematic simulations of the decoder slice with kt_channel and kt_rails (studies/slice_ramp.py), from the shield checker's control-crossing rule and from reading the plan's sequence against the switch's wells.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR22
     - The plan's turn-on, TG a closed before a slowly closing TG b. The mid node then sits at the new input while GUARD holds the old level, and the mid-side junctions of TG b and TG s, in wells on GUARD, are forward-biased by up to VDD. With TG b closed first and TG a's PMOS gate ramped by one 0.15/12 µm starved device, OUT still rose at 3.55 V/µs at ff_cold and a junction reached 0.52 V.
     - high
     - TG b closes first, while the mid node and OUT both sit at GUARD. TG a's PMOS gate falls through a chain of four starved devices, so that OUT rises at about 1 V/µs, and TG a's NMOS and well follow a timer on the same current. The skew tolerance then rests on TG a's ramp, which needs hundreds of nanoseconds before it conducts.
     - studies/slice_ramp.py compares one, two and four devices (0.52, 0.19 and 0.063 V at ff_cold). benches/decoder.sp prints the forward bias on the extracted stack (row decoder_forward_bias) and the overlap over skewed address changes (row decoder_overlap).
   * - DR23
     - TG a's well line, a Metal3 wire that the well switch moves between GUARD and VDD at every channel change, crosses OUT and GUARD in every kt_channel with no plate between. It carries no label, so the shield checker's control-crossing rule does not see it.
     - low
     - Fixed after the review of the tree at 6ff17f8 (DR26). The well line passes under the OUT and GUARD buses on Metal2, beneath a VSS plate on Metal3 that is tied to the control tracks' plate by a Metal3 strip east of the GUARD bus. The line is labelled WELL, and the shield checker judges it as a control net.
     - tests/test_shields.py deletes the well line's plate in one tile of kt_mux2 and requires two findings. ``make shields`` judges every tile's WELL in each build.
   * - DR24
     - DR14 asks the drivers to hold the off TG b at VSS and VDD while the rails settle after a channel change. The slice's TG b drivers swing between VGL and VGH at every time, so for the rails' 10 to 15 µs of settling the off TG b of the other channels sit at stale levels.
     - high
     - Not fixed. A settling window needs a signal common to the stack that starts at every change and lasts about 20 µs, which the slices do not yet share.
     - Not yet covered. benches/decoder.sp does not read OUT's error during the settling.
   * - DR43
     - At ff and 125 °C no channel turned on: pull-ups of CAN and the timer node outleaked the starved chains.
     - high
     - CAN's pull-up sourced from PS (NAND of SEL, AP); timer pull-up 0.5/0.5 µm.
     - Rows ron_ff_hot, turn_on_order_on and turn_on_order_off.


Review of the tree at 6ff17f8
-----------------------------

A review of the tree at commit 6ff17f8 reran CI on a clean clone and read signoff's report, ran the turn-on edges of the extracted kt_mux8 with one source for each input, drew 40 breaking and 20 neutral mutants of kt_mux8's layout for the shield checker (seed 20261224), and read the specification reader, the decoder bench and the stack's extraction. It raised six findings (DR25 to DR30).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR25
     - benches/qinj.sp read the EN rising edge and the channel change as OUT less its input 8 µs later, against ideal input sources. That figure is near zero by construction, so the qinj row's worst edge rested on the falling edge alone. With one source for each input the review read up to 8.49 fC drawn from the new input at tt.
     - high
     - Every input has its own source, and all inputs of an instance sit at one level. Each turn-on is read over a fixed window from 10 ns before the edge to 9 µs after it, past the slice's last step at every corner: the charge drawn from the new input, the charge returned into the old one, and the largest OUT less its input times 1 pF. qinj.max_fc takes the worst of every edge, level and measure, with the input's DC share printed beside each charge and not taken off.
     - benches/qinj.sp (row qinj, stretch rows qinj_drawn, qinj_drawn_dc, qinj_peak, qinj_less_dc and qinj_on_step_high), tests/test_qinj_bench.py, and tests/after_signoff/test_qinj_figures.py, which compares the charge across TG a's last step at VDD with a hand calculation of its NMOS gate's overlap and fringe charge. The row now fails at ss_hot (28.52 fC with the slice of DR28, doc/decoder.rst), where TG a's well leaks into a low input and the floating mid node until the slice's last step, and stands in signoff/pending. A multiplexer that never conducts reads no charge in this bench (a listed strict xfail); benches/ron.sp catches it.
   * - DR26
     - The shield checker found nets from the top cell's own labels. kt_mux8's top carries none, so the block's control-crossing rule judged no control net, and 21 of 40 breaking mutants survived (a plate under the buses deleted, shrunk or cut from VSS in one tile). No mid node was labelled, and TG a's well line carried no label (DR23).
     - medium
     - Nets are extracted through the hierarchy and named by the labels of the outermost cell that labels them, so every tile's controls, mid node and well line are judged in the block with the tile named in the message. kt_channel labels MID and WELL as text without a pin, so LVS keeps its ports. The well line passes under the buses beneath a VSS plate. A switch cell's crossing of its own terminals on Metal1 and Metal2 (TG a's B strap over its body tap, the well switch's A strap over its fingers) is left out, because no plate fits between those metals, while a wire of the cell above that reaches past it is judged.
     - tests/test_shields.py edits one tile of the compiled kt_mux2: the control plate deleted, its VSS ties cut, the well line's plate deleted, the plate shrunk to half of OUT and to none of it, a labelled PAD wire over a row on Metal1 and on Metal3, and a CA wire across OUT. Each fails, and the block as built passes. ``make shields`` on kt_mux8 judges 17 rows, 11 sensitive nets, 8 mid nodes, 64 control nets and 8 well lines.
   * - DR27
     - A specification with only the user's keys was refused, since TG b's sizes and the rails block were required, and a bad value such as an ESD finger count of 0 was reported as a missing TG b key.
     - medium
     - TG b's sizes and the rails block are optional, each key taking the design value, and spec.json records every value used. A missing required key names its allowed range.
     - tests/test_spec.py refuses the short form with each bad value by that key's name with nothing written (through the reader, the command line and the Makefile's spec step). tests/cases/short.yaml, a four-channel stack in the short form, is built by ``make test``, passes the ring and shield checkers and is signed off for DRC and LVS.
   * - DR28
     - decoder_order_on accepted TG a's NMOS drive and the well's move to GUARD at the same instant. Both read 5.21975 µs at tt, because each step was the first sampled point past its threshold and the simulator crossed the timer's last edges in one 4 ns step, so a well that moved first would also have passed.
     - medium
     - Every step of both orders is timed at its threshold crossing, interpolated between time points, and must lead the next by 0.1 ns, with the time points around each crossing no later than those around the next. chgtol of 1e-16 resolves the slice's logic nodes. Measured so, the well led TG a's NMOS by 0.09 ns at ss_hot and 0.04 ns at ff_cold, because the slice's delay cell ran beside CA's driver. The well switch now starts two delay cells after AO, the node that also raises CA, and the benches set trtol to 1, since with the default the simulator still crossed the last two steps in one 4 ns step at ff_cold. The well then follows the NMOS by 0.75 ns at tt, 1.2 ns at ss_hot and 0.5 ns at ff_cold (doc/decoder.rst).
     - benches/decoder.sp (rows decoder_order_off and decoder_order_on) and tests/test_decoder_bench.py, with each pair of steps just past the margin in both directions, a well that moves before the NMOS and steps that never come.
   * - DR29
     - kt_mux8 and kt_abut are extracted with capacitance only, so the ron row misses the buses' and rails' wire resistance.
     - medium
     - Capacitance only is kept. With wire resistance benches/ron.sp had done one of its eight sweeps at ss_hot after 28 minutes, and with KLU it found no operating point.
     - tests/after_signoff/test_stack_resistance.py extracts kt_mux8 with resistance and measures the worst channel at ss_hot with the ron row's method: 1980.9 Ω against the row's 1926.3 Ω, a difference of 54.7 Ω against a hand sum of the path's wiring of 50.4 to 63.4 Ω (doc/mux.rst). signoff extracts with the kit's typical wiring rules at every corner, so the wiring at ss_hot is understated (doc/mux.rst).
   * - DR30
     - CI had not been run on 2 cores since the decoder joined, and the bench times in doc/ci_budget.rst predated it.
     - low
     - CI is run on a clean clone under ``taskset -c 0,1`` at every issue that adds cost. At commit 8ecae72 it took 3299 s (55 minutes) and ended green.
     - doc/ci_budget.rst, with the run and each bench's time.

Guard buffer
------------

The review of kt_guard before its layout ran the circuit of commit 21e1d25 on schematic devices with the kit's models, through the netlists and decks of studies/guard.py, with kt_rails and eight kt_channel of specs/obs8.yaml as the load. Its scripts and reports are in studies/guard_review/, committed as they were run apart from their paths, which were made relative afterwards and not run again. It swept OUT in 1 mV steps at the four corners of the study and at eight more combinations of process, supply and temperature, with IBIAS at 0.7, 1.0 and 1.3 µA. It ran 25 mismatch samples at each of tt, ss_hot, ff_cold and ff at 27 °C (seeds 7 to 10), the loop gain with the GUARD bus raised to 20 pF, 10 mV steps of OUT, supply ramps of 1 and 20 µs, a reversal of the DC load in 10 ns, IBIAS absent, the admittance that the guard's input adds at OUT, and ff at 125 °C. It raised ten findings (DR31 to DR40). DR41 comes from the designer's own study (studies/guard.py) and is listed here because it touches DR13; DR42 from studies/slice_ramp_guard.py. studies/guard_margin.py (output in studies/guard_margin.txt) tried the first fixes for DR36 at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR31
     - Near VDD the 3σ error falls below zero. 25 samples a corner give a sigma of 0.205 to 0.309 mV at VDD − 0.05 V, larger than the 0.265 mV of the study's ten samples at tt, and mean − 3σ of −0.194 mV at tt and −0.010 mV at ff_cold. No single sample of 125 went below zero (least 0.074 mV).
     - high
     - Not fixed. A larger NMOS input pair, which sets most of the sigma near VDD, or a larger deliberate offset with a narrower spread over corners. The 3σ figure is taken from at least 25 samples at each corner.
     - benches/guard.sp with ten mismatch samples at tt on the extraction (rows guard_error_high_min_mc and guard_offset_high_sigma): least error near VDD 0.087 mV, sample sigma 0.405 mV at VDD − 0.05 V. studies/guard_attempts.py runs 25 samples a corner at four corners and IBIAS of 0.9 to 1.1 µA on the schematic: the design reaches −0.413 mV at 3σ, and the three attempts, with the tap device beside xina in place of the diode at INN, stay within 0.136 to 1.972 mV (doc/guard.rst, Design attempts). Since commit d821635 the design takes the third attempt (0.140 to 1.805 mV). The 25 samples a corner on the extraction: not yet covered.
   * - DR32
     - Near VDD the 3σ error exceeds +2 mV at ff and 27 °C. The nominal 1.197 mV with the load sourcing plus three sigmas of 0.309 mV gives 2.12 mV. The 0.79 to 1.20 mV corner spread of the tap offset, up to 0.3 mV from the load's direction and ±0.9 mV of 3σ do not fit in 2 mV together.
     - high
     - Not fixed. The same as DR31: a smaller sigma and a tap offset that varies less over corners.
     - benches/guard.sp at the corners of the specification (row guard_error_high_max, 1.09 mV at ss_hot) and with ten samples at tt (row guard_error_high_max_mc, 1.61 mV at worst). studies/guard_attempts.py gives the design 2.170 mV at 3σ at ff and 27 °C with IBIAS at 1.1 µA, and the attempts at most 1.972 mV (doc/guard.rst, Design attempts). Mismatch at ff and 27 °C on the extraction: not yet covered.
   * - DR33
     - The offset near VDD is xtap's current through R fb, so it follows IBIAS. At VDD − 5 mV it moves from 0.60 to 0.98 mV at ss_hot and from 0.90 to 1.29 mV at ff and 27 °C for IBIAS from 0.7 to 1.3 µA, and 25 samples at ss_hot with 0.7 µA give mean − 3σ of −0.106 mV. No IBIAS tolerance is stated.
     - high
     - Not fixed. State the block's IBIAS tolerance and meet the table over it, or make the offset independent of the bias (a tap current that does not scale with the tail, or set by a resistor matched to R fb).
     - Not yet covered.
   * - DR34
     - The study's high band ends at VDD − 5 mV. On a 1 mV grid at ss_hot with the load sinking the error falls from 0.791 mV at VDD − 5 mV to 0.711 mV at VDD − 2 mV and 0.407 mV at VDD − 1 mV, where three sigmas reach −0.21 mV. GUARD lies below OUT for OUT within about 0.5 mV of VDD.
     - medium
     - Not fixed. The sweep reaches VDD − 1 mV, and the drop across xop at the full load (0.47 mV at 1.06 µA) is taken out of the deliberate offset.
     - benches/guard.sp sweeps OUT in 1 mV steps over the last 5 mV to VDD − 1 mV (row guard_error_high_min): the extraction gives 0.194 mV there at ss_hot with the load sinking. The offset is not yet changed.
   * - DR35
     - The input gate current rises with IBIAS, from 76.6 pA at 1.0 µA to 94.0 pA at 1.3 µA (ff, 1.32 V, 27 °C), against 0.1 nA, because the tail raises TP and with it the oxide voltage of xipa.
     - medium
     - Not fixed. A lower PMOS tail voltage (less tail current or a wider pair at the same area), or an IBIAS bound of about 1.2 µA.
     - Not yet covered.
   * - DR36
     - Phase margin. At ss_hot mid-range with the load sourcing it is 30.8 degrees with 0.1 pF of GUARD bus, 25.8 with 5 pF and 11.8 with 20 pF, and a 10 mV step overshoots by 53 % there. The extracted GUARD bus is not known yet.
     - high
     - Not fixed. A target of 45 degrees with the extracted load and its capacitance doubled. studies/guard_margin.py, run on the netlist that holds the pairs' dummies, gives 27.4 degrees as designed (the dummies cost 3.4 degrees against the review's flat netlist) and shows that a larger Miller capacitance alone gains little (33.1 degrees with 2 pF a side). The gates of the top mirror (4.5 pF on node A) and R fb with the 14 pF of xinb set the poles that limit it. Top devices of 2/10 µm in two units with R fb of 0.5/4 µm give 37.7 degrees and with 2 pF a side 53.4, but the shorter R fb takes the tap offset near VDD down to 0.08 to 0.35 mV, so the offset must then be set another way (DR33).
     - studies/guard_margin.py at ss_hot. benches/guard_loop.py breaks the loop of the extracted kt_guard at R fb by Middlebrook's double injection with the stack's load capacitance (row guard_phase_margin): 15.3 degrees at ss_hot, 18.1 at tt and 20.5 at ff_cold, about ten degrees below the schematic. studies/guard_attempts.py, with a 1.5 pF GUARD bus on the schematic, gives the design 25.5 degrees and three attempts 51.2, 51.1 and 46.3 degrees, with the Miller capacitors on the cascode sources TP2 and BN2 and R fb of 0.5/4 µm (doc/guard.rst, Design attempts). Since commit d821635 the design takes the third attempt, and benches/guard_loop.py on its extraction reads 49.5, 51.4 and 42.4 degrees at tt, ss_hot and ff_cold (row guard_phase_margin, a miss at ff_cold). The doubled capacitance of the extracted GUARD bus: not yet covered.
   * - DR37
     - A supply ramp of 1 or 20 µs with OUT at 0.05 V lifts GUARD to 0.45 to 0.62 V before it returns, and it settles within 1 mV 50 to 66 µs after the ramp. Mid-range the error reaches 88 mV at ss_hot 35 µs after the ramp.
     - medium
     - Not fixed. A power-on settling time of about 70 µs in the datasheet, with every channel held off until then (DR20).
     - Not yet covered.
   * - DR38
     - The DC load reversed in 10 ns moves GUARD by up to ±45 mV mid-range and −77 mV near VDD at ss_hot, for 20 to 33 µs. A channel change pushes peaks of 1.8 to 3.6 µA through GUARD (DR17), the same order.
     - medium
     - Not fixed. The table is a DC requirement, so the benches that read OUT after a channel change must wait for GUARD, and the guard's recovery is printed beside them.
     - studies/guard_decoder.py prints the guard's recovery after the decoder bench's channel changes. GUARD comes within 2 mV of OUT for good 26.1 to 28.6 µs after a change to a higher input and 11.4 to 13.6 µs after one to a lower input, against 3.6 to 7.7 µs with the 2 V/µs source (doc/guard.rst, With kt_mux8). The benches that read OUT after a change: not yet covered.
   * - DR39
     - The guard's input adds 3 to 4.5 pF at OUT below 100 kHz (the 14 pF of the NMOS pair, partly bootstrapped by the loop) and about 22 kΩ through R in above 2 MHz. A quiet node on 1 MΩ sees 38 to 58 % more load than OUT's 7.8 pF.
     - medium
     - Not fixed. The bandwidth bench includes kt_guard, and the observed node's load names this capacitance.
     - Not yet covered.
   * - DR40
     - At ff and 125 °C, a crossing outside the corners, the error near VSS is −5.26 mV unloaded and −6.11 mV with the load sinking, 3.06 mV near VDD, and the gate current is 138 pA. The cause was not traced.
     - low
     - Listed with the crossings (kirtile:crossings:corners).
     - Not yet covered.
   * - DR41
     - GUARD rises at about 0.05 V/µs (the bottom sources' current into both Miller capacitors), while the slice lets OUT rise at the current of its chain over TG a's gate-drain capacitance and the decoder bench stands in for the guard with 2 V/µs. With the real guard the OUT-side junctions of the TG b wells on GUARD would be forward-biased for tens of microseconds after a change to a higher input.
     - high
     - Not fixed. GUARD must follow OUT within 0.3 V while it rises, which a slewed source does at about 0.6 V/µs at tt and 0.75 V/µs at ff_cold, 12 to 15 times the guard's slew. More slewing current or smaller Miller capacitors in kt_guard (studies/guard_margin.py: 0.105 V/µs with 0.5 pF a side, at a phase margin of 25.0 degrees) fall short of that 6 to 7 times. The other way is a slice that lets OUT rise at no more than about 0.065 V/µs (an estimate, not simulated) and holds TG a's well on VDD until GUARD has come within 0.3 V of the input. The decoder bench must then run on kt_guard. studies/slice_ramp_guard.py, on schematic devices with kt_guard on GUARD, shows that the junctions are forward-biased before GUARD leaves VSS, not while it slews: the worst forward bias lies within 0.07 V of OUT's level when GUARD has risen 20 mV, because near VSS only the PMOS pair conducts and the loop is 0.1 to 0.45 MHz wide, and at VSS itself a few kilohertz (doc/guard.rst, Leaving VSS). A longer starved chain alone leaves ff_cold at 0.53 V with sixteen devices; four times the buffer's bias with eight or sixteen devices brings every corner below 0.3 V, but quadruples the input current (249 pA against 100 pA) and stretches the timer, whose leak fails the qinj row at ss_hot. Design attempts four and five (a thick-oxide VSS-side pair, 10/3 times the bias) remove the input current but miss the near-VSS 3σ error (±2.8 to ±3.6 mV) and the phase margin (about 26 degrees at ss_hot, OUT low).
     - studies/guard_decoder.py runs the decoder bench's channel changes on the extracted kt_mux8 with the extracted kt_guard on GUARD (doc/guard.rst, With kt_mux8). The worst forward bias is 0.917 V at tt, 0.770 V at ss_hot and 0.976 V at ff_cold, against 0.128, 0.045 and 0.074 V with the 2 V/µs source. On a change to a higher input GUARD crosses VDD/2 10.0 to 16.5 µs after OUT, and once TG a's well moves to GUARD the new input drives up to 659 µA (tt) through TG a's junctions into GUARD, which kt_guard sinks, so the change draws 1.3 to 10.1 nC from the input against 8.6 to 11.5 pC. studies/guard_attempts.py raises the rising slew to 0.138, 0.252 and 0.385 V/µs in three attempts (smaller Miller capacitors on the cascode sources, wider bottom sources, a stronger output stage), still short of 0.6 V/µs (doc/guard.rst, Design attempts). The third attempt, the design since commit d821635, rises at 0.139 to 0.337 V/µs on the extraction with kt_rails and eight kt_channel (row guard_slew_rise). studies/guard_decoder.py on that design (studies/guard_decoder_third.txt) gives a worst forward bias of 0.913, 0.526 and 0.976 V at tt, ss_hot and ff_cold, GUARD at most 3.3 µs behind OUT and 13 to 1352 pC from the new input. The decoder bench on kt_guard: not yet covered.
   * - DR42
     - The loop rows read the phase margin at OUT = 0.05 V, VDD/2 and VDD − 0.05 V only. Between 0.2 and 0.4 V, where the PMOS pair hands over to the thick-oxide NMOS pair, the schematic buffer with kt_rails, eight kt_channel and 1.5 pF on GUARD overshoots a 10 mV step of OUT by 90 % of the step at 0.3 V at ss_hot and 98 % at 0.4 V at tt, against 14 to 18 % at 0.05 V; at VDD/2 it overshoots by 35 to 56 %. Its small-signal response peaks at 2.8 at 0.3 V at ss_hot.
     - high
     - Not fixed. The loop bench needs points inside the handover, with their load, and the compensation must hold there; neither is done.
     - studies/slice_ramp_guard.py --step and --ac (doc/guard.rst, Leaving VSS; studies/slice_ramp_guard.txt), schematic devices; the cells' sources of commit c6074f5. The extracted loop at the handover: not yet covered.

These cases passed. The nominal error near VSS and mid-range stays within −0.60 to +1.39 mV at every combination that was swept, IBIAS from 0.7 to 1.3 µA included, and the handover between the two input pairs moves the error by at most 0.053 mV per 1 mV step. Over 125 samples the worst error is −1.31 to +1.32 mV near VSS and −1.30 to +1.97 mV mid-range. Without IBIAS GUARD still follows OUT within 38 mV at ss_hot and 5 mV elsewhere, nothing is forward-biased and nothing latches. GUARD started and reached its DC error after every supply ramp.

These cases were not run in the review. The decoder's own channel change with the slice driving kt_channel, OUT on a 1 MΩ node in a transient, large-step overshoot and GUARD below VSS after a full step down, mismatch at the IBIAS ends other than ss_hot with 0.7 µA, mismatch of the gate current and of the loop gain, the thin-oxide gate leakage of GP, GN, A and C at ff hot on its own, the slow tail at start-up with OUT low, and anything extracted. The ff_cold mismatch run printed gmin stepping warnings at its operating point, which the study's run() treats as a failure, and its table was read without that check.

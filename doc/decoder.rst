Decoder, gate drivers and sequence
==================================

Every tile of a tee stack holds, east of its kt_channel, a kt_slice: the channel's decoder slice in sg13g2_stdcell cells and the gate drivers of its switch. The standard cells are read from the kit's GDS and LEF by the cells step and are never copied into the repository. kt_addr, four sg13g2_inv_1 above the top tile, gives the address complements. The slice's controls CA to CWN meet kt_channel's control tracks by abutment. Twelve Metal4 tracks run up a corridor in every slice (A0 to A3 with their complements, EN, the IBIAS reference of kt_rails and the two rails), and the planner joins each slice input to its track through a Via3 chosen by the channel's index. A block of N channels uses as many address bits as N needs, and slice inputs of unused bits take EN.

.. list-table::
   :header-rows: 1

   * - Port of kt_mux8
     - Layer
     - Description
   * - IN0 to IN7
     - Metal2, west edge of each tile
     - observed nodes
   * - OUT, GUARD
     - Metal4, the full height of the stack
     - mux output and guard
   * - A0 to A2, EN
     - Metal4, top ends of their corridor tracks
     - channel address and enable; EN low turns every channel off
   * - VGH, VGL
     - Metal3, bottom edge of kt_rails
     - the gate rails, for observation
   * - IBIAS
     - Metal3, bottom edge of kt_rails
     - 1 µA into the block
   * - VDD, VSS
     - Metal3 spines west of the stack
     - supply and substrate

Sequence
--------

A slice decodes SEL = A2·A1·A0 (in the channel's polarities) · EN and delays it through three sg13g2_dlygate4sd3_1 into taps S1 to S3. An sg13g2_dlygate4sd1_1 gives S2D, S2 a little later, for the well switch. Every step of the channel follows from these taps, so that a slice turns off at once and turns on only after its input-side gate has ramped.

.. list-table::
   :header-rows: 1

   * - Control
     - Conducting while
     - Turn-off
     - Turn-on
   * - TG b (CB, CBN)
     - SEL and S1
     - first, at SEL
     - second, at S1
   * - TG a (CA, CAN)
     - S1 and S2, PMOS on a ramp, NMOS after the timer
     - second, at S1
     - third, the PMOS gate ramping from S2, the NMOS when the timer ends
   * - TG a's well on GUARD (CW, CWN)
     - S2D and the timer, two delay cells later
     - third, at S2D
     - last, after the timer
   * - TG s (CS, CSN)
     - neither SEL nor S3
     - last, at S3
     - first, at SEL

TG b's drivers swing between VGL and VGH, so that TG b is on at VGH and VGL and held off at VGL and VGH as doc/switch.rst chose. TG a's NMOS driver switches between VSS and VGH and its PMOS driver between VDD and VGL. TG s and the well switch are driven by standard cells at the supplies.

The plan closed TG a first and TG b slowly. With TG a closed the mid node sits at the new input while GUARD still holds the old level, and the mid-side junctions of TG b and TG s, whose wells are on GUARD, would be forward-biased by up to VDD. The slice therefore closes TG b first, while the mid node and OUT both sit at GUARD, and then lets TG a's PMOS gate fall slowly. Its driver pulls CAN down through a chain of four 0.15/12 µm NMOS in series, whose gates sit on the IBIAS reference node of kt_rails' NMOS mirror. On a change between inputs at VSS and VDD, while the PMOS turns on, the Miller charge of its drain holds CAN nearly still, so OUT rises at about the current of the chain over TG a's gate-drain capacitance. On a rising change to a mid-range input, TG a's NMOS closes before its PMOS conducts, OUT follows the source and the load rather than the ramp, and the junctions were seen forward-biased beyond the figures on this page. A rising OUT is the only direction that forward-biases a junction, since the PMOS of TG b and TG s would then sit above their GUARD wells. A falling OUT is reverse bias throughout.

A timer in the slice discharges a 1.5/2 µm NMOS capacitor through a copy of the chain. When it crosses the threshold of an sg13g2_inv_1, squared by two more inverters, TG a's NMOS gate goes to VGH, CAN is held at VGL by its own driver, and two delay cells later the well switch moves TG a's well from VDD to GUARD. The delay cells (xsettle and xsettle2) start from AO, the inverted NAND output that also holds CAN at VGL, so that the well switch follows TG a's NMOS drive rather than running beside it. With one delay cell started from the squared timer output TQ, the bench read the well moving before TG a's NMOS gate at ss_hot and ff_cold (run of commit 387fe6d below). On turn-off CW falls with S2D and the delay cells xsettle and xsettle2 play no part. Both the ramp and the timer follow IBIAS. studies/slice_ramp.py (output in studies/slice_ramp.txt) compares one, two and four devices in the chain on schematic devices with GUARD following OUT at 2 V/µs and 7.8 pF on OUT, for a change from an input at VSS to one at VDD. One device lets OUT rise at 3.55 V/µs at ff_cold and forward-biases a junction by 0.52 V, two by 0.19 V, and four by 0.063 V with the timer ending 3.4 to 6.9 µs after the change.

The chains sink only a few nanoamperes, since their gates sit on the IBIAS reference, so the pull-ups of CAN and X must leak less than that while the channel is on, at every crossing of the ranges. At ff and 125 °C a 1/0.13 µm PMOS with its gate and source at VDD and its drain at 0.1 V leaks 11.9 nA at 1.08 V and 14.1 nA at 1.32 V, while one chain sinks 4.7 to 5.0 nA (studies/slice_pullup.py, output in studies/slice_pullup.txt, schematic devices). CAN's pull-up (xcanp, 1/0.13 µm) therefore takes its source from PS, the output of an sg13g2_nand2_2 of SEL and AP (xpull). PS rises as SEL falls, a delay cell before AP falls, so on turn-off CAN rises through xcanp and the NAND's PMOS in series. PS falls only after AP has risen, so while the channel is on xcanp lies between CAN and VSS with its gate at VDD and cannot raise CAN. The timer node's pull-up (xtimerr) needs no speed, since X only has to be back at VDD before the channel is next selected. It is a 0.5/0.5 µm PMOS from VDD, which leaks 0.92 nA at ff, 1.32 V and 125 °C, and the chain sinks 5.1 times that with IBIAS 10 % low. Its gate area is about twice that of a 1/0.13 µm device, and so is the charge that it puts onto X as AP rises. On the extracted stack the timer ends 5.38 µs after EN rises at tt against 5.44 µs with the 1/0.13 µm pull-up, and 6.93 µs against 7.27 µs at ss_hot, where the smaller device leaks less against the chain (Measured below).

Since CAN rises through two devices in series, TG a opens later on turn-off than it did with one pull-up from VDD. The well switch therefore leaves GUARD at S2D, S2 delayed by an sg13g2_dlygate4sd1_1 (xwelld), while TG s still closes at S3, the longer sg13g2_dlygate4sd3_1 after S2. With the third tap also started from S2D (by an sg13g2_dlygate4sd1_1 or an sg13g2_dlygate4sd3_1), the ron bench's DC operating points at ss_hot on the extracted kt_mux8 no longer converged by gmin stepping, and with the sg13g2_dlygate4sd1_1 the bench did not end within signoff's 30 minutes.

A decode glitch of a few nanoseconds while the address bits move opens TG s and closes TG b of the passing channel, which only joins its mid node, held at GUARD, to OUT. TG a cannot conduct in that time, because its PMOS gate needs hundreds of nanoseconds to fall 0.25 V and its NMOS waits for the timer. The delay that keeps two inputs from joining is therefore TG a's ramp, far longer than any address skew.

Measured
--------

benches/decoder.sp (written by benches/make_benches.py) runs one extracted kt_mux8 with 7.8 pF on OUT for the pad and its package pin, and GUARD from a behavioural source that follows OUT at up to 2 V/µs, standing in for kt_guard. IN0 and IN3 sit at VSS, IN4 and IN7 at VDD. The address moves from 3 to 4 with A2 first (through 7), from 4 to 0, and from 0 to 7 with A0 first (through 1 and 3), each bit 2 ns after the one before, and then EN falls and rises. A transmission gate counts as conducting once its NMOS gate lies 0.25 V above the lower of its terminals or its PMOS gate 0.25 V below the higher.

Each step of channel 7 is timed where a level crosses zero, interpolated between the time points on either side. For a transmission gate the level is its overdrive, the larger of its NMOS gate over the lower terminal and the higher terminal over its PMOS gate, less 0.25 V. TG a's NMOS step is read where CA crosses half of VGH, and the well switch where CW crosses half the supply. A step that never comes, or whose level is already past zero at the EN edge, fails its line and voids the run. The delays run from the middle of EN's edge.

Rows decoder_order_off and decoder_order_on require each step to lead the next by more than 0.1 ns. They also require the time points around each crossing to come no later than the first time point around the next step's crossing, so that two steps inside one time step are never ordered by the interpolation alone. The bench sets chgtol to 1e-16, because the slice's logic nodes hold about a femtocoulomb each. With the default, and still at 3e-16, the simulator crossed the timer's last edges in one step of 4 ns at tt, and both steps read the same time. At 1e-16 the steps there are 10 to 20 ps at tt. At ff_cold the simulator still crossed the squaring inverters, both delay cells, CA and CW in one step of 4 ns, and the interpolation put the well 40 to 50 ps before TG a's NMOS gate. The bench therefore also sets trtol to 1 (the default is 7), which holds the steps there to 10 ps or less, and the well then follows the NMOS gate by 0.5 ns. It costs about a third more time. The bench does its own interpolation because ngspice's meas rounds the time it finds to seven significant digits, which is 10 ps at the EN edges.

The figures come from ``signoff sim signoff/obs8.toml decoder qinj -j 6`` of 2026-12-26 on a working copy whose kirtile/ and benches/ are those of the commit that started the third tap from S2 again, with kt_mux8 extracted with capacitance only (doc/mux.rst). One corner took 15 to 25 minutes with eight runs on eight cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - turn-off: TG b open (ns)
     - 0.574
     - 0.900
     - 0.386
   * - turn-off: TG a open (ns)
     - 1.055
     - 1.695
     - 0.689
   * - turn-off: TG a's well on VDD (ns)
     - 1.278
     - 2.055
     - 0.849
   * - turn-off: TG s closed (ns)
     - 1.517
     - 2.441
     - 1.007
   * - turn-on: TG s open (ns)
     - 0.474
     - 0.742
     - 0.321
   * - turn-on: TG b closed (ns)
     - 1.107
     - 1.700
     - 0.827
   * - turn-on: TG a's PMOS conducting (ns)
     - 1722
     - 2478
     - 964
   * - turn-on: TG a's NMOS driven (µs)
     - 5.3837
     - 6.9299
     - 3.5436
   * - turn-on: TG a's well on GUARD (µs)
     - 5.3845
     - 6.931
     - 3.5441
   * - order rows, turn-off and turn-on
     - 1, 1
     - 1, 1
     - 1, 1
   * - worst forward bias of a p+ to NWell junction (V)
     - 0.096
     - 0.041
     - 0.104
   * - most channels conducting at once
     - 1
     - 1
     - 1
   * - charge drawn from the new input, 3 to 4, 4 to 0, 0 to 7 (pC)
     - 9.62, 10.01, 9.55
     - 8.58, 8.72, 8.58
     - 11.52, 12.65, 11.37

The turn-off order holds at every corner. The smallest leads are TG a to its well, 0.223 ns at tt, 0.360 ns at ss_hot and 0.159 ns at ff_cold, and the well to TG s, 0.239, 0.387 and 0.158 ns. The turn-on order holds at every corner as well. TG a's well switch follows its NMOS gate by 0.75 ns at tt, 1.2 ns at ss_hot and 0.5 ns at ff_cold (differences of the printed figures, which resolve 0.1 ns at ss_hot and ff_cold). Every forward bias of these changes between inputs at VSS and VDD stays below 0.3 V, and the charge drawn from the new input is mostly OUT's 7.8 pF taken across VDD.

The run of commit 387fe6d, with one delay cell started from TQ and the default trtol, read the well switch 0.09 ns before TG a's NMOS gate at ss_hot and 0.04 ns before it at ff_cold, and row decoder_order_on read 0 there. With two delay cells started from AO and the default trtol, ff_cold still read the well 40 to 50 ps early, inside one time step of 4 ns, and the order row read 0. At trtol 1 the same slice gives the leads above.

Fast and hot crossings
----------------------

The pull-ups are sized for the crossings of the ranges at ff and 125 °C, where they leak most against the chains. Two kinds of project rows hold the slice there at ff_cold's process, best-case passives and 125 °C. Row ron_ff_hot runs benches/ron.sp on the extracted kt_mux8 with its own kt_rails and slices at 1.08 and 1.32 V, with the 5 kΩ limit of row ron. Rows turn_on_order_off and turn_on_order_on run benches/turn_on.sp at 1.32 V. This bench is written by benches/make_benches.py and holds the decoder bench's kt_mux8 and loads with IBIAS 10 % low, 0.9 µA. Channel 7 stays addressed, EN falls at 0.2 µs and rises at 1.2 µs, and the run ends 9 µs later. Its steps are timed and ordered by the decoder bench's own lines, so a timer that never ends voids the run. Rows turn_on_a, turn_on_a_nmos and turn_on_timer_end print the ramp, the timer and the timer node at the end.

The slice before the pull-ups were changed gave 56.8 MΩ at 1.08 V and 57.9 MΩ at 1.32 V for every channel in row ron_ff_hot (signoff sim of commit 8f47fad, 2026-12-25), since no timer ended. The Ron figures below come from ``signoff sim signoff/obs8.toml ron --corner ff_cold --at temp=125 --at vdd=1.08,1.32`` of 2026-12-26 on the working copy of the decoder bench's run above, and the clean-clone CI run of commit 5801986 gave the same (1770 and 1675 Ω). The turn-on figures come from ``signoff sim signoff/obs8.toml turn_on`` of 2026-12-26 on the tree of commit cec8063, and that CI run gave the same.

.. list-table::
   :header-rows: 1

   * - Figure, ff_cold's process, best-case passives, 125 °C
     - 1.08 V
     - 1.32 V
   * - kt_mux8, worst channel's Ron (Ω, row ron_ff_hot, at most 5000)
     - 1770
     - 1675
   * - turn-on bench with IBIAS at 0.9 µA: order rows, turn-off and turn-on
     - 1, 1 (study)
     - 1, 1
   * - turn-on bench: TG a's PMOS conducting, TG a's NMOS driven after EN rises
     - 1107 ns, 3.751 µs (study)
     - 1000 ns, 3.714 µs
   * - turn-on bench: the timer node 9 µs after EN rises (V)
     - 0.033 (study)
     - 0.094

The figures marked (study) and the turn-on bench at the other crossings of the ranges come from one run of studies/crossings.sh (doc/crossings.rst, Turn-on at the crossings). Every step came in order at each crossing, and the timer ended latest at ss, 1.08 V and -40 °C, 9.69 µs after EN rose. The bench holds a shunt of 1 TΩ at every node, for the operating point at that crossing.

Charge injection
----------------

benches/qinj.sp runs three extracted kt_mux8 with 1 pF on OUT, each with its own GUARD source as above and every input on a source of its own. The inputs of one instance all sit at one level (VSS, VDD/2 or VDD), so that no charge is shared with OUT and the charge of each input can be read apart. EN is low at the start with channel 3 addressed, and OUT is set to its input for the operating point only. EN rises at 0.2 µs, the address moves to channel 4 at 10 µs and EN falls at 20 µs.

Each turn-on is read over a fixed window from 10 ns before the edge to 9 µs after it, the same at every corner. The slice's last step (TG a's well to GUARD) came 6.9 µs after the edge at ss_hot, and a slice that has not taken it 8 µs after the edge fails its measure. Over the window the bench reads the charge drawn from the newly selected input, the charge returned into the deselected one, and the largest magnitude of OUT less the selected input times 1 pF. The charge of inputs 3 and 4 accumulates on a 1 pF capacitor fed by a current-controlled source. Integrating the source current after the run gave results up to 4 fC apart from run to run across the timer's step, because the simulator integrates the capacitor with its own method but the saved vector is integrated separately. The charge across the last step is the part drawn from 0.2 µs before it to 0.2 µs after it. After the falling EN, OUT floats, and the step is read 0.5 µs after the edge, with the drift of the next 0.5 µs printed beside it.

Every charge includes the input's DC current (leakage and on-gate tunnelling of the selected path) over the window. The bench prints a DC share beside it, the input's mean current over the last 1 µs of the window times the window. qinj.max_fc, the row's figure, is the largest magnitude of every step, charge and OUT less its input, with the charges taken as drawn. The DC share is not subtracted, because the current in the last microsecond is not the current during the sequence. TG a's well sits on VDD until the last step, and at ss_hot its junctions leak into a low input and into the floating mid node and OUT until then, which the settled current does not show. max_less_dc_fc (row qinj_less_dc) gives the worst figure with the shares taken off.

The figures come from the run of the decoder bench's figures above (``signoff sim signoff/obs8.toml decoder qinj -j 6`` of 2026-12-26). kt_mux8 was extracted with capacitance only (doc/mux.rst).

.. list-table::
   :header-rows: 1

   * - Figure (fC, times 1 pF where a voltage)
     - tt
     - ss_hot
     - ff_cold
   * - EN rising, inputs at VSS: charge drawn
     - -2.24
     - -27.28
     - -1.61
   * - EN rising, inputs at VSS: its DC share
     - -2.59
     - -1.83
     - -3.33
   * - EN rising, inputs at VSS: OUT less input
     - -5.19
     - 9.91
     - -3.15
   * - EN rising, inputs at VDD/2: charge drawn
     - -3.89
     - -15.62
     - -4.35
   * - EN rising, inputs at VDD/2: its DC share
     - -0.72
     - -0.90
     - 0.05
   * - EN rising, inputs at VDD/2: OUT less input
     - -6.70
     - 4.47
     - -8.30
   * - EN rising, inputs at VDD: charge drawn
     - -3.97
     - -0.84
     - -6.41
   * - EN rising, inputs at VDD: its DC share
     - 0.83
     - 1.75
     - 2.34
   * - EN rising, inputs at VDD: OUT less input
     - -7.85
     - -6.95
     - -7.98
   * - channel 3 to 4, inputs at VSS: charge drawn from input 4
     - -1.17
     - -26.44
     - -0.42
   * - channel 3 to 4, inputs at VSS: its DC share
     - -2.87
     - -2.17
     - -3.46
   * - channel 3 to 4, inputs at VSS: charge returned into input 3
     - -4.68
     - 14.41
     - -3.83
   * - channel 3 to 4, inputs at VSS: its DC share
     - 0.14
     - 16.89
     - 0.26
   * - channel 3 to 4, inputs at VSS: OUT less input
     - -6.13
     - 9.37
     - -7.79
   * - channel 3 to 4, inputs at VDD/2: charge drawn from input 4
     - -5.38
     - -16.66
     - -6.58
   * - channel 3 to 4, inputs at VDD/2: its DC share
     - -0.75
     - -0.92
     - 0.05
   * - channel 3 to 4, inputs at VDD/2: charge returned into input 3
     - -1.63
     - 7.74
     - -2.26
   * - channel 3 to 4, inputs at VDD/2: its DC share
     - 0.01
     - 8.52
     - 0.02
   * - channel 3 to 4, inputs at VDD/2: OUT less input
     - -5.39
     - 5.27
     - -6.32
   * - channel 3 to 4, inputs at VDD: charge drawn from input 4
     - -8.95
     - -5.33
     - -11.43
   * - channel 3 to 4, inputs at VDD: its DC share
     - 1.05
     - 1.98
     - 2.48
   * - channel 3 to 4, inputs at VDD: charge returned into input 3
     - -6.87
     - -5.95
     - -6.13
   * - channel 3 to 4, inputs at VDD: its DC share
     - -0.20
     - -0.40
     - -0.46
   * - channel 3 to 4, inputs at VDD: OUT less input
     - 6.28
     - 5.48
     - 6.55
   * - EN falling, inputs at VSS: step
     - -0.89
     - -0.71
     - -0.92
   * - EN falling, inputs at VDD/2: step
     - 1.37
     - 0.87
     - 2.09
   * - EN falling, inputs at VDD: step
     - 4.46
     - 3.79
     - 4.57
   * - EN falling, inputs at VDD: drift over the next 0.5 µs
     - 0.02
     - -0.11
     - 0.02
   * - charge across the last step, EN rising, inputs at VSS
     - -4.34
     - -15.96
     - -2.47
   * - charge across the last step, EN rising, inputs at VDD/2
     - -7.20
     - -12.62
     - -7.69
   * - charge across the last step, EN rising, inputs at VDD
     - -22.34
     - -19.07
     - -26.47
   * - last step after EN rises, slowest level (µs)
     - 5.38
     - 6.89
     - 3.54
   * - last step after the channel change, slowest level (µs)
     - 5.40
     - 6.91
     - 3.55
   * - worst with the DC shares taken off (row qinj_less_dc)
     - 10.00
     - 25.45
     - 13.90
   * - worst magnitude (row qinj, at most 20)
     - 8.95
     - 27.28
     - 11.43

The charges are positive when drawn from the input's source (returned: when they flow back into the deselected input), and OUT less its input is signed. The qinj row holds at tt and ff_cold and fails at ss_hot, where the turn-on with every input at VSS returns 27.3 fC into the input. That charge is leakage rather than injection. The deselected input at VSS takes 1.87 nA at ss_hot from the junctions of TG a's PMOS, whose well is on VDD, and the selected one takes about as much for the 6.89 µs until its well moves to GUARD. Over the same time the mid node and OUT float behind TG b and rise by 9.9 mV, and that charge also returns into the input once TG a conducts.

The falling EN opens TG b first, so the charge that reaches OUT is TG b's alone, and its PMOS, which closes on a rising gate, dominates the positive sign. tests/after_signoff compares the step at VDD/2 and tt with a hand calculation and a second simulation. By hand, with the oxide and overlap of the kit's model for extracted devices, the overlap charge alone gives 0.74 fC and the overlap with half the channel charge 5.49 fC, which bound the bench's step. The second simulation (tests/cases/qinj_point.sp) opens TG b with 100 ps edges on 1 pF and TG a's on-resistance and gives 1.93 fC. The bench lies below it because OUT's own wiring and the seven off TG b add to the 1 pF.

The turn-on at VDD is compared at its last step, where TG a's NMOS gate rises from VSS to VGH (VDD at this level) while its diffusions sit at VDD. By hand its overlap and the model's outer fringe on both sides give -29.7 fC. The fringe is 2e-16 F per µm of width divided by ng, and the extraction writes every finger as a device of its own with ng=1, so the fringe counts in full on each finger. The bench gives -22.34 fC across the step at tt (row qinj_on_step_high). It lies nearer zero because TG a's PMOS finishes its ramp across the same step and the NMOS overlap is depleted while the gate sits below the diffusions. The whole turn-on was not compared by hand, since at every level it is a small difference between the overlap charge of the NMOS and that of the PMOS with its channel.

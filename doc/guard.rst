Guard buffer
============

kt_guard drives GUARD to the voltage of OUT for the whole stack. It is a two-stage follower with complementary inputs and a class-AB output. OUT reaches the inputs through R in, an rppd resistor, so that pad ESD never reaches a gate, and GUARD returns to the other inputs through an equal resistor, R fb. Only the gates on the OUT side draw current from OUT, and that current counts in the leakage row. The cell is biased by 1 µA into its own IBIAS pin, like kt_rails, so the block must provide 2 µA in all or split one input between the two cells.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - OUT
     - the mux output, sensed through R in
   * - GUARD
     - the guard, 0 to VDD
   * - IBIAS
     - 1 µA into the cell
   * - VDD, VSS
     - supply and substrate

Circuit
-------

The input stage has two pairs in parallel. An sg13_lv PMOS pair covers OUT from VSS to about VDD − 0.4 V, and an sg13_hv NMOS pair covers OUT from about 0.5 V to VDD. Between the two, both conduct. Near VSS the PMOS pair alone sets the offset and near VDD the NMOS pair alone. The PMOS pair runs in weak inversion with about 0.4 V across its oxide, where its tunnelling is small, and the thick-oxide NMOS pair has no gate current in the kit's model. Both pairs feed a folded summing stage (a cascoded PMOS mirror at the top, cascoded NMOS sources at the bottom) whose two outputs drive the gates of the output devices GP and GN. A floating class-AB control (xabp, xabn) between GP and GN holds the quiescent current of the output, and the floating source xflp, xfln in the other branch is its copy. The output devices are thick-oxide, since a thin-oxide gate driven near a rail would tunnel several nanoamperes into the high-impedance nodes GP and GN, which by estimate appears at the input as an offset of about 1 mV. Miller capacitors from GUARD to the cascode sources TP2 and BN2 set the dominant pole. Until commit d821635 they went from GUARD to GP and GN, and the figures under Measured, Comparisons, Failing and marginal and With kt_mux8 are of that earlier design (Design attempts).

Near VDD the guard error must lie from 0 to +2 mV. A small thick-oxide device xtap sits beside xina, its gate on INP and its drain on TP2, and takes its share of the NMOS pair's tail, so the pair's currents are unequal by design and GUARD settles above OUT by the offset that the width ratio sets. The offset exists only while the NMOS pair conducts, so it is present near VDD and mid-range and absent near VSS, where the table is symmetric. In the earlier design xtap was diode-connected at the feedback input INN and drew about 5 % of the tail through R fb, an offset that tracked IBIAS and the rppd sheet resistance (design review DR33); R fb is now 0.5 / 4 µm.

.. list-table::
   :header-rows: 1

   * - Device
     - Type
     - W / L (µm), fingers
     - Drawn as
   * - xrin, xrfb
     - rppd
     - 0.5 / 43 (about 22.5 kΩ) and 0.5 / 4
     - two resistors side by side
   * - xipa, xipb
     - sg13_lv_pmos, well on the tail TP
     - 4 / 20, 2
     - kt_pair, type p
   * - xina, xinb
     - sg13_hv_nmos
     - 300 / 10, 10
     - kt_pair, type n_hv
   * - xtap
     - sg13_hv_nmos, gate on INP, drain on TP2
     - 6.5 / 10, 1
     - beside the pair, same orientation
   * - xtopa, xtopb
     - sg13_lv_pmos, gates on A
     - 16 / 40, 2
     - kt_pair, type p
   * - xpca, xpcb
     - sg13_lv_pmos cascodes
     - 4 / 1, 1
     - plain devices, side by side
   * - xbota, xbotb
     - sg13_lv_nmos, gates on NB
     - 48 / 100, 4
     - kt_pair, type n
   * - xnca, xncb
     - sg13_lv_nmos cascodes
     - 4 / 1, 1
     - plain devices, side by side
   * - xflp, xabp
     - sg13_lv_pmos
     - 1 / 2, 1
     - plain devices, side by side
   * - xfln, xabn
     - sg13_lv_nmos
     - 1 / 2, 1
     - plain devices, side by side
   * - xop
     - sg13_hv_pmos
     - 90 / 0.45, 6
     - plain device
   * - xon
     - sg13_hv_nmos
     - 90 / 0.45, 6
     - plain device
   * - xccp, xccn
     - cap_cmim, GUARD to TP2 and to BN2
     - 13 × 13, about 0.25 pF each
     - two MIM plates
   * - xrop, xrap
     - hv PMOS and lv PMOS diodes, the ABP chain
     - 4.5 / 0.45, 2 and 2 / 2, 1
     - plain devices
   * - xron, xran
     - hv NMOS and lv NMOS diodes, the ABN chain
     - 4.5 / 0.45, 2 and 2 / 2, 1
     - plain devices
   * - xdpc, xdnc
     - lv PMOS and lv NMOS diodes for the cascode gates
     - 0.5 / 15 and 0.5 / 15
     - plain devices
   * - xdnb
     - lv NMOS diode for NB
     - 38.4 / 100, 4
     - beside xbota and xbotb

The sizes are kept in kirtile.sizing.GUARD and the template is kirtile/templates/kt_guard.spice.j2, rendered by kirtile.netlist.guard(). R fb has its own entry (``rfb``). Two entries also hold a circuit choice, which the template and the layout both follow: ``tap.at`` is ``inn`` for xtap as the diode at INN described above, or ``inp`` for xtap beside xina, gate on INP and drain on TP2; ``cc.at`` is ``gate`` for the Miller capacitors on GP and GN, or ``cascode`` for them on the cascode sources TP2 and BN2. Any other value stops the build. The design uses ``inp`` and ``cascode`` since commit d821635, and used ``inn`` and ``gate`` before. The cell is not yet placed in any block netlist.

The four matched pairs are instances of pair subcircuits, as the layout draws them: kt_guard_pair_ip (xipa, xipb), kt_guard_pair_in (xina, xinb), kt_guard_pair_top (xtopa, xtopb) and kt_guard_pair_bot (xbota, xbotb). Each holds its two devices as units of one finger in an A B B A row, as kt_pair does, with a dummy at each end of the row. Every terminal of a dummy is on the pair's body, which is VSS for the two NMOS pairs, TP for the input PMOS pair and VDD for the top pair, so the dummies add only capacitance to that net and the circuit is otherwise unchanged. Sizes that split into units outside the ranges of the pair section are refused, and the message names the GUARD entry. The gm of each pair at tt from the operating point of the study's Pelgrom estimate, rerun with the pair subcircuits on the tree of commit 75641b8, gives the contributions of the table under Comparisons to three decimal places (0.348, 0.251 and 0.075 mV near VSS, 0.181, 0.064 and 0.057 mV near VDD). The rest of the study was not rerun.

Bias
----

IBIAS feeds the reference of kt_guard_mirror_n (ratio 10, four outputs of 100 nA), which sinks the references of two PMOS mirrors, the PC diode and the ABP chain. kt_guard_mirror_p (ratio 1, four outputs) gives the PMOS tail of 200 nA, the NB diode and the ABN chain. kt_guard_mirror_q (ratio 1, two outputs) feeds the NC diode and the reference of kt_guard_mirror_t (ratio 1, four outputs), which sinks 400 nA from the NMOS tail. Every mirror uses the 0.5 / 8 µm unit of kt_rails and is drawn with kt_mirror. The bottom sources carry about 150 nA each, the top mirror up to about 380 nA and the output about 0.5 µA at rest. The drawn design (the third attempt, Design attempts) draws 4.37 µA from VDD besides IBIAS at tt. It draws more with OUT mid-range than near the rails. studies/guard_supply.sh (output in studies/guard_supply.txt, on the extraction of a signoff run of commit 8f47fad) runs the extracted kt_guard alone with 1 µA into IBIAS, GUARD on 1 TΩ and OUT held at 0.05 V, VDD/2 and VDD − 0.05 V; it drew its most with OUT at VDD/2 at every corner, 4.36 µA at tt, 3.66 µA at ss_hot, 4.66 µA at ff_cold and 5.44 µA at ff, 1.32 V and 27 °C, up to 8.5 µW with IBIAS, and 2.76 to 4.46 µA near the rails.

Load
----

The DC load is ten times the input-side leakage of seven off channels plus 150 nA for kt_rails (design review DR17), applied as a current source at GUARD in both directions. The input-side leakage of one off kt_channel into GUARD, its input at VSS or VDD and GUARD from 0 to VDD, is dominated by the off TG a.

.. list-table::
   :header-rows: 1

   * - Corner
     - one off channel (nA)
     - DC load (nA)
     - load capacitance at 100 kHz, OUT low / mid / high (pF)
   * - tt
     - 1.57
     - 260
     - 1.10 / 0.47 / 1.01
   * - ss_hot
     - 12.99
     - 1060
     - 0.91 / 0.49 / 0.82
   * - ff_cold
     - 0.48
     - 184
     - 1.30 / 0.52 / 1.23
   * - ff, 27 °C
     - 12.94
     - 1056
     - 1.12 / 0.66 / 1.06

The loop, step and start-up runs load GUARD with the schematic kt_rails and eight schematic kt_channel of specs/obs8.yaml (seven off with inputs at VSS and VDD, one selected), 0.1 pF for the GUARD bus and the DC load. Their capacitance is in the table. Near the supplies it includes the rails' decoupling seen through their diodes.

Measured
--------

The figures come from studies/guard.py (output in studies/guard.txt) on the tree of commit 2ee5aa0, on schematic devices with the kit's models. The error is GUARD − OUT over OUT from 0 to VDD in 5 mV steps, worst of no load and the DC load in either direction. The high band ends one step short of VDD, and the point OUT = VDD, where GUARD is clipped, is listed apart.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - ff, 27 °C
   * - error, OUT ≤ 0.1 V (mV)
     - −0.13 to 0.06
     - −0.33 to 0.30
     - −0.13 to 0.04
     - −0.20 to 0.10
   * - error, VDD − 0.1 V ≤ OUT < VDD (mV)
     - 0.82 to 0.87
     - 0.79 to 1.08
     - 0.82 to 0.84
     - 1.10 to 1.20
   * - error, elsewhere (mV)
     - −0.13 to 0.87
     - −0.24 to 1.08
     - −0.13 to 0.84
     - −0.19 to 1.19
   * - error at OUT = VDD (mV)
     - −0.07 to 0.06
     - −0.47 to 1.06
     - −0.03 to 0.02
     - −0.17 to 0.17
   * - gate current out of OUT, worst (pA)
     - 38
     - 18
     - 53
     - 77
   * - phase margin, worst (deg)
     - 37.4
     - 30.8
     - 38.6
     - 37.8
   * - unity-gain frequency there (kHz)
     - 212
     - 145
     - 291
     - 183
   * - DC loop gain, smallest (dB)
     - 74.5
     - 64.5
     - 80.1
     - 73.5
   * - slew rising / falling (V/µs)
     - 0.052 / 0.17
     - 0.054 / 0.15
     - 0.056 / 0.17
     - 0.051 / 0.16
   * - settling within 1 mV after a step up / down (µs)
     - 21.5 / 8.6
     - 35.7 / 9.2
     - 29.6 / 6.5
     - 35.6 / 7.7
   * - supply current, IBIAS excluded (µA), of the earlier design
     - 2.93
     - 2.72
     - 3.47
     - 3.69

The input gate current at ff, 1.32 V and 27 °C is 76.6 pA at OUT = 0, against the 0.1 nA allowed, and falls to 13 pA at VDD. All of it is the tunnelling of the OUT-side PMOS xipa.

Ten mismatch samples at tt (kit mismatch sections for both oxides and rppd, seed 21, DC load in both directions) give a worst error of −1.23 to 0.79 mV near VSS and 0.05 to 1.70 mV near VDD, so every sample meets the table. The sample sigma of the offset is 0.556 mV at OUT = 0.05 V and 0.265 mV at VDD − 0.05 V. The nominal corners widened by three of these sigmas give −2.00 to 1.97 mV near VSS and −0.005 to 1.99 mV near VDD.

Start-up was run with GUARD held at either supply by its initial condition, every other node at VSS and the supplies present, with OUT at 0.05 V, VDD/2 and VDD − 0.05 V and the load pulling GUARD towards the supply it starts at. GUARD leaves the supply and reaches OUT at every corner. It comes within 1 mV of its value at 60 µs in 36 to 43 µs with OUT near VDD and in 48 to 59 µs with OUT at 0.05 V or mid-range. With OUT at 0.05 V it is still moving at 60 µs, 3.0 mV above OUT at ss_hot against 0.3 mV in the DC sweep.

Comparisons
-----------

The study compares two figures with a second calculation.

- Offset. The Pelgrom estimate takes each pair's threshold sigma, √2 A / √(WL) with the kit's coefficients (3.9 mV µm for sg13_lv_nmos, 2.2 for sg13_lv_pmos, 7.0 for sg13_hv_nmos), and scales it by the pair's transconductance over that of the inputs at the tt operating point. Near VSS it gives 0.436 mV (xipa 0.348, bottom sources 0.251, top 0.075) against 0.556 mV from the samples, a ratio of 0.78. Near VDD it gives 0.200 mV (xina 0.181, top 0.064, bottom 0.057) against 0.265 mV, a ratio of 0.75. The estimate leaves out the tails, cascodes, class-AB devices and the factor mismatch.
- Gate current. The switch study's gate current per µm of an on sg13_lv_pmos at 0.6 and 0.7 V and at two lengths splits into a channel part (10.7 and 20.8 pA/µm²) and an edge part. Each is taken to grow exponentially with the oxide voltage, and the channel potential of xipa to run linearly from its source (0.392 V above its gate at OUT = 0) to its drain (0.180 V). This gives 113 pA for the channel and 5 pA for the edges, 118 pA against 76.6 pA simulated, a ratio of 1.55. The extrapolation below 0.6 V ignores that xipa is only weakly inverted, which is why it comes out high.

Failing and marginal
--------------------

The circuit does not yet meet its requirements, and it is drawn so that its sizes can change. The review before layout (design review DR31 to DR41, scripts and reports in studies/guard_review/) found with 25 mismatch samples a corner that the 3σ error near VDD leaves the 0 to +2 mV band at tt and ff_cold below and at ff and 27 °C above, that the offset near VDD follows IBIAS, that the error falls towards zero within 5 mV of VDD, that the phase margin falls to 25.8 degrees with 5 pF of GUARD bus, and that GUARD rises far slower than the 2 V/µs that the decoder bench assumes. studies/guard_margin.py (output in studies/guard_margin.txt) traces the phase margin to the top mirror's gates on node A and to R fb with the gates of xinb. It runs the netlist with the pairs' dummies, which lowers the worst margin at ss_hot from the 30.8 degrees below to 27.4 degrees. The list below is the study's own, on the netlist before the dummies.

- Near VDD the lower bound is met with no margin. The nominal error there is 0.79 mV at worst (ss_hot), and three sample sigmas are 0.80 mV, so the 3σ estimate reaches −0.005 mV. Ten samples give a sigma known to about ±25 %. More margin needs a larger NMOS pair or smaller gm in the fold (the pair gives 0.181 mV of the 0.200 mV estimate).
- At OUT = VDD the guard cannot rise above its supply. With the load pulling 1.06 µA out of GUARD at ss_hot it sits 0.47 mV below OUT, set by the on-resistance of xop. The physical load at that point does pull current out of GUARD (VGL's diodes and the off TG a with their inputs at VSS), so this case is real. It is about a quarter of the 2 mV case of design review DR12.
- Near VSS the 3σ estimate is −2.00 to 1.97 mV, inside ±2 mV by 2 µV on the low side. The PMOS pair (0.348 mV) and the bottom sources (0.251 mV) share the offset.
- Phase margin is 30.8 to 42.7 degrees at mid-range and 36.4 to 56.5 degrees at VDD − 0.05 V, where the NMOS pair is active, and 52 to 62 degrees near VSS. A margin of 45 degrees everywhere needs a faster fold or a lower unity-gain frequency.
- The rising slew is about 0.05 V/µs, set by the bottom sources' current into both Miller capacitors, so a full-range step takes 20 to 36 µs to come within 1 mV. The decoder bench lets GUARD slew at 2 V/µs (Decoder). TG a's well timer of kt_slice must cover this time.
- Start-up leaves a slow tail when OUT is low. It was not traced further. kt_rails, whose decaps move at the 100 nA of its mirrors (Gate rails, Decoupling and settling), is the likely source.
- The NMOS pair holds 3000 µm² a device. Its gate capacitance of about 14 pF loads OUT through R in, outside the loop's bandwidth, and the bandwidth bench of kt_obs8 must include kt_guard.

Design attempts
---------------

studies/guard_attempts.py (output in studies/guard_attempts.txt, run on the tree of commit be94cbc) tries three sets of sizes and circuit choices against the requirements that the design misses: the 3σ error near VDD (design review DR31 and DR32), the phase margin (DR36) and the rising slew (DR41). It runs the decks of studies/guard.py on schematic devices with kt_rails and eight kt_channel as the load, at tt, ss_hot, ff_cold and ff at 1.32 V and 27 °C, with IBIAS at 0.9, 1.0 and 1.1 µA. The loop and error runs carry a GUARD bus of 1.5 pF, which at least doubles the schematic's 0.47 to 1.30 pF at GUARD, and 25 mismatch samples a corner run under both signs of the DC load (seeds 7 to 10). Two circuit choices in GUARD serve the attempts, and the layout draws either of them: ``tap.at`` puts the tap device as a diode at INN (as designed) or beside xina with its drain on TP2, so that a width ratio sets the offset near VDD and R fb no longer carries it; ``cc.at`` puts the Miller capacitors on GP and GN (as designed) or on the cascode sources TP2 and BN2. R fb is sized apart from R in.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Changes from the design
   * - first
     - Miller capacitors on TP2 and BN2; top devices 16/40 µm so that they stay in saturation; R fb 0.5/4 µm; the tap device 7/10 µm beside xina; bottom sources 36/100 µm, their diode 28.8/100 µm; cascode bias diodes 0.5/15 µm
   * - second
     - the first with Miller capacitors of 18 × 18 µm (0.5 pF), bottom sources 48/100 µm and their diode 38.4/100 µm, the tap device 6.5/10 µm
   * - third
     - the second with Miller capacitors of 13 × 13 µm (0.25 pF) and the class-AB bias devices xrop and xron at 4.5/0.45 µm, four times the output stage's quiescent current

The study's judgement over the four corners and the three bias currents, with the deciding figure (mV, degrees, pA, V/µs):

.. list-table::
   :header-rows: 1

   * - Requirement
     - design
     - first
     - second
     - third
   * - near VDD, 3σ in 0 to +2 mV
     - no, −0.413 to 2.170
     - yes, 0.181 to 1.972
     - yes, 0.136 to 1.935
     - yes, 0.140 to 1.805
   * - near VSS, 3σ within ±2 mV
     - yes, −1.968 to 1.792
     - no, −2.004 to 1.722
     - no, −2.001 to 1.704
     - yes, −1.941 to 1.725
   * - phase margin ≥ 45 degrees, 1.5 pF bus
     - no, 25.5
     - yes, 51.2
     - yes, 51.1
     - yes, 46.3
   * - input current at ff, 27 °C ≤ 100 pA
     - yes, 83.4
     - yes, 83.7
     - yes, 83.6
     - yes, 83.7
   * - rising slew ≥ 1 V/µs
     - no, 0.051
     - no, 0.138
     - no, 0.252
     - no, 0.385
   * - GUARD within 10 mV of OUT 60 µs after start-up from either rail
     - yes, 4.387 mV at ss_hot
     - no, 79.231 mV at tt
     - no, 64.187 mV at ff, 27 °C
     - no, 63.735 mV at ff, 27 °C

The nominal error near VDD and mid-range is met by all four. The first attempt's changes together lift the phase margin by about 25 degrees; which of them gives most was not separated. The smaller capacitors and the stronger output stage of the second and third attempts raise the slew, and the third loses margin at ff_cold mid-range (46.3 degrees). The hand estimate of the rising slew, the bottom sources' current over the charged Miller plates, gives 0.074, 0.163, 0.348 and 0.667 V/µs at tt for the design and the three attempts, against 0.052, 0.138, 0.256 and 0.398 V/µs simulated, 0.60 to 0.85 times the estimate. The slew follows that current over that capacitance; what takes the rest was not traced.

No attempt meets every requirement. The third comes closest, and since commit d821635 it is the design. On the extraction it keeps 49.5, 51.4 and 42.4 degrees of phase margin at tt, ss_hot and ff_cold (Bench), against 18.1, 15.3 and 20.5 degrees for the earlier design, so the extraction costs it far less than the ten degrees that the earlier design lost, which was the estimate before it was run. What it leaves open:

- Its rising slew, 0.385 to 0.457 V/µs in the study and 0.139 to 0.337 V/µs on the extraction with kt_rails and eight kt_channel (Bench), is below the 0.6 to 0.75 V/µs that the decoder's channel changes need (design review DR41).
- Its phase margin at ff_cold, 42.4 degrees on the extraction, is below 45.
- From a rail it has not reached OUT at the end of the study's 60 µs start-up run at tt, ff_cold and ff at 27 °C (up to 63.7 mV away). The study's start-up deck of the third attempt, rerun by hand with a stop time of 400 µs on the tree of commit be94cbc, comes within 1 mV of OUT for good 85.7 µs after the start at tt, 77.7 µs at ff_cold and 77.5 µs at ss_hot, each from VSS with OUT at 0.05 V, and 67.7 µs at tt mid-range from VSS. These four cases do start, later than the 70 µs of power-on settling that design review DR37 proposes; the other starts and ff at 27 °C were not run that long.
- Its supply current, IBIAS excluded, is 4.37 µA at tt against 2.93 µA.

The changes that the attempts point to for the slew: several times the bottom-source current of any attempt, or a slice that lets OUT rise slowly (DR41). The phase margin row stays a miss, now with the extraction's 42.4 degrees at ff_cold.

Attempts four and five follow the study of the channel changes (With kt_mux8, Leaving VSS), which found the loop too narrow near VSS and the input current in the way of more bias. Both make the VSS-side pair thick-oxide (kt_guard_pair_ip of type p_hv), whose gate draws no current in the kit's model, and raise every branch 10/3 times by a bias mirror ratio of 3 in place of 10. Five adds four times the pair's area (8 / 40 µm, two fingers) for its mismatch and Miller capacitors of 16 × 16 µm (0.38 pF) for its margin. They ran as ``JOBS=8 taskset -c 0-7 .venv/bin/python studies/guard_attempts.py fourth`` and ``... fifth`` on 2026-12-25 on the tree of commit fc0a55d with the study's changes that this page's commit adds (the cells' sources were those of fc0a55d), with the decks and requirements of the other attempts; the outputs are studies/guard_attempts_fourth.txt and studies/guard_attempts_fifth.txt.

.. list-table::
   :header-rows: 1

   * - Requirement
     - fourth
     - fifth
   * - near VDD, 3σ in 0 to +2 mV
     - no, 0.066 to 2.222
     - no, 0.066 to 2.222
   * - near VSS, 3σ within ±2 mV
     - no, −3.440 to 3.567
     - no, −2.766 to 2.967
   * - phase margin ≥ 45 degrees, 1.5 pF bus
     - no, 25.6 (ss_hot, OUT low, load sinking)
     - no, 25.7 (the same)
   * - input current at ff, 27 °C ≤ 100 pA
     - yes, 0.0
     - yes, 0.0
   * - rising slew ≥ 1 V/µs
     - yes, 1.173
     - no, 0.794
   * - GUARD within 10 mV of OUT 60 µs after start-up from either rail
     - yes, 2.193 mV at ss_hot
     - yes, 4.403 mV at ss_hot
   * - supply current at tt, IBIAS excluded (µA)
     - 9.30
     - 9.24

Neither meets every requirement, and both draw about twice the design's supply current (4.37 µA at tt). The thick-oxide pair costs the accuracy near VSS: its sigma at OUT = 0.05 V is 1.10 mV at tt against 0.38 mV for the design (the third attempt), and four times its area brings it only to 0.83 mV, so the mirrors at the higher bias carry a share that the area does not reach (not separated). The margin falls to about 26 degrees at ss_hot with OUT low and the load sinking, where the output NMOS works near triode; the larger Miller capacitors do not lift it, so that pole is not the one they set (not traced). Near VDD the 3σ bound passes 2 mV by 0.22 mV at ss_hot with IBIAS 10 % high. At ff_cold and ff at 27 °C a step overshoots by 119 mV and settles in 8 to 9 µs. In the channel change of studies/slice_ramp_guard.py (schematic, 1 µA into the buffer) attempt four gives a worst forward bias of 0.410 / 0.351 / 0.627 V with four starved devices and 0.203 / 0.200 / 0.361 V with eight, and attempt five 0.569 / 0.440 / 0.782 V and 0.324 / 0.287 / 0.507 V. With sixteen devices both ran only at ss_hot (0.163 and 0.232 V); at tt and ff_cold ngspice found no time step at the node IBIAS near the timer's end (9.9 and 16.3 µs) and the runs stopped. Their closed-loop response near VSS (studies/slice_ramp_guard.txt) peaks at 5 to 35 at OUT = 0.3 V, where the two pairs hand over and the attempts' loop runs, at OUT low, mid-range and high, do not look; the design peaks at 1.2 to 2.8 there. The design stays the third attempt.

With kt_mux8
------------

kt_guard is not yet placed in kt_mux8. Until it is, its effect on the switches is measured in decks that instance it beside the stack, with kt_mux8's GUARD joined to kt_guard's GUARD, kt_guard's OUT joined to kt_mux8's OUT, 1 µA into kt_guard's own IBIAS and no source on GUARD. Both cells are extracted as signoff extracts them, kt_mux8 with capacitance only and kt_guard with wire resistance.

Leakage
~~~~~~~

benches/mux_leakage_guard.sp (written by benches/make_benches.py) is the stack's leakage case (Channel stack, Leakage at OUT) with a kt_guard beside each of its two kt_mux8. Channel 0 is selected with its input open, the seven off inputs sit at VSS in one instance and at VDD in the other, and OUT is swept from 0 to VDD in 50 mV steps and at VDD itself. The current at OUT includes the guard's input current, which a 0 V source between OUT and the guard's OUT pin also reads alone. The bench runs at ff_cold's process and supply at 27 °C only, since both the stack's leakage and the guard's gate current are largest at ff and 1.32 V. Its stretch row mux_leakage_guard allows 0.9 nA.

.. list-table::
   :header-rows: 1

   * - Figure (ff, 1.32 V, 27 °C)
     - kt_guard on GUARD
     - sources at the error bound (mux_leakage)
   * - worst magnitude over OUT (nA)
     - 0.385
     - 0.523
   * - at OUT = 0 V (nA)
     - 0.385
     - 0.517
   * - at OUT = VDD (nA)
     - 0.339
     - 0.523
   * - the guard's input current, worst, at OUT = 0 V (nA)
     - 0.076
     - none
   * - largest magnitude of GUARD − OUT (mV)
     - 1.10
     - 2 near the rails, 50 elsewhere

The row is met with 0.515 nA to spare. The figures come from ``taskset -c 7 signoff sim signoff/obs8.toml mux_leakage_guard`` of 2026-12-25 on the tree of commit e83c029, and ``signoff run signoff/obs8.toml --only spec`` on the tree of commit df424b0 printed the same row figure. The stack draws less than with the sources of benches/mux_leakage.sp because the real guard lies within 1.1 mV of OUT everywhere, while the sources hold GUARD at the table's bound. A copy of the deck that signoff wrote at e83c029, with print lines added, puts GUARD 0.11 mV above OUT at OUT = 0 V and 0.13 to 0.16 mV below it at VDD.

Two figures were compared with a second simulation. The same deck with GUARD held exactly at OUT by an ideal source and no kt_guard gives 0.295 nA at OUT = 0 V and 0.314 nA at VDD, against 0.309 and 0.331 nA for the stack's share with kt_guard (the total less the guard's input current). The gap of about 5 % is put down to the guard's error of 0.11 to 0.16 mV. The guard's input current, 76.0 pA at OUT = 0 V extracted, agrees with the 76.6 pA of the study on schematic devices (Measured). The operating point needed gmin stepping at some points of the sweeps, and while it was found the kit's resistor model warned that R in and R fb lay past its vmax. The warnings were not traced.

Channel changes
~~~~~~~~~~~~~~~

studies/guard_decoder.py (output in studies/guard_decoder.txt) runs the channel changes of the decoder bench (Decoder, Measured) with kt_guard in place of the 2 V/µs source. It takes the bench's deck from benches/make_benches.py with the changes spread out, 3 to 4 at 1 µs, 4 to 0 at 51 µs and 0 to 7 at 81 µs, so that GUARD settles between them, and EN falls at 131 µs and rises at 133 µs. Each variant runs through ``signoff sim`` with a scratch configuration that holds the cells of signoff/obs8.toml and the study's deck alone, so the cells are those that signoff extracts. The same deck with the 2 V/µs source gives the bench's own figures to within 0.025 V of forward bias and 0.15 pC of charge (tt 0.128 V, ss_hot 0.045 V, ff_cold 0.074 V against 0.128, 0.043 and 0.099 V in the run of commit d3180b2). The figures come from ``.venv/bin/python studies/guard_decoder.py --cores 7 --run guard:tt`` and its like of 2026-12-25, which pin each ``signoff sim`` to one of cores 0, 1 and 7, with the decks of the study as committed in df424b0 on the cells and benches of commit e83c029. One run of 143 µs takes about 15 minutes on one core with kt_guard and 18 minutes with the source.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - worst forward bias of a p+ to NWell junction, kt_guard (V)
     - 0.917
     - 0.770
     - 0.976
   * - the same with the 2 V/µs source (V)
     - 0.128
     - 0.045
     - 0.074
   * - OUT above GUARD, kt_guard (V)
     - 0.841
     - 0.676
     - 0.917
   * - TG a's diffusions above its well, kt_guard (V)
     - 0.832
     - 0.639
     - 0.910
   * - a mid node above GUARD, kt_guard (V)
     - 0.917
     - 0.770
     - 0.976
   * - GUARD's crossing of VDD/2 after OUT's, changes 3 to 4 and 0 to 7 (µs)
     - 14.1, 15.4
     - 10.0, 10.6
     - 15.7, 16.5
   * - the same, change 4 to 0 (µs)
     - 3.6
     - 2.7
     - 4.1
   * - GUARD last more than 2 mV from OUT after a rising change, kt_guard / source (µs)
     - 28.6 / 6.0
     - 27.9 / 7.3
     - 26.9 / 3.6
   * - the same after the falling change (µs)
     - 12.7 / 6.4
     - 13.6 / 7.7
     - 11.4 / 3.6
   * - charge drawn from the new input, 3 to 4, 4 to 0, 0 to 7, kt_guard (pC)
     - 3258, 91, 4338
     - 1323, 23, 1661
     - 8937, 949, 10082
   * - the same with the 2 V/µs source (pC)
     - 9.64, 10.02, 9.64
     - 8.59, 8.75, 8.59
     - 11.50, 12.64, 11.50

The sequence itself is unchanged by the guard. TG a's NMOS and its well switch turn on at the same times to 1 ns, the turn-on order holds, and no two channels conduct at once. The turn-off order row reads 0 at ff_cold with either GUARD, because TG a's well follows TG a by 0.099 ns against the 0.1 ns margin. The bench itself, where EN falls 10 µs after the last change rather than 50 µs, gives 0.105 ns there (``taskset -c 0 signoff sim signoff/obs8.toml decoder --corner ff_cold`` on the tree of commit e83c029), so the lead depends on how long the stack has settled and lies within 5 ps of the margin.

A copy of the study's tt deck run to 30 µs, with a 0 V source in series with kt_guard's GUARD pin and the waveforms written, shows where the charge goes. OUT starts to rise 3 µs after the change to the higher input and reaches 0.75 V 5 µs after it, while GUARD has moved 3 mV. GUARD stays at its old level, which fits the slew of about 0.05 V/µs of the nodes that drive the output devices (the nodes were not probed), and the guard already sinks 7 to 20 µA that reach GUARD through the junctions that OUT forward-biases. 5.46 µs after the change the well switch moves TG a's well from VDD to GUARD. TG a's diffusions sit near VDD, so the new input drives current through them into its well and GUARD, and kt_guard sinks it to VSS, 659 µA at first and falling as GUARD climbs. GUARD steps to 0.24 V and then rises at about 0.05 V/µs. Of the 3.26 nC drawn from input 4 in the first 30 µs, 3.24 nC pass through kt_guard's GUARD pin. The charge drawn on the falling change (23 to 949 pC against 9 to 13 pC with the source) was not traced.

The forward bias stays below 0.3 V only if GUARD keeps up with OUT. With the source at lower slew the study gives the following worst forward bias.

.. list-table::
   :header-rows: 1

   * - Slew of the source (V/µs)
     - tt (V)
     - ff_cold (V)
   * - 2
     - 0.128
     - 0.074
   * - 1
     - 0.141
     - 0.163
   * - 0.5
     - 0.367
     - 0.474
   * - 0.2
     - 0.583
     - 0.654

At 1 V/µs every junction stays below 0.17 V, and at 0.5 V/µs the bias reaches 0.37 V at tt and 0.47 V at ff_cold. Interpolated in the logarithm of the slew, GUARD must rise at about 0.6 V/µs at tt and 0.75 V/µs at ff_cold to keep the bias below 0.3 V. That is 12 to 15 times the guard's present slew and 6 to 7 times the 0.105 V/µs that studies/guard_margin.py gets with smaller Miller capacitors. With the slewed source, OUT and the mid nodes against GUARD set the figure at ff_cold and TG a's diffusions against its well at tt. The other way, a slice slow enough for the present guard, was not simulated. By estimate, with both ramps starting together, OUT may rise no faster than about 0.065 V/µs for GUARD at 0.05 V/µs to stay within 0.3 V of it over the full swing, about 20 µs against the 2 to 3 µs of the present chain, and TG a's well could move to GUARD only once GUARD has come within 0.3 V of the input, about 25 µs after the change. The guard's own start, which here left GUARD 0.75 V behind OUT before it moved, adds to both.

The figures above are of the earlier design. The guard variant was run again on the design of commit d821635, the third design attempt, with ``.venv/bin/python studies/guard_decoder.py --cores 0,1 --run guard:tt,guard:ss_hot,guard:ff_cold --out studies/guard_decoder_third.txt`` on 2026-12-25, on the cells built from commit 770273a (the sizes of d821635); the output is studies/guard_decoder_third.txt. The source variants were not rerun, since they do not hold kt_guard.

.. list-table::
   :header-rows: 1

   * - Figure, design of commit d821635
     - tt
     - ss_hot
     - ff_cold
   * - worst forward bias (V)
     - 0.913
     - 0.526
     - 0.976
   * - GUARD's lag at VDD/2 behind OUT, least to greatest over the three changes (µs)
     - 0.47 to 2.14
     - 0.48 to 0.88
     - 0.00 to 3.29
   * - charge from the new input, changes 3 to 4, 4 to 0 and 0 to 7 (pC)
     - 56.5, 17.3, 186.6
     - 13.1, 13.7, 18.2
     - 706.4, 145.0, 1352.0

The faster guard takes the lag from 10 to 16.5 µs down to at most 3.3 µs and the charge at tt and ss_hot from nanocoulombs to tens of picocoulombs, but the forward bias stays far above 0.3 V at tt and ff_cold and still reaches 0.53 V at ss_hot. The decoder row decoder_forward_bias would fail with the guard in place of the source, which is why kt_guard is not yet placed in kt_mux8 (design review DR41). The ff_cold turn-off order row reads 0 here too, as it did for every variant of the earlier runs, for the reason given above.

Leaving VSS
~~~~~~~~~~~

studies/slice_ramp_guard.py (run by studies/slice_ramp_guard.sh, output in studies/slice_ramp_guard.txt) asks where the forward bias comes from. It runs the change of studies/slice_ramp.py, channel 0 with its input at VSS to channel 1 with its input at VDD, on schematic devices with kt_guard on GUARD in place of the 2 V/µs source: eight kt_channel with their slices, kt_addr and kt_rails as the planner joins them, 1.5 pF on GUARD, 7.8 pF on OUT, 1 µA from ideal sources into the block's IBIAS and into kt_guard's. It varies the slices' starved chain (four devices in the design; the timer's chain has the same length) and the current into kt_guard's IBIAS, whose mirrors scale every branch of the buffer with it. The figures below come from ``JOBS=8 taskset -c 0-7 studies/slice_ramp_guard.sh`` of 2026-12-25 on the tree of commit fc0a55d with the study's changes that this page's commit adds (the cells' sources were those of fc0a55d).

With the design's four devices and 1 µA the study gives a worst forward bias of 0.667, 0.449 and 0.854 V at tt, ss_hot and ff_cold, the same order as the extracted runs above (0.913, 0.526 and 0.976 V). In every run of the study the worst forward bias lies within 0.07 V of the level that OUT has reached when GUARD has risen 20 mV from VSS (column out_wake). The junctions are forward-biased while GUARD has not yet left VSS, not while it slews. Once it has left, GUARD rises at 0.28 to 0.67 V/µs from 10 to 90 % on schematic devices, and with the design's bias it crosses VDD/2 at most 1.3 µs after OUT.

The small-signal response of the buffer near VSS shows why. With every channel off and OUT held by a source, the study reads GUARD over OUT at DC levels of OUT:

.. list-table::
   :header-rows: 1

   * - OUT (V)
     - −3 dB frequency, tt / ss_hot / ff_cold (kHz)
     - GUARD over OUT at 100 Hz, tt
   * - 0
     - 2.0 / 3.2 / 2.5
     - 0.659
   * - 0.005
     - 126 / 89 / 158
     - 0.993
   * - 0.02
     - 251 / 178 / 355
     - 0.999
   * - 0.1
     - 316 / 251 / 447
     - 1.000
   * - 0.6
     - 3160 / 2240 / 3980
     - 1.000

At OUT = 0 the output NMOS sits in deep triode with GUARD a fraction of a millivolt above VSS, and a change of its gate hardly moves GUARD: the loop gain is gone and the response is a few kilohertz wide. The kt_rails current into GUARD near VSS (Gate rails, Guard load) is not the cause: with rails from behavioural sources that draw nothing from GUARD, the forward bias is 0.658, 0.447 and 0.856 V. Nor is the sign of the error at VSS: with kt_guard sensing OUT plus an ideal 1 mV it is 0.591, 0.404 and 0.816 V. From 5 to 100 mV only the PMOS pair conducts, at the 200 nA of its tail, and the loop is 0.1 to 0.45 MHz wide against about 3 MHz mid-range where the thick-oxide NMOS pair joins. A loop 0.3 MHz wide follows a ramp of 0.3 V/µs, about OUT's slope with a chain of eight, 0.16 V behind (the slope times 1 / (2π · 0.3 MHz) = 0.53 µs); the out_wake column for that chain, 0.30 to 0.64 V, holds this and the first millivolts, where the loop is a few kilohertz wide.

The worst forward bias of each variant (V, tt / ss_hot / ff_cold):

.. list-table::
   :header-rows: 1

   * - Starved chain
     - kt_guard at 1 µA
     - 2 µA
     - 4 µA
   * - 4 devices
     - 0.667 / 0.449 / 0.854
     - 0.489 / 0.385 / 0.730
     - 0.345 / 0.317 / 0.542
   * - 8 devices
     - 0.404 / 0.283 / 0.621
     - 0.248 / 0.223 / 0.439
     - 0.167 / 0.176 / 0.280
   * - 16 devices
     - 0.322 / 0.229 / 0.534
     - 0.193 / 0.183 / 0.354
     - 0.143 / 0.147 / 0.244

Only more current in the buffer together with a slower ramp brings every corner below 0.3 V: four times the bias with a chain of eight or sixteen. The chain alone does not, since the loop still starts from a few kilohertz at VSS. Both costs are large. The timer's copy of the chain stretches the time until TG a's well leaves VDD from 3.4 to 6.9 µs to 5.9 to 13.5 µs (eight) or 8.9 to 26.3 µs (sixteen), and the charge that the well leaks into a low input over that time is what fails the qinj row at ss_hot (Decoder). The buffer's current moves its input current with it: kt_guard alone at ff, 1.32 V and 27 °C draws 77.7, 135.4 and 249.1 pA from OUT at 1, 2 and 4 µA, against the 100 pA that the plan allows, and 6.5, 12.6 and 24.3 µA from the supply. A thick-oxide PMOS pair on the VSS side draws no gate current in the kit's model and gives about the same forward bias (0.370 / 0.335 / 0.584 V at 4 µA with four devices). Design attempts four and five (Design attempts) try it with the buffer's own bias raised.

The same circuit with OUT stepped up by 10 mV (``studies/slice_ramp_guard.py --step``, added to the script after the runs above and run alone on 2026-12-25 on the cells' sources of commit c6074f5; it is the file's last section) shows a second weakness. GUARD's overshoot, as a fraction of the step:

.. list-table::
   :header-rows: 1

   * - OUT before the step (V)
     - tt
     - ss_hot
     - ff_cold
   * - 0.05
     - 0.142
     - 0.178
     - 0.141
   * - 0.2
     - 0.147
     - 0.449
     - 0.140
   * - 0.3
     - 0.259
     - 0.899
     - 0.150
   * - 0.4
     - 0.981
     - 0.620
     - 0.505
   * - VDD/2
     - 0.351
     - 0.372
     - 0.559

Between 0.2 and 0.4 V the two input pairs hand over, and there the loop rings close to instability: 90 % overshoot at 0.3 V at ss_hot and 98 % at 0.4 V at tt, where the small-signal response also peaks (2.8 at 0.3 V at ss_hot). The loop bench reads the phase margin at 0.05 V, VDD/2 and VDD − 0.05 V only and does not see it (design review DR42). The schematic with 1.5 pF on GUARD and every channel off is not the extraction that the bench runs, and the overshoot at VDD/2 (35 to 56 %) is larger than the bench's margins of 42 to 51 degrees would give, so the two do not yet agree; this was not traced.

Layout
------

kt_guard is drawn by kirtile.layout.guard from kirtile.sizing.GUARD, so a size changed after review redraws the cell without other edits. At the design sizes and the ring of specs/obs8.yaml the cell is 1262.5 × 109.5 µm with its origin at the lower left corner. The blocks stand on two rows either side of one routing channel that runs east to west.

.. list-table::
   :header-rows: 1

   * - Row, west to east
     - Blocks
   * - south (y from 3.0 µm)
     - kt_guard_mirror_n, kt_guard_mirror_p, kt_guard_mirror_q and kt_guard_mirror_t (x 7.6 to 77.4 µm); the fold ring with xpca, xpcb, xflp, xabp, xdpc and xrap, then xnca, xncb, xfln, xabn, xdnc and xran (x 82.0 to 167.5 µm); the output ring with xrop, xop, xon and xron under one ThickGateOx field (x 172.1 to 201.8 µm); the MIM capacitors xccp and xccn (x 204.8 to 236.2 µm); kt_guard_pair_bot (x 244.8 to 1260.5 µm)
   * - north (y from 61.3 µm, blocks mirrored so that their pins face the channel)
     - xrin and xrfb (x 6.0 to 9.9 µm); kt_guard_pair_ip (x 19.3 to 151.3 µm); xtap in a ring of its own under one ThickGateOx field (x 155.9 to 173.4 µm); kt_guard_pair_in (x 182.0 to 430.3 µm); kt_guard_pair_top (x 439.7 to 691.7 µm); xdnb in its ring (x 696.3 to 1103.7 µm), across the channel from the bottom pair

Each pair is a kt_pair cell of its type and each mirror a kt_mirror cell, both with their own rings. The units of kt_guard_pair_in are 30 µm tall, so that row has a body tap at each end of its units and does not rely on its guard ring for the latch-up rule LU.b. `make rules` (kirtile.checks.rules) finds every part of N+ Activ in the cell within 17.28 µm of a substrate tie, the worst halfway along the units of kt_guard_pair_in, and tests/test_guard_layout.py requires every unit of the four pair rows to lie within 19 µm of its row's own taps with the guard ring left out. The plain devices are the kit's PCells. Within a ring their sources join on one Metal2 strap and their drains on another, their gates on a poly bar below the device, and each PMOS has an n+ tap on VDD in its NWell beside it. With the nwell ring style, which has no p+ ring, every plain NMOS also takes an L-shaped p+ tap on VSS along its west side and under its gate bar. xrin and xrfb are vertical, 2.5 µm apart, with the same heads and the same wiring at each end. The top plates of the MIM capacitors reach GUARD through a TopMetal1 tab to a Metal5 island, and the bottom plates reach GP and GN through Via4 under their north edge.

The channel holds one Metal4 track for each net, 0.8 µm apart. The south row reaches it on Metal3 and the north row on Metal5. Pins on a block's west edge run out on their own metal to columns in the gap west of the block, taken in an order that keeps every column clear of the other pins' lines. VSS and VDD run on Metal2 rails along the bottom and top edges, VSS outermost, and are joined at the west end by two Metal3 columns that also meet the VDD and VSS tracks. Every ring tie reaches its rail on Metal3, because the ring checker follows a ring to its supply label through Metal4 at most. The device terminals on VDD and VSS use the channel's supply tracks.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer and place
   * - OUT, GUARD, IBIAS
     - Metal4, the west ends of their tracks
   * - VDD, VSS
     - Metal2, the west ends of the bottom rails

The layout notes below are followed as drawn.

- xina and xinb in one kt_pair with dummies, common centroid, inside a p+ ring. xtap beside them, away from the pair's centroid, since its match to the pair does not matter. It sits in its own ring just west of kt_guard_pair_in.
- xipa and xipb in one kt_pair in an NWell of their own on TP, not on VDD.
- xtopa and xtopb, xbota and xbotb each in their own kt_pair, common centroid. Their match sets a third of the offset near VDD and more than half of it near VSS.
- xrin and xrfb of equal geometry, side by side, with the same contact heads, since R fb sets the offset near VDD.
- INP, INN, GP and GN are high-impedance and sensitive. INP is an OUT-side node and counts in the leakage row, so no junction other than the gates of xipa and xina may sit on it. INP carries only those gates and the poly head of xrin. The tracks of INP and INN are the two northmost of the channel, next to the input blocks, and those of GP and GN lie just above the supply tracks, next to the output stage. Each keeps an empty track to either side. At the design sizes INP runs 175 µm, INN 169 µm, GP 127 µm and GN 146 µm.
- The output devices carry up to a few µA, so GUARD and their sources need no wide metal, but xop must have its NWell on VDD with taps within the rings' pitch. Its n+ tap runs the height of the device, contacted at no more than the tap pitch.

``signoff run signoff/obs8.toml --only drc,lvs`` on the tree of commit f03a8b4 finds no DRC violation in kt_guard and matches its 136 devices and five ports, and the ring checker passes on it (132 devices, 24 rings). kt_guard passes DRC, LVS and the ring checker in the same way with the ptap and nwell ring styles and at tap pitches of 0.68, 2.5 and 12 µm (tests/cases), and with a longer R in and R fb (60 µm) and a four-unit input pair, the redraw of tests/test_guard_layout.py. That redraw now also takes the other tap and Miller choices (Design attempts): a copy of the tree of commit 5fe47de with GUARD set to the redraw's sizes, the tap device beside xina and the Miller capacitors on TP2 and BN2, passed ``signoff run --only drc,lvs`` with a configuration that lists kt_guard alone (DRC clean, LVS matched), and the test's ring checker and device count pass on it. The cell is not yet placed in kt_mux8, and the stack benches other than benches/mux_leakage_guard.sp still drive GUARD from behavioural sources.

Bench
-----

Three benches run the extracted kt_guard (with wire resistance) at the three corners of the specification. Each loads GUARD with the DC load of the table under Load, sinking and sourcing, and benches/guard.sp also runs a copy without load. The load current is keyed by supply and temperature, so a run at any other combination fails.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit
     - Figures
   * - benches/guard.sp
     - three kt_guard on one ideal source at OUT, swept in one dc sweep: 50 mV steps, 5 mV steps within 0.1 V of each rail and 1 mV steps over the last 5 mV, to VSS + 1 mV and VDD − 1 mV (design review DR34)
     - least and greatest GUARD − OUT near VSS (OUT ≤ 0.1 V), near VDD (VDD − 0.1 V ≤ OUT < VDD) and elsewhere; current out of the OUT pin, worst magnitude and signed at OUT = 0; error without load at 0.05 V and VDD − 0.05 V
   * - benches/guard_step.sp
     - one kt_guard driving kt_rails, eight kt_channel (channel 0 selected, seven off with their inputs at VSS and VDD) and 0.1 pF for the GUARD bus; OUT steps from 0 to min(1.2 V, VDD) and back, 60 and 30 µs apart
     - settling within 1 mV of the level before the next edge, and the slew between 10 % and 90 % of the step, slower of the two load directions
   * - benches/guard_loop.py with benches/guard_loop.sp
     - six kt_guard at OUT = 0.05 V, VDD/2 and VDD − 0.05 V, each a copy of the extraction whose R fb takes its GUARD end from an extra port, loaded by the capacitance of the table under Load
     - phase margin and unity-gain frequency at each point, and the least margin with its frequency

The loop is broken at the GUARD end of R fb, the break of studies/guard.py, by Middlebrook's double injection: a voltage source in series and a current injected at the break, each in its own ac run, combined as (Tv Ti − 1)/(Tv + Ti + 2). Neither source carries DC, so the operating point is the closed loop's. The break lies inside the cell, so a plain deck cannot reach it, and the bench is a command that edits signoff's extraction. A command bench receives kt_guard's netlist alone, which is why the stack's load enters as its capacitance at 100 kHz. studies/guard_break.py (output in studies/guard_break.txt, run on the tree of commit 2b68e32) compares the methods on the schematic. The voltage injection alone, as used by studies/guard.py and studies/guard_margin.py, reads 0.5 to 4.5 degrees above Middlebrook's method, because R fb and the gates behind it are not a high impedance against the output at 200 kHz. The capacitance reads at most 0.8 degrees below the devices with OUT low or mid and up to 3.8 degrees below at VDD − 0.05 V. The loop gain read from the closed loop as v(INN)/(v(INP) − v(INN)) comes within 2.9 degrees near unity gain, but the input pairs' common-mode gain dominates it at low frequency (in a first run of the study its phase at 10 Hz lay beyond 90 degrees), so it was not used.

Every deck carries a 1 PΩ shunt at each node. Without it the operating point at OUT = 0 was not found at ff_cold in one of two extractions, and in another a sweep point at 1 mV settled with GUARD 0.75 V above OUT. benches/guard.sp sweeps an index into a table of OUT values, because each separate sweep starts from an operating point of its own, which took longer than the sweep itself.

The figures below are of the earlier design, the sizes before commit d821635, and come from ``signoff run signoff/obs8.toml --only spec`` on the tree of commit a67265c. The error rows hold the plan's table as limits, and the input current row the 0.1 nA of the leakage row at ff, 1.32 V and 27 °C. The rows are stretch rows, which gate nothing.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - error, OUT ≤ 0.1 V (mV)
     - −0.134 to 0.129
     - −0.336 to 0.477
     - −0.131 to 0.098
     - −2 to 2
   * - error, VDD − 0.1 V ≤ OUT < VDD (mV)
     - 0.699 to 0.881
     - 0.194 to 1.089
     - 0.726 to 0.852
     - 0 to 2
   * - error, elsewhere (mV)
     - −0.132 to 0.874
     - −0.207 to 1.090
     - −0.130 to 0.845
     - −50 to 50
   * - current out of OUT, worst (pA)
     - 38.3
     - 18.4
     - 52.5
     -
   * - phase margin, least (deg)
     - 18.1
     - 15.3
     - 20.5
     - 45
   * - unity-gain frequency there (kHz)
     - 197
     - 141
     - 266
     -
   * - settling within 1 mV after a step up / down (µs)
     - 22.5 / 9.5
     - 20.3 / 9.7
     - 38.7 / 6.5
     -
   * - slew rising / falling (V/µs)
     - 0.049 / 0.174
     - 0.054 / 0.153
     - 0.047 / 0.169
     -

At ff, 1.32 V and 27 °C the current out of OUT is 76.1 pA at worst and 76.0 pA at OUT = 0, against 100 pA. The least phase margin lies mid-range at every corner, with the load sourcing, and the margin stays below 45 degrees at VDD − 0.05 V too (28.1 to 32.8 degrees with the load sourcing). With OUT at 0.05 V it is 39.9 to 51.5 degrees. The same bench on the schematic gives 26.4 degrees at ss_hot mid-range (studies/guard_break.txt, capacitance column), so the extracted wiring costs about ten degrees. Near VDD the least error comes at VDD − 1 mV with the load sinking, 0.194 mV at ss_hot. The ss_hot deck of that run, rerun by ngspice with every point written out, gives 0.680 mV at VDD − 2 mV and 0.793 mV at VDD − 5 mV, the study's last point.

In the same signoff run benches/guard.sp ran ten mismatch samples with signoff's fixed seeds at tt for the error, and ten at ff, 1.32 V and 27 °C for the input current. Samples at tt alone keep the guard benches inside their CI budget (CI budget, Benches).

.. list-table::
   :header-rows: 1

   * - Figure, ten samples
     - Value
   * - error, OUT ≤ 0.1 V (mV)
     - −0.972 to 0.828
   * - error, VDD − 0.1 V ≤ OUT < VDD (mV)
     - 0.087 to 1.612
   * - sample sigma of the error without load at OUT = 0.05 V (mV)
     - 0.468
   * - sample sigma at VDD − 0.05 V (mV)
     - 0.405
   * - current out of OUT at ff, 1.32 V, 27 °C, worst (pA)
     - 81.7

Every sample meets the table. Near VDD the least error of 0.087 mV leaves little room (design review DR31). In runs made with ``signoff sim signoff/obs8.toml guard --corner tt --samples 40`` on the tree of commit a67265c, the sigma near VDD was 0.366 mV on the extraction and 0.278 mV on the schematic (``--schematic``), and near VSS 0.508 and 0.452 mV.

The design of commit d821635, the third attempt, was run through the same three benches with ``signoff run signoff/third.toml --only spec``, a configuration that holds the guard benches and their rows alone, on a copy of the tree of commit 6f6b8c6 with GUARD set to the third attempt's sizes. Commit d821635 took those sizes unchanged. The copy also passed DRC and LVS of kt_guard in ``signoff run signoff/third.toml --only drc,lvs,pex``.

.. list-table::
   :header-rows: 1

   * - Figure, design of commit d821635
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - error, OUT ≤ 0.1 V (mV)
     - −0.128 to 0.146
     - −0.318 to 0.565
     - −0.110 to 0.112
     - −2 to 2
   * - error, VDD − 0.1 V ≤ OUT < VDD (mV)
     - 0.788 to 0.876
     - 0.270 to 1.146
     - 0.658 to 0.671
     - 0 to 2
   * - error, elsewhere (mV)
     - −0.127 to 0.879
     - −0.191 to 1.151
     - −0.108 to 0.673
     - −50 to 50
   * - current out of OUT, worst (pA)
     - 38.3
     - 18.4
     - 52.5
     -
   * - phase margin, least (deg)
     - 49.5
     - 51.4
     - 42.4
     - 45
   * - unity-gain frequency there (kHz)
     - 745
     - 496
     - 1125
     -
   * - settling within 1 mV after a step up / down (µs)
     - 4.8 / 2.1
     - 2.8 / 2.2
     - 31.0 / 1.5
     -
   * - slew rising / falling (V/µs)
     - 0.212 / 0.831
     - 0.337 / 0.741
     - 0.139 / 0.730
     -

At ff, 1.32 V and 27 °C the current out of OUT is 76.3 pA at worst and 76.2 pA at OUT = 0. Ten samples at tt give −0.957 to 1.388 mV near VSS and 0.394 to 1.418 mV near VDD, sample sigmas of 0.531 and 0.262 mV, and 79.4 pA at worst for the input current at ff, 1.32 V and 27 °C. tests/after_signoff/test_guard_figures.py, run on a build of commit d821635 with that run's values.csv in place of signoff's own, passes its three comparisons; it does not print its estimates, so they are not given here.

tests/after_signoff/test_guard_figures.py compares two figures with a second calculation.

- Offset sigma. Each group of MOS units of the schematic that shares its four nets takes a threshold shift of 1 mV on one unit, and the change of the error at 0.05 V and VDD − 0.05 V at tt is that unit's sensitivity. Each unit varies by the kit's coefficient over the square root of its area, so the estimate is Pelgrom's with every device in place of the input pairs alone. It gives 0.440 mV near VSS and 0.315 mV near VDD, and the samples lie 1.06 and 1.29 times above it. Near VDD the PMOS cascodes xpca and xpcb (4 / 1 µm) give 0.161 and 0.164 mV, as much as the NMOS input pair (0.127 and 0.129 mV for its two sides), and the gm estimate under Comparisons leaves them out. These figures come from the test's deck, run by hand on the tree of commit a67265c.
- Gate current. The estimate under Comparisons, with the source and drain of xipa from the schematic at ff, 1.32 V, 27 °C and OUT = 0, gives 113.2 pA for the channel and 5.2 pA for the edges, 1.56 times the 76.0 pA of the extraction.

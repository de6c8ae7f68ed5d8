Package model
=============

kirtile.models.package models the bondwire and the package pin that carry the mux output to the board. It follows section 4.2 and Appendix A of the thesis "Substrate Noise Coupling Analysis in 0.18 µm Silicon Germanium (SiGe) and Silicon on Insulator (SOI) Processes" (Oregon State University, 2004), whose test chips sat in a 132-pin ceramic PGA with 1 mil gold bondwires. The bandwidth row's conditions name this model, and the early bandwidth bench below uses it on kt_mux8 alone.

Bondwire
--------

.. list-table::
   :header-rows: 1

   * - Function
     - Model
     - Units
   * - ``bondwire_resistance_ohm(length_mm, resistivity_ohm_um, area_um2)``
     - R = ρl / A (equation 4.1), gold at 22.1 mΩ·µm and a 1 mil wire of 506.7 µm² unless given
     - mm, Ω·µm, µm², result in Ω
   * - ``bondwire_inductance_nh(length_mm)``
     - 1 nH/mm, as in section 4.2
     - mm, result in nH
   * - ``mutual_inductance_nh(length_mm, spacing_mm)``
     - M = (µ0 l / 2π) [ln(2l / D) − 1 + D / l] (equation 4.2), for two wires of one length
     - mm, result in nH
   * - ``coupling_coefficient(mutual_nh, first_nh, second_nh)``
     - K = M / √(L1 L2) (equation 4.3)
     - nH

Every length, spacing, area, resistivity and inductance must be a finite number above zero. The spacing must also be smaller than the length, because equation 4.2 is an approximation for wires much longer than their spacing and turns negative once the spacing reaches about twice the length. A mutual inductance above √(L1 L2) is refused, since K would exceed 1. Each refusal raises PackageError with the input and its limit.

The thesis gives two worked figures in section 4.2, and tests/test_package.py recomputes both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Computed
     - Printed
   * - R of a 1 mil gold wire of 5 mm
     - 0.218 Ω
     - about 220 mΩ
   * - M for l = 5 mm and D = 0.43 mm
     - 2.23 nH
     - 2.11 nH
   * - K with L1 = 4.8 nH and L2 = 5.2 nH, from the computed M
     - 0.447
     - 0.42
   * - K from the printed M
     - 0.422
     - 0.42

Equation 4.2 gives 2.23 nH for the printed inputs, not 2.11 nH. The printed M is therefore reported as compared only and is not used as a check of the code. K from the printed M agrees with the printed 0.42, so equation 4.3 and the inductances are as printed.

Package pin
-----------

``pin_subcircuit(name, pin, bondwire_mm)`` writes one pin as a SPICE subcircuit with the ports die, board and ref (the package ground). An optional bondwire of the given length (equation 4.1 and 1 nH/mm in series) runs from die to the bond finger. R1 and L1 then lead to C1, and R2 and L2 lead on to the board port, where C2 sits. The text of the thesis holds only the captions of Figure 4.4 and Figure A-3, so this order of the elements is the project's reading of the table's column names. It has no visible effect on the bandwidth, since at 5 MHz the pin's series elements add less than 1 Ω and 0.5 Ω of reactance to a path of about 2 kΩ.

Pin data
--------

kirtile/models/data/pga132_pins.csv holds Table A-3 (PGA132 package pin parasitic values) with one row per group of bond fingers and the columns pins, r1_ohm, l1_nh, c1_pf, r2_ohm, l2_nh and c2_pf. It is generated, and its first line says so.

.. code-block:: text

   python -m kirtile.models.pga132 REFERENCE --out kirtile/models/data/pga132_pins.csv

The script reads the plain text of the thesis, finds the table by its header line and takes rows up to the table's caption. Every cell that is not a plain decimal number is reported on stderr with its line and written as missing, never guessed. The report is repeated as comment lines in the data file. A missing or changed header, a row of the wrong length, a list of bond fingers that is not a list of numbers, a missing caption, or a set of pins that is not exactly 1 to 132 stops the script with exit status 1, and nothing is written. ``read_pins`` reads the data file and returns a missing cell as None.

On the thesis's text the script reported seven cells, the L2 column of every row whose R2 is 0.0433 Ω, each printed as "0.69.".

.. list-table::
   :header-rows: 1

   * - Bond fingers with L2 missing
   * - 15, 18, 48, 51, 81, 84, 114, 117
   * - 9, 25, 42, 58, 75, 91, 108, 124
   * - 10, 23, 43, 56, 76, 89, 109, 122
   * - 7, 24, 40, 57, 73, 90, 106, 123
   * - 5, 26, 38, 59, 71, 92, 104, 125
   * - 2, 29, 35, 62, 68, 95, 101, 128
   * - 32, 65, 98, 131

tests/fixtures/pga132_table_a3.txt is the table as it stands in the thesis, and tests/test_package.py requires the script's output on it to equal the committed data file. ``pin_subcircuit`` refuses a row with a missing value. ``largest_shunt`` picks the row with the largest C1 + C2 and refuses rows with a missing capacitance. It picks pins 4, 31, 37, 64, 70, 97, 103 and 130, with R1 = 0.140 Ω, L1 = 4.65 nH, C1 = 2.20 pF, R2 = 0.291 Ω, L2 = 4.65 nH and C2 = 3.10 pF, 5.30 pF in all. Both capacitances shunt the path at 5 MHz, so the bandwidth benches take that row rather than the one with the largest C1 (4.27 pF in all).

Early bandwidth bench
---------------------

The bandwidth row is measured through the pad on kt_obs8, which does not exist yet. benches/mux_bandwidth.sp (written by benches/make_benches.py) applies the row's conditions to kt_mux8 alone, with its own kt_rails and decoder, as the stretch rows mux_bandwidth, mux_bandwidth_low, mux_bandwidth_mid and mux_bandwidth_high. Channel 0 is selected and its input is driven by an ideal source at 0.1 V, VDD/2 and VDD − 0.1 V with 1 V of ac. The off inputs sit at VSS. OUT reaches the pad through R sec, a kit rppd resistor of 2 by 3.6 µm (500 Ω at tt) that stands in for the pad cell's, then the pin above with a 5 mm bondwire, and 2 pF at the board end. GUARD follows OUT at both signs of the guard error table. Because nothing loads OUT at DC, GUARD takes its DC level and error bound from the input and its ac part from OUT. With the bound read from OUT itself, its step at 0.1 V lay on the operating point of the low level and no operating point was found. One ac sweep from 100 kHz to 100 MHz at 20 points a decade serves all six instances, and f3db is read where the board end lies 3 dB below the input.

At 100 kHz the bench also reads the path, so that the worst case can be explained. Ron is the real part of the input less OUT over the input current, R sec the real part of OUT less PAD over the current into the pin, and the capacitance is the imaginary part of the input current over ωV. The path's figures are those of the instance with the least f3db.

The figures below come from ``signoff sim signoff/obs8.toml mux_bandwidth --corner CORNER`` of 2026-12-24 on the tree of commit 0fb1737, tt and ff_cold under ``taskset -c 6`` and ss_hot under ``taskset -c 7``. Each level gives the worse sign of the guard error.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - f3db, input at 0.1 V (MHz)
     - 30.31
     - 25.47
     - 32.59
   * - f3db, input at VDD/2 (MHz)
     - 16.96
     - 9.84
     - 25.48
   * - f3db, input at VDD − 0.1 V (MHz)
     - 16.92
     - 13.49
     - 19.49
   * - worst f3db (MHz)
     - 16.92
     - 9.84
     - 19.49
   * - margin to 5 MHz (MHz)
     - 11.92
     - 4.84
     - 14.49
   * - path at the worst case, input to PAD (Ω)
     - 1273
     - 2178
     - 1106
   * - Ron of kt_mux8 (Ω)
     - 773
     - 1624
     - 654
   * - R sec (Ω)
     - 500
     - 554
     - 452
   * - capacitance charged from the input (pF)
     - 7.48
     - 7.49
     - 7.47

The worst case at ss_hot is the input at VDD/2 (0.54 V) with GUARD 50 mV above OUT. There the switch's Ron makes 75 % of the path and R sec the rest, while the pin's 5.30 pF makes 71 % of the capacitance, the board's 2 pF 27 % and the block itself 0.19 pF. With 7.49 pF, 5 MHz allows a path of 4.25 kΩ. The ron row's worst input at ss_hot is 0.6 V, between the bench's levels, where the stack reads 1926 Ω (doc/mux.rst), and by one pole that input would give about 8.6 MHz.

Second calculation
~~~~~~~~~~~~~~~~~~

tests/after_signoff/test_bandwidth_figures.py compares the worst f3db at each corner with one pole, 1 / (2π R C), from the bench's own path resistance plus the bondwire, R1 and R2 (0.65 Ω), and its own capacitance. The capacitance must lie between the pin and board's 7.30 pF and 7.80 pF, the budget's 0.5 pF for the block, and the estimate must lie within 10 % of the bench, which catches a factor of 2 in either. R sec at tt is compared with its sheet resistance, 260 Ω per square over 3.6 by 2.006 µm plus the model's head resistance of 17.5 Ω at each end (501.6 Ω), within 3 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench (MHz)
     - One pole (MHz)
     - Ratio
   * - tt
     - 16.92
     - 16.71
     - 0.988
   * - ss_hot
     - 9.84
     - 9.75
     - 0.991
   * - ff_cold
     - 19.49
     - 19.25
     - 0.988

The estimate reads about 1 % low at each corner, because part of the block's capacitance lies inside Ron rather than at its end. These ratios were computed from the values of the three runs above with the test's own functions. The test itself runs in ``make test`` after the whole ``signoff run``.

What the bench leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~

GUARD follows OUT in the ac analysis, so the capacitance from OUT and the off channels' mid nodes to GUARD is bootstrapped. A copy of the ss_hot deck with GUARD held at its DC level in the ac analysis, run by ngspice alone on core 7, gave 9.78 MHz and 7.58 pF, 0.6 % below the bench, so a guard buffer slower than the path changes little. The pad cell's ESD fingers (about 219 fF by the plan's estimate), the secondary diodes, the guard buffer's input behind R in and the pad's own metal are not in the bench. By one pole, 0.3 pF more lowers the worst figure at ss_hot by 4 %. The stack is extracted with capacitance only, and its wiring adds about 55 Ω at ss_hot (doc/mux.rst). R sec is the kit's rppd at each corner's resistor corner, and the pad cell's own R sec will replace it.

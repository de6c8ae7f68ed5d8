kt_mux8 -3 dB bandwidth through R sec and a package pin into 2 pF
* written by benches/make_benches.py; edit that script, not this file
* GUARD comes from behavioural sources until kt_guard exists: the followed node plus and
* minus the guard error bound (2 mV within 0.1 V of a rail, 50 mV elsewhere), clipped at
* the rails. each instance has its own kt_rails, biased by 1 uA into IBIAS from an ideal
* source, and selects its channel through A0 to A2 with EN high.
* here GUARD follows OUT. nothing loads OUT at DC, so it sits at the input, and GUARD
* takes its DC level and error bound from the input and its ac part from OUT. read from
* OUT alone, the bound's step at 0.1 V lay at the low level's operating point, which was
* then not found. channel 0 is selected, its input driven by an ideal source at 0.1 V,
* VDD/2 or VDD - 0.1 V with 1 V of ac, one instance for each level and sign of the guard
* error. the off inputs sit at VSS. OUT reaches the pad through R sec, a kit rppd resistor
* of 2 by 3.6 um (about 500 ohm at tt) standing in for the pad cell's, then a 5 mm
* bondwire at 1 nH/mm and the PGA132 pin with the largest C1 + C2, pins
* 4 31 37 64 70 97 103 130 of Table A-3 in "Substrate Noise Coupling Analysis in 0.18 um
* Silicon Germanium (SiGe) and Silicon on Insulator (SOI) Processes", and 2 pF at the
* board end. the pad cell's ESD devices and the guard buffer's input are left out. f3db is
* read where the board end lies 3 dB below the input. at 100 kHz the real part
* of the input less OUT over the input current gives Ron, OUT less PAD over the current
* into the pin gives R sec, and the imaginary part of the input current gives the
* capacitance that the input charges.

vdd vdd 0 {vdd}
vss vss 0 0

.options klu
* package pin 4 31 37 64 70 97 103 130
.subckt pga132_pin die board ref
rbond die bond 0.218078
lbond bond finger 5n
r1 finger first 0.14
l1 first inner 4.65n
c1 inner ref 2.2p
r2 inner second 0.291
l2 second board 4.65n
c2 board ref 3.1p
.ends pga132_pin
vin_low_plus in_low_plus 0 dc 0.1 ac 1
bguard_low_plus guard_low_plus 0 v = max(0, min(v(vdd), v(in_low_plus) + (2m + 48m*(v(in_low_plus) > 0.1001)*(v(in_low_plus) < v(vdd) - 0.1001)))) + v(out_low_plus) - v(in_low_plus)
ibias__low_plus vdd ibias__low_plus 1u
x_low_plus in_low_plus vss vss vss vss vss vss vss out_low_plus guard_low_plus vss vss vss vdd vgh__low_plus vgl__low_plus ibias__low_plus vdd vss kt_mux8
xrsec_low_plus out_low_plus pad_low_plus vss rppd w=2e-6 l=3.6e-6 b=0
vpad_low_plus pad_low_plus die_low_plus 0
xpin_low_plus die_low_plus board_low_plus 0 pga132_pin
cboard_low_plus board_low_plus 0 2p
vin_low_minus in_low_minus 0 dc 0.1 ac 1
bguard_low_minus guard_low_minus 0 v = max(0, min(v(vdd), v(in_low_minus) - (2m + 48m*(v(in_low_minus) > 0.1001)*(v(in_low_minus) < v(vdd) - 0.1001)))) + v(out_low_minus) - v(in_low_minus)
ibias__low_minus vdd ibias__low_minus 1u
x_low_minus in_low_minus vss vss vss vss vss vss vss out_low_minus guard_low_minus vss vss vss vdd vgh__low_minus vgl__low_minus ibias__low_minus vdd vss kt_mux8
xrsec_low_minus out_low_minus pad_low_minus vss rppd w=2e-6 l=3.6e-6 b=0
vpad_low_minus pad_low_minus die_low_minus 0
xpin_low_minus die_low_minus board_low_minus 0 pga132_pin
cboard_low_minus board_low_minus 0 2p
vin_mid_plus in_mid_plus 0 dc {vdd/2} ac 1
bguard_mid_plus guard_mid_plus 0 v = max(0, min(v(vdd), v(in_mid_plus) + (2m + 48m*(v(in_mid_plus) > 0.1001)*(v(in_mid_plus) < v(vdd) - 0.1001)))) + v(out_mid_plus) - v(in_mid_plus)
ibias__mid_plus vdd ibias__mid_plus 1u
x_mid_plus in_mid_plus vss vss vss vss vss vss vss out_mid_plus guard_mid_plus vss vss vss vdd vgh__mid_plus vgl__mid_plus ibias__mid_plus vdd vss kt_mux8
xrsec_mid_plus out_mid_plus pad_mid_plus vss rppd w=2e-6 l=3.6e-6 b=0
vpad_mid_plus pad_mid_plus die_mid_plus 0
xpin_mid_plus die_mid_plus board_mid_plus 0 pga132_pin
cboard_mid_plus board_mid_plus 0 2p
vin_mid_minus in_mid_minus 0 dc {vdd/2} ac 1
bguard_mid_minus guard_mid_minus 0 v = max(0, min(v(vdd), v(in_mid_minus) - (2m + 48m*(v(in_mid_minus) > 0.1001)*(v(in_mid_minus) < v(vdd) - 0.1001)))) + v(out_mid_minus) - v(in_mid_minus)
ibias__mid_minus vdd ibias__mid_minus 1u
x_mid_minus in_mid_minus vss vss vss vss vss vss vss out_mid_minus guard_mid_minus vss vss vss vdd vgh__mid_minus vgl__mid_minus ibias__mid_minus vdd vss kt_mux8
xrsec_mid_minus out_mid_minus pad_mid_minus vss rppd w=2e-6 l=3.6e-6 b=0
vpad_mid_minus pad_mid_minus die_mid_minus 0
xpin_mid_minus die_mid_minus board_mid_minus 0 pga132_pin
cboard_mid_minus board_mid_minus 0 2p
vin_high_plus in_high_plus 0 dc {vdd-0.1} ac 1
bguard_high_plus guard_high_plus 0 v = max(0, min(v(vdd), v(in_high_plus) + (2m + 48m*(v(in_high_plus) > 0.1001)*(v(in_high_plus) < v(vdd) - 0.1001)))) + v(out_high_plus) - v(in_high_plus)
ibias__high_plus vdd ibias__high_plus 1u
x_high_plus in_high_plus vss vss vss vss vss vss vss out_high_plus guard_high_plus vss vss vss vdd vgh__high_plus vgl__high_plus ibias__high_plus vdd vss kt_mux8
xrsec_high_plus out_high_plus pad_high_plus vss rppd w=2e-6 l=3.6e-6 b=0
vpad_high_plus pad_high_plus die_high_plus 0
xpin_high_plus die_high_plus board_high_plus 0 pga132_pin
cboard_high_plus board_high_plus 0 2p
vin_high_minus in_high_minus 0 dc {vdd-0.1} ac 1
bguard_high_minus guard_high_minus 0 v = max(0, min(v(vdd), v(in_high_minus) - (2m + 48m*(v(in_high_minus) > 0.1001)*(v(in_high_minus) < v(vdd) - 0.1001)))) + v(out_high_minus) - v(in_high_minus)
ibias__high_minus vdd ibias__high_minus 1u
x_high_minus in_high_minus vss vss vss vss vss vss vss out_high_minus guard_high_minus vss vss vss vdd vgh__high_minus vgl__high_minus ibias__high_minus vdd vss kt_mux8
xrsec_high_minus out_high_minus pad_high_minus vss rppd w=2e-6 l=3.6e-6 b=0
vpad_high_minus pad_high_minus die_high_minus 0
xpin_high_minus die_high_minus board_high_minus 0 pga132_pin
cboard_high_minus board_high_minus 0 2p

.control
set num_threads=1
ac dec 20 100k 100meg
meas ac f3db_low_plus when vdb(board_low_plus)=-3 fall=1
let switch_low_plus = (v(in_low_plus) - v(out_low_plus)) / (-i(vin_low_plus))
let secondary_low_plus = (v(out_low_plus) - v(pad_low_plus)) / i(vpad_low_plus)
let admittance_low_plus = (-i(vin_low_plus)) / v(in_low_plus)
let ron_low_plus = real(switch_low_plus[0])
let rsec_low_plus = real(secondary_low_plus[0])
let path_low_plus = ron_low_plus + rsec_low_plus
let cap_low_plus = imag(admittance_low_plus[0]) / (2 * pi * 100000)
meas ac f3db_low_minus when vdb(board_low_minus)=-3 fall=1
let switch_low_minus = (v(in_low_minus) - v(out_low_minus)) / (-i(vin_low_minus))
let secondary_low_minus = (v(out_low_minus) - v(pad_low_minus)) / i(vpad_low_minus)
let admittance_low_minus = (-i(vin_low_minus)) / v(in_low_minus)
let ron_low_minus = real(switch_low_minus[0])
let rsec_low_minus = real(secondary_low_minus[0])
let path_low_minus = ron_low_minus + rsec_low_minus
let cap_low_minus = imag(admittance_low_minus[0]) / (2 * pi * 100000)
meas ac f3db_mid_plus when vdb(board_mid_plus)=-3 fall=1
let switch_mid_plus = (v(in_mid_plus) - v(out_mid_plus)) / (-i(vin_mid_plus))
let secondary_mid_plus = (v(out_mid_plus) - v(pad_mid_plus)) / i(vpad_mid_plus)
let admittance_mid_plus = (-i(vin_mid_plus)) / v(in_mid_plus)
let ron_mid_plus = real(switch_mid_plus[0])
let rsec_mid_plus = real(secondary_mid_plus[0])
let path_mid_plus = ron_mid_plus + rsec_mid_plus
let cap_mid_plus = imag(admittance_mid_plus[0]) / (2 * pi * 100000)
meas ac f3db_mid_minus when vdb(board_mid_minus)=-3 fall=1
let switch_mid_minus = (v(in_mid_minus) - v(out_mid_minus)) / (-i(vin_mid_minus))
let secondary_mid_minus = (v(out_mid_minus) - v(pad_mid_minus)) / i(vpad_mid_minus)
let admittance_mid_minus = (-i(vin_mid_minus)) / v(in_mid_minus)
let ron_mid_minus = real(switch_mid_minus[0])
let rsec_mid_minus = real(secondary_mid_minus[0])
let path_mid_minus = ron_mid_minus + rsec_mid_minus
let cap_mid_minus = imag(admittance_mid_minus[0]) / (2 * pi * 100000)
meas ac f3db_high_plus when vdb(board_high_plus)=-3 fall=1
let switch_high_plus = (v(in_high_plus) - v(out_high_plus)) / (-i(vin_high_plus))
let secondary_high_plus = (v(out_high_plus) - v(pad_high_plus)) / i(vpad_high_plus)
let admittance_high_plus = (-i(vin_high_plus)) / v(in_high_plus)
let ron_high_plus = real(switch_high_plus[0])
let rsec_high_plus = real(secondary_high_plus[0])
let path_high_plus = ron_high_plus + rsec_high_plus
let cap_high_plus = imag(admittance_high_plus[0]) / (2 * pi * 100000)
meas ac f3db_high_minus when vdb(board_high_minus)=-3 fall=1
let switch_high_minus = (v(in_high_minus) - v(out_high_minus)) / (-i(vin_high_minus))
let secondary_high_minus = (v(out_high_minus) - v(pad_high_minus)) / i(vpad_high_minus)
let admittance_high_minus = (-i(vin_high_minus)) / v(in_high_minus)
let ron_high_minus = real(switch_high_minus[0])
let rsec_high_minus = real(secondary_high_minus[0])
let path_high_minus = ron_high_minus + rsec_high_minus
let cap_high_minus = imag(admittance_high_minus[0]) / (2 * pi * 100000)
let f3db_low_0 = f3db_low_plus
let f3db_low_1 = (f3db_low_0 + f3db_low_minus - abs(f3db_low_0 - f3db_low_minus)) / 2
let f3db_low = f3db_low_1
let f3db_low_mhz = 1e-6 * f3db_low
echo "f3db_low_mhz = $&f3db_low_mhz"
let f3db_mid_0 = f3db_mid_plus
let f3db_mid_1 = (f3db_mid_0 + f3db_mid_minus - abs(f3db_mid_0 - f3db_mid_minus)) / 2
let f3db_mid = f3db_mid_1
let f3db_mid_mhz = 1e-6 * f3db_mid
echo "f3db_mid_mhz = $&f3db_mid_mhz"
let f3db_high_0 = f3db_high_plus
let f3db_high_1 = (f3db_high_0 + f3db_high_minus - abs(f3db_high_0 - f3db_high_minus)) / 2
let f3db_high = f3db_high_1
let f3db_high_mhz = 1e-6 * f3db_high
echo "f3db_high_mhz = $&f3db_high_mhz"
let least_0 = f3db_low_plus
let path_at_0 = path_low_plus
let ron_at_0 = ron_low_plus
let rsec_at_0 = rsec_low_plus
let cap_at_0 = cap_low_plus
let least_take1 = f3db_low_minus lt least_0
let least_1 = least_take1 * f3db_low_minus + (1 - least_take1) * least_0
let path_at_1 = least_take1 * path_low_minus + (1 - least_take1) * path_at_0
let ron_at_1 = least_take1 * ron_low_minus + (1 - least_take1) * ron_at_0
let rsec_at_1 = least_take1 * rsec_low_minus + (1 - least_take1) * rsec_at_0
let cap_at_1 = least_take1 * cap_low_minus + (1 - least_take1) * cap_at_0
let least_take2 = f3db_mid_plus lt least_1
let least_2 = least_take2 * f3db_mid_plus + (1 - least_take2) * least_1
let path_at_2 = least_take2 * path_mid_plus + (1 - least_take2) * path_at_1
let ron_at_2 = least_take2 * ron_mid_plus + (1 - least_take2) * ron_at_1
let rsec_at_2 = least_take2 * rsec_mid_plus + (1 - least_take2) * rsec_at_1
let cap_at_2 = least_take2 * cap_mid_plus + (1 - least_take2) * cap_at_1
let least_take3 = f3db_mid_minus lt least_2
let least_3 = least_take3 * f3db_mid_minus + (1 - least_take3) * least_2
let path_at_3 = least_take3 * path_mid_minus + (1 - least_take3) * path_at_2
let ron_at_3 = least_take3 * ron_mid_minus + (1 - least_take3) * ron_at_2
let rsec_at_3 = least_take3 * rsec_mid_minus + (1 - least_take3) * rsec_at_2
let cap_at_3 = least_take3 * cap_mid_minus + (1 - least_take3) * cap_at_2
let least_take4 = f3db_high_plus lt least_3
let least_4 = least_take4 * f3db_high_plus + (1 - least_take4) * least_3
let path_at_4 = least_take4 * path_high_plus + (1 - least_take4) * path_at_3
let ron_at_4 = least_take4 * ron_high_plus + (1 - least_take4) * ron_at_3
let rsec_at_4 = least_take4 * rsec_high_plus + (1 - least_take4) * rsec_at_3
let cap_at_4 = least_take4 * cap_high_plus + (1 - least_take4) * cap_at_3
let least_take5 = f3db_high_minus lt least_4
let least_5 = least_take5 * f3db_high_minus + (1 - least_take5) * least_4
let path_at_5 = least_take5 * path_high_minus + (1 - least_take5) * path_at_4
let ron_at_5 = least_take5 * ron_high_minus + (1 - least_take5) * ron_at_4
let rsec_at_5 = least_take5 * rsec_high_minus + (1 - least_take5) * rsec_at_4
let cap_at_5 = least_take5 * cap_high_minus + (1 - least_take5) * cap_at_4
let least = least_5
let path_at = path_at_5
let ron_at = ron_at_5
let rsec_at = rsec_at_5
let cap_at = cap_at_5
let f3db_mhz = 1e-6 * least
echo "f3db_mhz = $&f3db_mhz"
echo "path_ohm = $&path_at"
echo "ron_ohm = $&ron_at"
echo "rsec_ohm = $&rsec_at"
let cap_pf = 1e12 * cap_at
echo "cap_pf = $&cap_pf"
.endc
.end

kt_mux8 charge injection into 1 pF
* written by benches/make_benches.py; edit that script, not this file
* stand-in until kt_guard exists: each GUARD follows its OUT through a behavioural source
* whose slew is limited to 2 V/us. IBIAS is 1 uA from an ideal source for each instance.
* three instances hold every input at VSS, VDD/2 and VDD. channel 3 is selected, EN falls at
* 1 us and rises at 3 us, and the address moves from 3 to 4 at 13 us. after the falling EN
* OUT floats, and its step is the change from 10 ns before the edge to 0.5 us after it, with
* the leakage drift of the next 0.5 us printed beside it. after the other edges the selected
* channel holds OUT, and the step is OUT less its input 8 us after the edge, once the slice
* has finished its sequence.

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 pwl(0 {vdd} 1e-06 {vdd} 1.0001e-06 0 3e-06 0 3.0001e-06 {vdd})
va0 a0 0 pwl(0 {1*vdd} 1.3e-05 {1*vdd} 1.30001e-05 {0*vdd})
va1 a1 0 pwl(0 {1*vdd} 1.3e-05 {1*vdd} 1.30001e-05 {0*vdd})
va2 a2 0 pwl(0 {0*vdd} 1.3e-05 {0*vdd} 1.30001e-05 {1*vdd})
vin_low in_low 0 0
cout_low out_low 0 1p
cguard_low guard_low 0 1p
bguard_low 0 guard_low i = 1p * 2e+06 * tanh((v(out_low) - v(guard_low)) / 10m)
ibias__low vdd ibias__low 1u
x_low in_low in_low in_low in_low in_low in_low in_low in_low out_low guard_low a0 a1 a2 en vgh__low vgl__low ibias__low vdd vss kt_mux8
vin_mid in_mid 0 {vdd/2}
cout_mid out_mid 0 1p
cguard_mid guard_mid 0 1p
bguard_mid 0 guard_mid i = 1p * 2e+06 * tanh((v(out_mid) - v(guard_mid)) / 10m)
ibias__mid vdd ibias__mid 1u
x_mid in_mid in_mid in_mid in_mid in_mid in_mid in_mid in_mid out_mid guard_mid a0 a1 a2 en vgh__mid vgl__mid ibias__mid vdd vss kt_mux8
vin_high in_high 0 {vdd}
cout_high out_high 0 1p
cguard_high guard_high 0 1p
bguard_high 0 guard_high i = 1p * 2e+06 * tanh((v(out_high) - v(guard_high)) / 10m)
ibias__high vdd ibias__high 1u
x_high in_high in_high in_high in_high in_high in_high in_high in_high out_high guard_high a0 a1 a2 en vgh__high vgl__high ibias__high vdd vss kt_mux8

.options method=gear
.control
set num_threads=1
tran 10n 2.12e-05
meas tran before_low find v(out_low) at=9.9e-07
meas tran read_low find v(out_low) at=1.5e-06
meas tran later_low find v(out_low) at=2e-06
let off_low = 1e3 * (read_low - before_low)
let drift_low = 1e3 * (later_low - read_low)
echo "off_low_fc = $&off_low"
echo "drift_low_fc = $&drift_low"
meas tran on_low_out find v(out_low) at=1.1e-05
meas tran on_low_in find v(in_low) at=1.1e-05
let on_low = 1e3 * (on_low_out - on_low_in)
echo "on_low_fc = $&on_low"
meas tran change_low_out find v(out_low) at=2.1e-05
meas tran change_low_in find v(in_low) at=2.1e-05
let change_low = 1e3 * (change_low_out - change_low_in)
echo "change_low_fc = $&change_low"
meas tran before_mid find v(out_mid) at=9.9e-07
meas tran read_mid find v(out_mid) at=1.5e-06
meas tran later_mid find v(out_mid) at=2e-06
let off_mid = 1e3 * (read_mid - before_mid)
let drift_mid = 1e3 * (later_mid - read_mid)
echo "off_mid_fc = $&off_mid"
echo "drift_mid_fc = $&drift_mid"
meas tran on_mid_out find v(out_mid) at=1.1e-05
meas tran on_mid_in find v(in_mid) at=1.1e-05
let on_mid = 1e3 * (on_mid_out - on_mid_in)
echo "on_mid_fc = $&on_mid"
meas tran change_mid_out find v(out_mid) at=2.1e-05
meas tran change_mid_in find v(in_mid) at=2.1e-05
let change_mid = 1e3 * (change_mid_out - change_mid_in)
echo "change_mid_fc = $&change_mid"
meas tran before_high find v(out_high) at=9.9e-07
meas tran read_high find v(out_high) at=1.5e-06
meas tran later_high find v(out_high) at=2e-06
let off_high = 1e3 * (read_high - before_high)
let drift_high = 1e3 * (later_high - read_high)
echo "off_high_fc = $&off_high"
echo "drift_high_fc = $&drift_high"
meas tran on_high_out find v(out_high) at=1.1e-05
meas tran on_high_in find v(in_high) at=1.1e-05
let on_high = 1e3 * (on_high_out - on_high_in)
echo "on_high_fc = $&on_high"
meas tran change_high_out find v(out_high) at=2.1e-05
meas tran change_high_in find v(in_high) at=2.1e-05
let change_high = 1e3 * (change_high_out - change_high_in)
echo "change_high_fc = $&change_high"
let size_off_low = abs(off_low)
let size_on_low = abs(on_low)
let size_change_low = abs(change_low)
let size_off_mid = abs(off_mid)
let size_on_mid = abs(on_mid)
let size_change_mid = abs(change_mid)
let size_off_high = abs(off_high)
let size_on_high = abs(on_high)
let size_change_high = abs(change_high)
let largest_0 = size_off_low
let largest_1 = (largest_0 + size_on_low + abs(largest_0 - size_on_low)) / 2
let largest_2 = (largest_1 + size_change_low + abs(largest_1 - size_change_low)) / 2
let largest_3 = (largest_2 + size_off_mid + abs(largest_2 - size_off_mid)) / 2
let largest_4 = (largest_3 + size_on_mid + abs(largest_3 - size_on_mid)) / 2
let largest_5 = (largest_4 + size_change_mid + abs(largest_4 - size_change_mid)) / 2
let largest_6 = (largest_5 + size_off_high + abs(largest_5 - size_off_high)) / 2
let largest_7 = (largest_6 + size_on_high + abs(largest_6 - size_on_high)) / 2
let largest_8 = (largest_7 + size_change_high + abs(largest_7 - size_change_high)) / 2
let largest = largest_8
echo "max_fc = $&largest"
.endc
.end

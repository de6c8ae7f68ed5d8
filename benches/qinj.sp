kt_mux8 charge injection into 1 pF
* written by benches/make_benches.py; edit that script, not this file
* stand-in until kt_guard exists: each GUARD follows its OUT through a behavioural source
* whose slew is limited to 2 V/us. IBIAS is 1 uA from an ideal source for each instance.
* three instances hold their inputs at VSS, VDD/2 and VDD, every input on its own source, so
* that OUT starts at its input and each input's charge is read apart. EN is low at the start
* with channel 3 addressed, and OUT is set to its input for the operating point only. EN
* rises at 0.2 us, the address moves to channel 4 at 10 us and EN falls at 20 us.
* each turn-on is read from 10 ns before its edge to 9 us after it, past the slice's last
* step (TG a's well to GUARD, 7 us after the edge at ss_hot). over that window the bench
* reads the charge drawn from the newly selected input, the charge returned into the
* deselected one, and the largest OUT less its input times 1 pF. a slice whose last step
* comes later than 8 us after the edge fails its measure. every charge includes the input's
* DC current (leakage and gate tunnelling) over the window, and the row takes it as drawn.
* its DC share, the input's mean current over the last 1 us of the window times the window,
* is printed beside it, and max_less_dc_fc is the worst with that share taken off. the
* charge drawn from 0.2 us before the last step to 0.2 us after it is printed as the step.
* after the falling EN OUT floats, and its step is the change from 10 ns before the edge to
* 0.5 us after it, with the leakage drift of the next 0.5 us printed beside it. max_fc is
* the largest magnitude of every step, charge and OUT less its input, drifts and DC shares
* left out. trtol is tightened as in benches/decoder.sp.

vdd vdd 0 {vdd}
vss vss 0 0
vhalf half 0 {vdd/2}
ven en 0 pwl(0 0 2e-07 0 2.001e-07 {vdd} 2e-05 {vdd} 2.00001e-05 0)
va0 a0 0 pwl(0 {1*vdd} 1e-05 {1*vdd} 1.00001e-05 {0*vdd})
va1 a1 0 pwl(0 {1*vdd} 1e-05 {1*vdd} 1.00001e-05 {0*vdd})
va2 a2 0 pwl(0 {0*vdd} 1e-05 {0*vdd} 1.00001e-05 {1*vdd})
vin_low_0 in_low_0 0 0
vin_low_1 in_low_1 0 0
vin_low_2 in_low_2 0 0
vin_low_3 in_low_3 0 0
vin_low_4 in_low_4 0 0
vin_low_5 in_low_5 0 0
vin_low_6 in_low_6 0 0
vin_low_7 in_low_7 0 0
cout_low out_low 0 1p
.ic v(out_low)=0
fcharge_low_3 0 charge_low_3 vin_low_3 1
ccharge_low_3 charge_low_3 0 1p
.ic v(charge_low_3)=0
fcharge_low_4 0 charge_low_4 vin_low_4 1
ccharge_low_4 charge_low_4 0 1p
.ic v(charge_low_4)=0
cguard_low guard_low 0 1p
bguard_low 0 guard_low i = 1p * 2e+06 * tanh((v(out_low) - v(guard_low)) / 10m)
ibias__low vdd ibias__low 1u
x_low in_low_0 in_low_1 in_low_2 in_low_3 in_low_4 in_low_5 in_low_6 in_low_7 out_low guard_low a0 a1 a2 en vgh__low vgl__low ibias__low vdd vss kt_mux8
vin_mid_0 in_mid_0 0 {vdd/2}
vin_mid_1 in_mid_1 0 {vdd/2}
vin_mid_2 in_mid_2 0 {vdd/2}
vin_mid_3 in_mid_3 0 {vdd/2}
vin_mid_4 in_mid_4 0 {vdd/2}
vin_mid_5 in_mid_5 0 {vdd/2}
vin_mid_6 in_mid_6 0 {vdd/2}
vin_mid_7 in_mid_7 0 {vdd/2}
cout_mid out_mid 0 1p
.ic v(out_mid)={vdd/2}
fcharge_mid_3 0 charge_mid_3 vin_mid_3 1
ccharge_mid_3 charge_mid_3 0 1p
.ic v(charge_mid_3)=0
fcharge_mid_4 0 charge_mid_4 vin_mid_4 1
ccharge_mid_4 charge_mid_4 0 1p
.ic v(charge_mid_4)=0
cguard_mid guard_mid 0 1p
bguard_mid 0 guard_mid i = 1p * 2e+06 * tanh((v(out_mid) - v(guard_mid)) / 10m)
ibias__mid vdd ibias__mid 1u
x_mid in_mid_0 in_mid_1 in_mid_2 in_mid_3 in_mid_4 in_mid_5 in_mid_6 in_mid_7 out_mid guard_mid a0 a1 a2 en vgh__mid vgl__mid ibias__mid vdd vss kt_mux8
vin_high_0 in_high_0 0 {vdd}
vin_high_1 in_high_1 0 {vdd}
vin_high_2 in_high_2 0 {vdd}
vin_high_3 in_high_3 0 {vdd}
vin_high_4 in_high_4 0 {vdd}
vin_high_5 in_high_5 0 {vdd}
vin_high_6 in_high_6 0 {vdd}
vin_high_7 in_high_7 0 {vdd}
cout_high out_high 0 1p
.ic v(out_high)={vdd}
fcharge_high_3 0 charge_high_3 vin_high_3 1
ccharge_high_3 charge_high_3 0 1p
.ic v(charge_high_3)=0
fcharge_high_4 0 charge_high_4 vin_high_4 1
ccharge_high_4 charge_high_4 0 1p
.ic v(charge_high_4)=0
cguard_high guard_high 0 1p
bguard_high 0 guard_high i = 1p * 2e+06 * tanh((v(out_high) - v(guard_high)) / 10m)
ibias__high vdd ibias__high 1u
x_high in_high_0 in_high_1 in_high_2 in_high_3 in_high_4 in_high_5 in_high_6 in_high_7 out_high guard_high a0 a1 a2 en vgh__high vgl__high ibias__high vdd vss kt_mux8

.options method=gear
.options trtol=1
.control
set num_threads=1
tran 10n 2.12e-05
meas tran on_low_last when v(x_low.cw3)=v(half) rise=1 from=2e-07 to=8.2e-06
let on_low_last_us = 1e6 * (on_low_last - 2e-07)
echo "on_low_last_us = $&on_low_last_us"
meas tran on_low_drawn_start find v(charge_low_3) at=1.9e-07
meas tran on_low_drawn_settled find v(charge_low_3) at=8.2e-06
meas tran on_low_drawn_end find v(charge_low_3) at=9.2e-06
let on_low_drawn = -1e3 * (on_low_drawn_end - on_low_drawn_start)
let on_low_drawn_dc = -1e3 * (on_low_drawn_end - on_low_drawn_settled) * 9.01
let on_low_drawn_less = on_low_drawn - on_low_drawn_dc
echo "on_low_drawn_fc = $&on_low_drawn"
echo "on_low_drawn_dc_fc = $&on_low_drawn_dc"
let on_low_step_from = on_low_last - 2e-07
let on_low_step_to = on_low_last + 2e-07
meas tran on_low_step_start find v(charge_low_3) at=$&on_low_step_from
meas tran on_low_step_end find v(charge_low_3) at=$&on_low_step_to
let on_low_step = -1e3 * (on_low_step_end - on_low_step_start)
echo "on_low_step_fc = $&on_low_step"
let on_low_gap = (v(out_low) - v(in_low_3)) * (time ge 1.9e-07) * (time le 9.2e-06)
let on_low_top = vecmax(on_low_gap)
let on_low_bottom = vecmin(on_low_gap)
let on_low_peak = 1e3 * (on_low_top * (on_low_top ge -on_low_bottom) + on_low_bottom * (on_low_top lt -on_low_bottom))
echo "on_low_peak_fc = $&on_low_peak"
meas tran change_low_last when v(x_low.cw4)=v(half) rise=1 from=1e-05 to=1.8e-05
let change_low_last_us = 1e6 * (change_low_last - 1e-05)
echo "change_low_last_us = $&change_low_last_us"
meas tran change_low_drawn_start find v(charge_low_4) at=9.99e-06
meas tran change_low_drawn_settled find v(charge_low_4) at=1.8e-05
meas tran change_low_drawn_end find v(charge_low_4) at=1.9e-05
let change_low_drawn = -1e3 * (change_low_drawn_end - change_low_drawn_start)
let change_low_drawn_dc = -1e3 * (change_low_drawn_end - change_low_drawn_settled) * 9.01
let change_low_drawn_less = change_low_drawn - change_low_drawn_dc
echo "change_low_drawn_fc = $&change_low_drawn"
echo "change_low_drawn_dc_fc = $&change_low_drawn_dc"
meas tran change_low_returned_start find v(charge_low_3) at=9.99e-06
meas tran change_low_returned_settled find v(charge_low_3) at=1.8e-05
meas tran change_low_returned_end find v(charge_low_3) at=1.9e-05
let change_low_returned = 1e3 * (change_low_returned_end - change_low_returned_start)
let change_low_returned_dc = 1e3 * (change_low_returned_end - change_low_returned_settled) * 9.01
let change_low_returned_less = change_low_returned - change_low_returned_dc
echo "change_low_returned_fc = $&change_low_returned"
echo "change_low_returned_dc_fc = $&change_low_returned_dc"
let change_low_step_from = change_low_last - 2e-07
let change_low_step_to = change_low_last + 2e-07
meas tran change_low_step_start find v(charge_low_4) at=$&change_low_step_from
meas tran change_low_step_end find v(charge_low_4) at=$&change_low_step_to
let change_low_step = -1e3 * (change_low_step_end - change_low_step_start)
echo "change_low_step_fc = $&change_low_step"
let change_low_gap = (v(out_low) - v(in_low_4)) * (time ge 9.99e-06) * (time le 1.9e-05)
let change_low_top = vecmax(change_low_gap)
let change_low_bottom = vecmin(change_low_gap)
let change_low_peak = 1e3 * (change_low_top * (change_low_top ge -change_low_bottom) + change_low_bottom * (change_low_top lt -change_low_bottom))
echo "change_low_peak_fc = $&change_low_peak"
meas tran before_low find v(out_low) at=1.999e-05
meas tran read_low find v(out_low) at=2.05e-05
meas tran later_low find v(out_low) at=2.1e-05
let off_low = 1e3 * (read_low - before_low)
let drift_low = 1e3 * (later_low - read_low)
echo "off_low_fc = $&off_low"
echo "drift_low_fc = $&drift_low"
meas tran on_mid_last when v(x_mid.cw3)=v(half) rise=1 from=2e-07 to=8.2e-06
let on_mid_last_us = 1e6 * (on_mid_last - 2e-07)
echo "on_mid_last_us = $&on_mid_last_us"
meas tran on_mid_drawn_start find v(charge_mid_3) at=1.9e-07
meas tran on_mid_drawn_settled find v(charge_mid_3) at=8.2e-06
meas tran on_mid_drawn_end find v(charge_mid_3) at=9.2e-06
let on_mid_drawn = -1e3 * (on_mid_drawn_end - on_mid_drawn_start)
let on_mid_drawn_dc = -1e3 * (on_mid_drawn_end - on_mid_drawn_settled) * 9.01
let on_mid_drawn_less = on_mid_drawn - on_mid_drawn_dc
echo "on_mid_drawn_fc = $&on_mid_drawn"
echo "on_mid_drawn_dc_fc = $&on_mid_drawn_dc"
let on_mid_step_from = on_mid_last - 2e-07
let on_mid_step_to = on_mid_last + 2e-07
meas tran on_mid_step_start find v(charge_mid_3) at=$&on_mid_step_from
meas tran on_mid_step_end find v(charge_mid_3) at=$&on_mid_step_to
let on_mid_step = -1e3 * (on_mid_step_end - on_mid_step_start)
echo "on_mid_step_fc = $&on_mid_step"
let on_mid_gap = (v(out_mid) - v(in_mid_3)) * (time ge 1.9e-07) * (time le 9.2e-06)
let on_mid_top = vecmax(on_mid_gap)
let on_mid_bottom = vecmin(on_mid_gap)
let on_mid_peak = 1e3 * (on_mid_top * (on_mid_top ge -on_mid_bottom) + on_mid_bottom * (on_mid_top lt -on_mid_bottom))
echo "on_mid_peak_fc = $&on_mid_peak"
meas tran change_mid_last when v(x_mid.cw4)=v(half) rise=1 from=1e-05 to=1.8e-05
let change_mid_last_us = 1e6 * (change_mid_last - 1e-05)
echo "change_mid_last_us = $&change_mid_last_us"
meas tran change_mid_drawn_start find v(charge_mid_4) at=9.99e-06
meas tran change_mid_drawn_settled find v(charge_mid_4) at=1.8e-05
meas tran change_mid_drawn_end find v(charge_mid_4) at=1.9e-05
let change_mid_drawn = -1e3 * (change_mid_drawn_end - change_mid_drawn_start)
let change_mid_drawn_dc = -1e3 * (change_mid_drawn_end - change_mid_drawn_settled) * 9.01
let change_mid_drawn_less = change_mid_drawn - change_mid_drawn_dc
echo "change_mid_drawn_fc = $&change_mid_drawn"
echo "change_mid_drawn_dc_fc = $&change_mid_drawn_dc"
meas tran change_mid_returned_start find v(charge_mid_3) at=9.99e-06
meas tran change_mid_returned_settled find v(charge_mid_3) at=1.8e-05
meas tran change_mid_returned_end find v(charge_mid_3) at=1.9e-05
let change_mid_returned = 1e3 * (change_mid_returned_end - change_mid_returned_start)
let change_mid_returned_dc = 1e3 * (change_mid_returned_end - change_mid_returned_settled) * 9.01
let change_mid_returned_less = change_mid_returned - change_mid_returned_dc
echo "change_mid_returned_fc = $&change_mid_returned"
echo "change_mid_returned_dc_fc = $&change_mid_returned_dc"
let change_mid_step_from = change_mid_last - 2e-07
let change_mid_step_to = change_mid_last + 2e-07
meas tran change_mid_step_start find v(charge_mid_4) at=$&change_mid_step_from
meas tran change_mid_step_end find v(charge_mid_4) at=$&change_mid_step_to
let change_mid_step = -1e3 * (change_mid_step_end - change_mid_step_start)
echo "change_mid_step_fc = $&change_mid_step"
let change_mid_gap = (v(out_mid) - v(in_mid_4)) * (time ge 9.99e-06) * (time le 1.9e-05)
let change_mid_top = vecmax(change_mid_gap)
let change_mid_bottom = vecmin(change_mid_gap)
let change_mid_peak = 1e3 * (change_mid_top * (change_mid_top ge -change_mid_bottom) + change_mid_bottom * (change_mid_top lt -change_mid_bottom))
echo "change_mid_peak_fc = $&change_mid_peak"
meas tran before_mid find v(out_mid) at=1.999e-05
meas tran read_mid find v(out_mid) at=2.05e-05
meas tran later_mid find v(out_mid) at=2.1e-05
let off_mid = 1e3 * (read_mid - before_mid)
let drift_mid = 1e3 * (later_mid - read_mid)
echo "off_mid_fc = $&off_mid"
echo "drift_mid_fc = $&drift_mid"
meas tran on_high_last when v(x_high.cw3)=v(half) rise=1 from=2e-07 to=8.2e-06
let on_high_last_us = 1e6 * (on_high_last - 2e-07)
echo "on_high_last_us = $&on_high_last_us"
meas tran on_high_drawn_start find v(charge_high_3) at=1.9e-07
meas tran on_high_drawn_settled find v(charge_high_3) at=8.2e-06
meas tran on_high_drawn_end find v(charge_high_3) at=9.2e-06
let on_high_drawn = -1e3 * (on_high_drawn_end - on_high_drawn_start)
let on_high_drawn_dc = -1e3 * (on_high_drawn_end - on_high_drawn_settled) * 9.01
let on_high_drawn_less = on_high_drawn - on_high_drawn_dc
echo "on_high_drawn_fc = $&on_high_drawn"
echo "on_high_drawn_dc_fc = $&on_high_drawn_dc"
let on_high_step_from = on_high_last - 2e-07
let on_high_step_to = on_high_last + 2e-07
meas tran on_high_step_start find v(charge_high_3) at=$&on_high_step_from
meas tran on_high_step_end find v(charge_high_3) at=$&on_high_step_to
let on_high_step = -1e3 * (on_high_step_end - on_high_step_start)
echo "on_high_step_fc = $&on_high_step"
let on_high_gap = (v(out_high) - v(in_high_3)) * (time ge 1.9e-07) * (time le 9.2e-06)
let on_high_top = vecmax(on_high_gap)
let on_high_bottom = vecmin(on_high_gap)
let on_high_peak = 1e3 * (on_high_top * (on_high_top ge -on_high_bottom) + on_high_bottom * (on_high_top lt -on_high_bottom))
echo "on_high_peak_fc = $&on_high_peak"
meas tran change_high_last when v(x_high.cw4)=v(half) rise=1 from=1e-05 to=1.8e-05
let change_high_last_us = 1e6 * (change_high_last - 1e-05)
echo "change_high_last_us = $&change_high_last_us"
meas tran change_high_drawn_start find v(charge_high_4) at=9.99e-06
meas tran change_high_drawn_settled find v(charge_high_4) at=1.8e-05
meas tran change_high_drawn_end find v(charge_high_4) at=1.9e-05
let change_high_drawn = -1e3 * (change_high_drawn_end - change_high_drawn_start)
let change_high_drawn_dc = -1e3 * (change_high_drawn_end - change_high_drawn_settled) * 9.01
let change_high_drawn_less = change_high_drawn - change_high_drawn_dc
echo "change_high_drawn_fc = $&change_high_drawn"
echo "change_high_drawn_dc_fc = $&change_high_drawn_dc"
meas tran change_high_returned_start find v(charge_high_3) at=9.99e-06
meas tran change_high_returned_settled find v(charge_high_3) at=1.8e-05
meas tran change_high_returned_end find v(charge_high_3) at=1.9e-05
let change_high_returned = 1e3 * (change_high_returned_end - change_high_returned_start)
let change_high_returned_dc = 1e3 * (change_high_returned_end - change_high_returned_settled) * 9.01
let change_high_returned_less = change_high_returned - change_high_returned_dc
echo "change_high_returned_fc = $&change_high_returned"
echo "change_high_returned_dc_fc = $&change_high_returned_dc"
let change_high_step_from = change_high_last - 2e-07
let change_high_step_to = change_high_last + 2e-07
meas tran change_high_step_start find v(charge_high_4) at=$&change_high_step_from
meas tran change_high_step_end find v(charge_high_4) at=$&change_high_step_to
let change_high_step = -1e3 * (change_high_step_end - change_high_step_start)
echo "change_high_step_fc = $&change_high_step"
let change_high_gap = (v(out_high) - v(in_high_4)) * (time ge 9.99e-06) * (time le 1.9e-05)
let change_high_top = vecmax(change_high_gap)
let change_high_bottom = vecmin(change_high_gap)
let change_high_peak = 1e3 * (change_high_top * (change_high_top ge -change_high_bottom) + change_high_bottom * (change_high_top lt -change_high_bottom))
echo "change_high_peak_fc = $&change_high_peak"
meas tran before_high find v(out_high) at=1.999e-05
meas tran read_high find v(out_high) at=2.05e-05
meas tran later_high find v(out_high) at=2.1e-05
let off_high = 1e3 * (read_high - before_high)
let drift_high = 1e3 * (later_high - read_high)
echo "off_high_fc = $&off_high"
echo "drift_high_fc = $&drift_high"
meas tran vgl_high find v(vgl__high) at=9.2e-06
echo "vgl_high_v = $&vgl_high"
let largest_size0 = abs(on_low_drawn)
let largest_size1 = abs(on_low_peak)
let largest_size2 = abs(change_low_drawn)
let largest_size3 = abs(change_low_returned)
let largest_size4 = abs(change_low_peak)
let largest_size5 = abs(off_low)
let largest_size6 = abs(on_mid_drawn)
let largest_size7 = abs(on_mid_peak)
let largest_size8 = abs(change_mid_drawn)
let largest_size9 = abs(change_mid_returned)
let largest_size10 = abs(change_mid_peak)
let largest_size11 = abs(off_mid)
let largest_size12 = abs(on_high_drawn)
let largest_size13 = abs(on_high_peak)
let largest_size14 = abs(change_high_drawn)
let largest_size15 = abs(change_high_returned)
let largest_size16 = abs(change_high_peak)
let largest_size17 = abs(off_high)
let largest_0 = largest_size0
let largest_1 = (largest_0 + largest_size1 + abs(largest_0 - largest_size1)) / 2
let largest_2 = (largest_1 + largest_size2 + abs(largest_1 - largest_size2)) / 2
let largest_3 = (largest_2 + largest_size3 + abs(largest_2 - largest_size3)) / 2
let largest_4 = (largest_3 + largest_size4 + abs(largest_3 - largest_size4)) / 2
let largest_5 = (largest_4 + largest_size5 + abs(largest_4 - largest_size5)) / 2
let largest_6 = (largest_5 + largest_size6 + abs(largest_5 - largest_size6)) / 2
let largest_7 = (largest_6 + largest_size7 + abs(largest_6 - largest_size7)) / 2
let largest_8 = (largest_7 + largest_size8 + abs(largest_7 - largest_size8)) / 2
let largest_9 = (largest_8 + largest_size9 + abs(largest_8 - largest_size9)) / 2
let largest_10 = (largest_9 + largest_size10 + abs(largest_9 - largest_size10)) / 2
let largest_11 = (largest_10 + largest_size11 + abs(largest_10 - largest_size11)) / 2
let largest_12 = (largest_11 + largest_size12 + abs(largest_11 - largest_size12)) / 2
let largest_13 = (largest_12 + largest_size13 + abs(largest_12 - largest_size13)) / 2
let largest_14 = (largest_13 + largest_size14 + abs(largest_13 - largest_size14)) / 2
let largest_15 = (largest_14 + largest_size15 + abs(largest_14 - largest_size15)) / 2
let largest_16 = (largest_15 + largest_size16 + abs(largest_15 - largest_size16)) / 2
let largest_17 = (largest_16 + largest_size17 + abs(largest_16 - largest_size17)) / 2
let largest = largest_17
let drawn_max_size0 = abs(on_low_drawn)
let drawn_max_size1 = abs(change_low_drawn)
let drawn_max_size2 = abs(on_mid_drawn)
let drawn_max_size3 = abs(change_mid_drawn)
let drawn_max_size4 = abs(on_high_drawn)
let drawn_max_size5 = abs(change_high_drawn)
let drawn_max_0 = drawn_max_size0
let drawn_max_1 = (drawn_max_0 + drawn_max_size1 + abs(drawn_max_0 - drawn_max_size1)) / 2
let drawn_max_2 = (drawn_max_1 + drawn_max_size2 + abs(drawn_max_1 - drawn_max_size2)) / 2
let drawn_max_3 = (drawn_max_2 + drawn_max_size3 + abs(drawn_max_2 - drawn_max_size3)) / 2
let drawn_max_4 = (drawn_max_3 + drawn_max_size4 + abs(drawn_max_3 - drawn_max_size4)) / 2
let drawn_max_5 = (drawn_max_4 + drawn_max_size5 + abs(drawn_max_4 - drawn_max_size5)) / 2
let drawn_max = drawn_max_5
let dc_max_size0 = abs(on_low_drawn_dc)
let dc_max_size1 = abs(change_low_drawn_dc)
let dc_max_size2 = abs(on_mid_drawn_dc)
let dc_max_size3 = abs(change_mid_drawn_dc)
let dc_max_size4 = abs(on_high_drawn_dc)
let dc_max_size5 = abs(change_high_drawn_dc)
let dc_max_0 = dc_max_size0
let dc_max_1 = (dc_max_0 + dc_max_size1 + abs(dc_max_0 - dc_max_size1)) / 2
let dc_max_2 = (dc_max_1 + dc_max_size2 + abs(dc_max_1 - dc_max_size2)) / 2
let dc_max_3 = (dc_max_2 + dc_max_size3 + abs(dc_max_2 - dc_max_size3)) / 2
let dc_max_4 = (dc_max_3 + dc_max_size4 + abs(dc_max_3 - dc_max_size4)) / 2
let dc_max_5 = (dc_max_4 + dc_max_size5 + abs(dc_max_4 - dc_max_size5)) / 2
let dc_max = dc_max_5
let peak_max_size0 = abs(on_low_peak)
let peak_max_size1 = abs(change_low_peak)
let peak_max_size2 = abs(on_mid_peak)
let peak_max_size3 = abs(change_mid_peak)
let peak_max_size4 = abs(on_high_peak)
let peak_max_size5 = abs(change_high_peak)
let peak_max_0 = peak_max_size0
let peak_max_1 = (peak_max_0 + peak_max_size1 + abs(peak_max_0 - peak_max_size1)) / 2
let peak_max_2 = (peak_max_1 + peak_max_size2 + abs(peak_max_1 - peak_max_size2)) / 2
let peak_max_3 = (peak_max_2 + peak_max_size3 + abs(peak_max_2 - peak_max_size3)) / 2
let peak_max_4 = (peak_max_3 + peak_max_size4 + abs(peak_max_3 - peak_max_size4)) / 2
let peak_max_5 = (peak_max_4 + peak_max_size5 + abs(peak_max_4 - peak_max_size5)) / 2
let peak_max = peak_max_5
let less_dc_size0 = abs(on_low_drawn_less)
let less_dc_size1 = abs(on_low_peak)
let less_dc_size2 = abs(change_low_drawn_less)
let less_dc_size3 = abs(change_low_returned_less)
let less_dc_size4 = abs(change_low_peak)
let less_dc_size5 = abs(off_low)
let less_dc_size6 = abs(on_mid_drawn_less)
let less_dc_size7 = abs(on_mid_peak)
let less_dc_size8 = abs(change_mid_drawn_less)
let less_dc_size9 = abs(change_mid_returned_less)
let less_dc_size10 = abs(change_mid_peak)
let less_dc_size11 = abs(off_mid)
let less_dc_size12 = abs(on_high_drawn_less)
let less_dc_size13 = abs(on_high_peak)
let less_dc_size14 = abs(change_high_drawn_less)
let less_dc_size15 = abs(change_high_returned_less)
let less_dc_size16 = abs(change_high_peak)
let less_dc_size17 = abs(off_high)
let less_dc_0 = less_dc_size0
let less_dc_1 = (less_dc_0 + less_dc_size1 + abs(less_dc_0 - less_dc_size1)) / 2
let less_dc_2 = (less_dc_1 + less_dc_size2 + abs(less_dc_1 - less_dc_size2)) / 2
let less_dc_3 = (less_dc_2 + less_dc_size3 + abs(less_dc_2 - less_dc_size3)) / 2
let less_dc_4 = (less_dc_3 + less_dc_size4 + abs(less_dc_3 - less_dc_size4)) / 2
let less_dc_5 = (less_dc_4 + less_dc_size5 + abs(less_dc_4 - less_dc_size5)) / 2
let less_dc_6 = (less_dc_5 + less_dc_size6 + abs(less_dc_5 - less_dc_size6)) / 2
let less_dc_7 = (less_dc_6 + less_dc_size7 + abs(less_dc_6 - less_dc_size7)) / 2
let less_dc_8 = (less_dc_7 + less_dc_size8 + abs(less_dc_7 - less_dc_size8)) / 2
let less_dc_9 = (less_dc_8 + less_dc_size9 + abs(less_dc_8 - less_dc_size9)) / 2
let less_dc_10 = (less_dc_9 + less_dc_size10 + abs(less_dc_9 - less_dc_size10)) / 2
let less_dc_11 = (less_dc_10 + less_dc_size11 + abs(less_dc_10 - less_dc_size11)) / 2
let less_dc_12 = (less_dc_11 + less_dc_size12 + abs(less_dc_11 - less_dc_size12)) / 2
let less_dc_13 = (less_dc_12 + less_dc_size13 + abs(less_dc_12 - less_dc_size13)) / 2
let less_dc_14 = (less_dc_13 + less_dc_size14 + abs(less_dc_13 - less_dc_size14)) / 2
let less_dc_15 = (less_dc_14 + less_dc_size15 + abs(less_dc_14 - less_dc_size15)) / 2
let less_dc_16 = (less_dc_15 + less_dc_size16 + abs(less_dc_15 - less_dc_size16)) / 2
let less_dc_17 = (less_dc_16 + less_dc_size17 + abs(less_dc_16 - less_dc_size17)) / 2
let less_dc = less_dc_17
echo "max_fc = $&largest"
echo "drawn_max_fc = $&drawn_max"
echo "dc_max_fc = $&dc_max"
echo "peak_max_fc = $&peak_max"
echo "max_less_dc_fc = $&less_dc"
.endc
.end

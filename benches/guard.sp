kt_guard error over OUT and OUT-side input current
* written by benches/make_benches.py; edit that script, not this file
* three kt_guard instances follow one ideal source at OUT, each with 1 uA into IBIAS from its
* own ideal source. GUARD carries no load on the first, sinks the DC load on the second and
* sources it on the third. the DC load is ten times the input-side leakage of seven off
* channels plus 150 nA for kt_rails (Guard buffer, Load), keyed by supply and temperature:
* tt: 1.2 V, 27 C, 260 nA
* ss_hot: 1.08 V, 125 C, 1060 nA
* ff_cold: 1.32 V, -40 C, 184 nA
* ff_27: 1.32 V, 27 C, 1056 nA
* any other supply and temperature gives no load, and the run fails. one dc sweep of an
* index sets OUT through a table, rising at every supply: from 0 in 1 mV steps to 5 mV and
* in 5 mV steps to 0.1 V, in 50 mV steps held at VDD - 0.1 V once a step reaches it, then in
* 5 mV steps and over the last 5 mV in 1 mV steps to VDD - 1 mV. separate sweeps would each
* start from an operating point of their own, which takes longer than the sweep. the error
* is GUARD - OUT, and its least and greatest are read near VSS (OUT <= 0.1 V), near VDD
* (VDD - 0.1 V <= OUT < VDD) and elsewhere, over every instance. a band without points
* fails the run. the input current is the current out of each OUT pin, worst magnitude over
* every point and instance, and input_zero_pa its signed value on the unloaded instance at
* OUT = 0. offset_low_mv and offset_high_mv are the unloaded instance's error at 0.05 V and
* VDD - 0.05 V.

.options klu
.options rshunt=1e15
vdd vdd 0 {vdd}
vss vss 0 0
vbias bias 0 {vdd}
bload load 0 v = 2.6e-07*(abs(v(vdd) - 1.2) < 1m)*(abs(temper - (27)) < 0.5) + 1.06e-06*(abs(v(vdd) - 1.08) < 1m)*(abs(temper - (125)) < 0.5) + 1.84e-07*(abs(v(vdd) - 1.32) < 1m)*(abs(temper - (-40)) < 0.5) + 1.056e-06*(abs(v(vdd) - 1.32) < 1m)*(abs(temper - (27)) < 0.5)
vindex index 0 0
bout out 0 v = min(pwl(v(index),
+ 0, 0, 1, 0.001, 2, 0.002, 3, 0.003, 4, 0.004, 5, 0.005, 6, 0.01, 7, 0.015, 8, 0.02, 9, 0.025,
+ 10, 0.03, 11, 0.035, 12, 0.04, 13, 0.045, 14, 0.05, 15, 0.055, 16, 0.06, 17, 0.065, 18, 0.07, 19, 0.075,
+ 20, 0.08, 21, 0.085, 22, 0.09, 23, 0.095, 24, 0.1, 25, 0.15, 26, 0.2, 27, 0.25, 28, 0.3, 29, 0.35,
+ 30, 0.4, 31, 0.45, 32, 0.5, 33, 0.55, 34, 0.6, 35, 0.65, 36, 0.7, 37, 0.75, 38, 0.8, 39, 0.85,
+ 40, 0.9, 41, 0.95, 42, 1, 43, 1.05, 44, 1.1, 45, 1.15, 46, 1.2, 47, 1.25, 48, 1.3, 49, -0.1,
+ 50, -0.095, 51, -0.09, 52, -0.085, 53, -0.08, 54, -0.075, 55, -0.07, 56, -0.065, 57, -0.06, 58, -0.055, 59, -0.05,
+ 60, -0.045, 61, -0.04, 62, -0.035, 63, -0.03, 64, -0.025, 65, -0.02, 66, -0.015, 67, -0.01, 68, -0.005, 69, -0.004,
+ 70, -0.003, 71, -0.002, 72, -0.001)
+ + v(vdd) * pwl(v(index),
+ 0, 0, 1, 0, 2, 0, 3, 0, 4, 0, 5, 0, 6, 0, 7, 0, 8, 0, 9, 0,
+ 10, 0, 11, 0, 12, 0, 13, 0, 14, 0, 15, 0, 16, 0, 17, 0, 18, 0, 19, 0,
+ 20, 0, 21, 0, 22, 0, 23, 0, 24, 0, 25, 0, 26, 0, 27, 0, 28, 0, 29, 0,
+ 30, 0, 31, 0, 32, 0, 33, 0, 34, 0, 35, 0, 36, 0, 37, 0, 38, 0, 39, 0,
+ 40, 0, 41, 0, 42, 0, 43, 0, 44, 0, 45, 0, 46, 0, 47, 0, 48, 0, 49, 1,
+ 50, 1, 51, 1, 52, 1, 53, 1, 54, 1, 55, 1, 56, 1, 57, 1, 58, 1, 59, 1,
+ 60, 1, 61, 1, 62, 1, 63, 1, 64, 1, 65, 1, 66, 1, 67, 1, 68, 1, 69, 1,
+ 70, 1, 71, 1, 72, 1),
+ v(vdd) - pwl(v(index),
+ 0, 0.1, 1, 0.1, 2, 0.1, 3, 0.1, 4, 0.1, 5, 0.1, 6, 0.1, 7, 0.1, 8, 0.1, 9, 0.1,
+ 10, 0.1, 11, 0.1, 12, 0.1, 13, 0.1, 14, 0.1, 15, 0.1, 16, 0.1, 17, 0.1, 18, 0.1, 19, 0.1,
+ 20, 0.1, 21, 0.1, 22, 0.1, 23, 0.1, 24, 0.1, 25, 0.1, 26, 0.1, 27, 0.1, 28, 0.1, 29, 0.1,
+ 30, 0.1, 31, 0.1, 32, 0.1, 33, 0.1, 34, 0.1, 35, 0.1, 36, 0.1, 37, 0.1, 38, 0.1, 39, 0.1,
+ 40, 0.1, 41, 0.1, 42, 0.1, 43, 0.1, 44, 0.1, 45, 0.1, 46, 0.1, 47, 0.1, 48, 0.1, 49, 0.001,
+ 50, 0.001, 51, 0.001, 52, 0.001, 53, 0.001, 54, 0.001, 55, 0.001, 56, 0.001, 57, 0.001, 58, 0.001, 59, 0.001,
+ 60, 0.001, 61, 0.001, 62, 0.001, 63, 0.001, 64, 0.001, 65, 0.001, 66, 0.001, 67, 0.001, 68, 0.001, 69, 0.001,
+ 70, 0.001, 71, 0.001, 72, 0.001))
ibias_none bias ibias_none 1u
vsense_none out in_none 0
xnone in_none guard_none ibias_none vdd vss kt_guard
ibias_sink bias ibias_sink 1u
vsense_sink out in_sink 0
xsink in_sink guard_sink ibias_sink vdd vss kt_guard
bload_sink guard_sink 0 i = 1 * v(load)
ibias_source bias ibias_source 1u
vsense_source out in_source 0
xsource in_source guard_source ibias_source vdd vss kt_guard
bload_source guard_source 0 i = -1 * v(load)

.control
set num_threads=1
let supply = @vdd[dc]
dc vindex 0 72 1
* a run at a supply and temperature with no load of its own stops here
let load_na = 1e9 * v(load)[0] / (v(load)[0] gt 0)
let band_low = v(out) le 0.100001
let band_high = (v(out) ge (supply - 0.100001)) * (v(out) lt (supply - 1e-06))
let band_mid = (1 - band_low) * (1 - band_high)
let error_none = v(guard_none) - v(out)
let input_none = -i(vsense_none)
let input_max_none = vecmax(abs(input_none))
let low_min_none = vecmin(error_none * band_low + 10 * (1 - band_low)) / vecmax(band_low)
let low_max_none = vecmax(error_none * band_low - 10 * (1 - band_low)) / vecmax(band_low)
let high_min_none = vecmin(error_none * band_high + 10 * (1 - band_high)) / vecmax(band_high)
let high_max_none = vecmax(error_none * band_high - 10 * (1 - band_high)) / vecmax(band_high)
let mid_min_none = vecmin(error_none * band_mid + 10 * (1 - band_mid)) / vecmax(band_mid)
let mid_max_none = vecmax(error_none * band_mid - 10 * (1 - band_mid)) / vecmax(band_mid)
let error_sink = v(guard_sink) - v(out)
let input_sink = -i(vsense_sink)
let input_max_sink = vecmax(abs(input_sink))
let low_min_sink = vecmin(error_sink * band_low + 10 * (1 - band_low)) / vecmax(band_low)
let low_max_sink = vecmax(error_sink * band_low - 10 * (1 - band_low)) / vecmax(band_low)
let high_min_sink = vecmin(error_sink * band_high + 10 * (1 - band_high)) / vecmax(band_high)
let high_max_sink = vecmax(error_sink * band_high - 10 * (1 - band_high)) / vecmax(band_high)
let mid_min_sink = vecmin(error_sink * band_mid + 10 * (1 - band_mid)) / vecmax(band_mid)
let mid_max_sink = vecmax(error_sink * band_mid - 10 * (1 - band_mid)) / vecmax(band_mid)
let error_source = v(guard_source) - v(out)
let input_source = -i(vsense_source)
let input_max_source = vecmax(abs(input_source))
let low_min_source = vecmin(error_source * band_low + 10 * (1 - band_low)) / vecmax(band_low)
let low_max_source = vecmax(error_source * band_low - 10 * (1 - band_low)) / vecmax(band_low)
let high_min_source = vecmin(error_source * band_high + 10 * (1 - band_high)) / vecmax(band_high)
let high_max_source = vecmax(error_source * band_high - 10 * (1 - band_high)) / vecmax(band_high)
let mid_min_source = vecmin(error_source * band_mid + 10 * (1 - band_mid)) / vecmax(band_mid)
let mid_max_source = vecmax(error_source * band_mid - 10 * (1 - band_mid)) / vecmax(band_mid)
let low_min_0 = low_min_none
let low_min_1 = (low_min_0 + low_min_sink - abs(low_min_0 - low_min_sink)) / 2
let low_min_2 = (low_min_1 + low_min_source - abs(low_min_1 - low_min_source)) / 2
let low_min = low_min_2
let low_min_mv = 1000 * low_min
echo "low_min_mv = $&low_min_mv"
let low_max_0 = low_max_none
let low_max_1 = (low_max_0 + low_max_sink + abs(low_max_0 - low_max_sink)) / 2
let low_max_2 = (low_max_1 + low_max_source + abs(low_max_1 - low_max_source)) / 2
let low_max = low_max_2
let low_max_mv = 1000 * low_max
echo "low_max_mv = $&low_max_mv"
let high_min_0 = high_min_none
let high_min_1 = (high_min_0 + high_min_sink - abs(high_min_0 - high_min_sink)) / 2
let high_min_2 = (high_min_1 + high_min_source - abs(high_min_1 - high_min_source)) / 2
let high_min = high_min_2
let high_min_mv = 1000 * high_min
echo "high_min_mv = $&high_min_mv"
let high_max_0 = high_max_none
let high_max_1 = (high_max_0 + high_max_sink + abs(high_max_0 - high_max_sink)) / 2
let high_max_2 = (high_max_1 + high_max_source + abs(high_max_1 - high_max_source)) / 2
let high_max = high_max_2
let high_max_mv = 1000 * high_max
echo "high_max_mv = $&high_max_mv"
let mid_min_0 = mid_min_none
let mid_min_1 = (mid_min_0 + mid_min_sink - abs(mid_min_0 - mid_min_sink)) / 2
let mid_min_2 = (mid_min_1 + mid_min_source - abs(mid_min_1 - mid_min_source)) / 2
let mid_min = mid_min_2
let mid_min_mv = 1000 * mid_min
echo "mid_min_mv = $&mid_min_mv"
let mid_max_0 = mid_max_none
let mid_max_1 = (mid_max_0 + mid_max_sink + abs(mid_max_0 - mid_max_sink)) / 2
let mid_max_2 = (mid_max_1 + mid_max_source + abs(mid_max_1 - mid_max_source)) / 2
let mid_max = mid_max_2
let mid_max_mv = 1000 * mid_max
echo "mid_max_mv = $&mid_max_mv"
let input_0 = input_max_none
let input_1 = (input_0 + input_max_sink + abs(input_0 - input_max_sink)) / 2
let input_2 = (input_1 + input_max_source + abs(input_1 - input_max_source)) / 2
let input = input_2
let input_pa = 1e12 * input
echo "input_pa = $&input_pa"
let input_zero_pa = 1e12 * input_none[0] / (abs(v(out)[0]) lt 1e-9)
echo "input_zero_pa = $&input_zero_pa"
let offset_low_mv = 1000 * error_none[14] / (abs(v(out)[14] - (0.05 + 0 * supply)) lt 1e-06)
echo "offset_low_mv = $&offset_low_mv"
let offset_high_mv = 1000 * error_none[59] / (abs(v(out)[59] - (-0.05 + 1 * supply)) lt 1e-06)
echo "offset_high_mv = $&offset_high_mv"
echo "load_na = $&load_na"
.endc
.end

kt_rails gate levels, clipping, settling and supply current
* written by benches/make_benches.py; edit that script, not this file
* GUARD is an ideal source, swept from 0 to VDD in 10 mV steps, then stepped from 0 to VDD
* and back. IBIAS is 1 uA from its own supply and the load channels have theirs, so the VDD
* current is the cell's own. eight kt_channel instances load the rails as in kt_mux8, channel
* 0 on with its input and output at GUARD, seven off. Vd is read where a rail lies at least
* 0.1 V inside the supplies, the clipped levels at GUARD = VSS and GUARD = VDD, and the knee
* where GUARD -/+ the smallest Vd lies beyond the supply.

vdd vdd 0 {vdd}
vss vss 0 0
vload vload 0 {vdd}
vbias bias 0 {vdd}
ibias bias ibias 1u
vguard guard 0 dc 0 pwl(0 0 2e-06 0 2.01e-06 {vdd} 4.7e-05 {vdd} 4.701e-05 0)
* the rails' own guard current is read in vsense, apart from the load channels' leakage
vsense guard guard_rails 0
xrails guard_rails vgh vgl ibias vdd vss kt_rails
xload0 guard guard guard vgh vgl vgh vgl vss vload vload vss vload vss kt_channel
xload1 vss guard guard vss vload vgl vgh vload vss vss vload vload vss kt_channel
xload2 vss guard guard vss vload vgl vgh vload vss vss vload vload vss kt_channel
xload3 vss guard guard vss vload vgl vgh vload vss vss vload vload vss kt_channel
xload4 vss guard guard vss vload vgl vgh vload vss vss vload vload vss kt_channel
xload5 vss guard guard vss vload vgl vgh vload vss vss vload vload vss kt_channel
xload6 vss guard guard vss vload vgl vgh vload vss vss vload vload vss kt_channel
xload7 vss guard guard vss vload vgl vgh vload vss vss vload vload vss kt_channel

.control
set num_threads=1
let supply = @vdd[dc]
dc vguard 0 $&supply 0.01
let high = v(vgh) - v(guard)
let low = v(guard) - v(vgl)
let free_high = v(vgh) lt (supply - 0.1)
let free_low = v(vgl) gt 0.1
let high_min = vecmin(high * free_high + 10 * (1 - free_high))
echo "vgh_vd_min_v = $&high_min"
let high_max = vecmax(high * free_high - 10 * (1 - free_high))
echo "vgh_vd_max_v = $&high_max"
let low_min = vecmin(low * free_low + 10 * (1 - free_low))
echo "vgl_vd_min_v = $&low_min"
let low_max = vecmax(low * free_low - 10 * (1 - free_low))
echo "vgl_vd_max_v = $&low_max"
let last = length(high) - 1
let clip_high = 1000 * (supply - v(vgh)[last])
echo "vgh_clip_mv = $&clip_high"
let clip_low = 1000 * v(vgl)[0]
echo "vgl_clip_mv = $&clip_low"
* the knee: furthest from its supply where the rail would clip with its smallest Vd
let clipped_high = (v(guard) + high_min) ge supply
let knee_high = 1000 * vecmax((supply - v(vgh)) * clipped_high)
echo "vgh_knee_mv = $&knee_high"
let clipped_low = (v(guard) - low_min) le 0
let knee_low = 1000 * vecmax(v(vgl) * clipped_low)
echo "vgl_knee_mv = $&knee_low"
* how far GUARD must pass the knee before the rail stays within 10 mV of its supply
let away_high = clipped_high * ((supply - v(vgh)) gt 0.01)
let depth_high = 1000 * vecmax((v(guard) + high_min - supply) * away_high)
echo "vgh_clip_depth_mv = $&depth_high"
let away_low = clipped_low * (v(vgl) gt 0.01)
let depth_low = 1000 * vecmax((low_min - v(guard)) * away_low)
echo "vgl_clip_depth_mv = $&depth_low"
let supply_current = 1e9 * vecmax(-i(vdd))
echo "supply_na = $&supply_current"
let guard_current = 1e9 * vecmax(abs(i(vsense)))
echo "guard_load_na = $&guard_current"
tran 20n 9.2e-05
meas tran vgh_up_final find v(vgh) at=4.6e-05
meas tran vgh_up_before find v(vgh) at=4.2e-05
let drift_vgh_up = 1000 * abs(vgh_up_final - vgh_up_before)
let window_vgh_up = (time gt 2e-06) * (time lt 4.6e-05)
let away_vgh_up = abs(v(vgh) - vgh_up_final) gt 0.01
let late_vgh_up = vecmax(time * window_vgh_up * away_vgh_up) - 2e-06
let settle_vgh_up = (late_vgh_up + 0 + abs(late_vgh_up - 0)) / 2
meas tran vgh_down_final find v(vgh) at=9.1e-05
meas tran vgh_down_before find v(vgh) at=8.7e-05
let drift_vgh_down = 1000 * abs(vgh_down_final - vgh_down_before)
let window_vgh_down = (time gt 4.7e-05) * (time lt 9.1e-05)
let away_vgh_down = abs(v(vgh) - vgh_down_final) gt 0.01
let late_vgh_down = vecmax(time * window_vgh_down * away_vgh_down) - 4.7e-05
let settle_vgh_down = (late_vgh_down + 0 + abs(late_vgh_down - 0)) / 2
meas tran vgl_up_final find v(vgl) at=4.6e-05
meas tran vgl_up_before find v(vgl) at=4.2e-05
let drift_vgl_up = 1000 * abs(vgl_up_final - vgl_up_before)
let window_vgl_up = (time gt 2e-06) * (time lt 4.6e-05)
let away_vgl_up = abs(v(vgl) - vgl_up_final) gt 0.01
let late_vgl_up = vecmax(time * window_vgl_up * away_vgl_up) - 2e-06
let settle_vgl_up = (late_vgl_up + 0 + abs(late_vgl_up - 0)) / 2
meas tran vgl_down_final find v(vgl) at=9.1e-05
meas tran vgl_down_before find v(vgl) at=8.7e-05
let drift_vgl_down = 1000 * abs(vgl_down_final - vgl_down_before)
let window_vgl_down = (time gt 4.7e-05) * (time lt 9.1e-05)
let away_vgl_down = abs(v(vgl) - vgl_down_final) gt 0.01
let late_vgl_down = vecmax(time * window_vgl_down * away_vgl_down) - 4.7e-05
let settle_vgl_down = (late_vgl_down + 0 + abs(late_vgl_down - 0)) / 2
let settle_0 = settle_vgh_up
let settle_1 = (settle_0 + settle_vgh_down + abs(settle_0 - settle_vgh_down)) / 2
let settle_2 = (settle_1 + settle_vgl_up + abs(settle_1 - settle_vgl_up)) / 2
let settle_3 = (settle_2 + settle_vgl_down + abs(settle_2 - settle_vgl_down)) / 2
let settle = settle_3
let settle_us = 1e6 * settle
echo "settle_us = $&settle_us"
let drift_0 = drift_vgh_up
let drift_1 = (drift_0 + drift_vgh_down + abs(drift_0 - drift_vgh_down)) / 2
let drift_2 = (drift_1 + drift_vgl_up + abs(drift_1 - drift_vgl_up)) / 2
let drift_3 = (drift_2 + drift_vgl_down + abs(drift_2 - drift_vgl_down)) / 2
let drift = drift_3
echo "final_drift_mv = $&drift"
.endc
.end

kt_guard steps of OUT with the stack's load
* written by benches/make_benches.py; edit that script, not this file
* one kt_guard with 1 uA into IBIAS from an ideal source drives kt_rails (its own 1 uA) and
* eight kt_channel as in kt_mux8: channel 0 selected with its input on OUT, seven off with
* their inputs alternately at VSS and VDD, and 0.1 pF for the GUARD bus. GUARD also sinks
* the DC load of benches/guard.sp, and sources it in a second run. OUT steps from 0 to
* min(1.2 V, VDD) at 1 us and back at 61 us, each edge 10 ns. after each edge the
* settling time is the last time that GUARD lies more than 1 mV from its level at the next
* edge, and a step that has not settled 5 us before that edge fails the run. the slew
* is 80 % of GUARD's swing over the time between its 10 % and 90 % crossings. figures are the
* worst of both runs.

.options rshunt=1e15
vdd vdd 0 {vdd}
vss vss 0 0
vbias bias 0 {vdd}
bload load 0 v = 2.6e-07*(abs(v(vdd) - 1.2) < 1m)*(abs(temper - (27)) < 0.5) + 1.06e-06*(abs(v(vdd) - 1.08) < 1m)*(abs(temper - (125)) < 0.5) + 1.84e-07*(abs(v(vdd) - 1.32) < 1m)*(abs(temper - (-40)) < 0.5) + 1.056e-06*(abs(v(vdd) - 1.32) < 1m)*(abs(temper - (27)) < 0.5)
vsign sign 0 1
vout out 0 pwl(0 0 1e-06 0 1.01e-06 {min(vdd, 1.2)} 6.1e-05 {min(vdd, 1.2)} 6.101e-05 0)
ibias bias ibias 1u
xguard out guard ibias vdd vss kt_guard
bload_guard guard 0 i = v(sign) * v(load)
ibias_rails bias ibias_rails 1u
xrails guard vgh vgl ibias_rails vdd vss kt_rails
xload0 out out guard vgh vgl vgh vgl vss vdd vdd vss vdd vss kt_channel
xload1 vss out guard vss vdd vgl vgh vdd vss vss vdd vdd vss kt_channel
xload2 vdd out guard vss vdd vgl vgh vdd vss vss vdd vdd vss kt_channel
xload3 vss out guard vss vdd vgl vgh vdd vss vss vdd vdd vss kt_channel
xload4 vdd out guard vss vdd vgl vgh vdd vss vss vdd vdd vss kt_channel
xload5 vss out guard vss vdd vgl vgh vdd vss vss vdd vdd vss kt_channel
xload6 vdd out guard vss vdd vgl vgh vdd vss vss vdd vdd vss kt_channel
xload7 vss out guard vss vdd vgl vgh vdd vss vss vdd vdd vss kt_channel
cbus guard vss 0.1p

.options method=gear
.control
set num_threads=1
alter vsign dc = 1
tran 2e-07 9.2e-05
meas tran start_sink find v(guard) at=1e-06
meas tran final_rise_sink find v(guard) at=6.1e-05
let away_rise_sink = (abs(v(guard) - final_rise_sink) gt 0.001) * (time gt 1e-06) * (time lt 6.1e-05)
let late_rise_sink = vecmax(time * away_rise_sink) - 1e-06
let settle_rise_sink = late_rise_sink / (late_rise_sink lt 5.5e-05)
let level_at10_rise_sink = v(guard) - start_sink - 0.1 * (final_rise_sink - start_sink)
let past_at10_rise_sink = (level_at10_rise_sink gt 0) * (time gt 1e-06) * (time lt 6.1e-05)
let after_at10_rise_sink = vecmin(time * past_at10_rise_sink + (1 - past_at10_rise_sink))
let before_at10_rise_sink = vecmax(time * (time lt after_at10_rise_sink))
let late_at10_rise_sink = mean(level_at10_rise_sink * (time eq after_at10_rise_sink)) / mean(time eq after_at10_rise_sink)
let early_at10_rise_sink = mean(level_at10_rise_sink * (time eq before_at10_rise_sink)) / mean(time eq before_at10_rise_sink)
let span_at10_rise_sink = after_at10_rise_sink - before_at10_rise_sink
let at10_rise_sink = before_at10_rise_sink + span_at10_rise_sink * early_at10_rise_sink / (early_at10_rise_sink - late_at10_rise_sink) / (early_at10_rise_sink le 0)
let level_at90_rise_sink = v(guard) - start_sink - 0.9 * (final_rise_sink - start_sink)
let past_at90_rise_sink = (level_at90_rise_sink gt 0) * (time gt 1e-06) * (time lt 6.1e-05)
let after_at90_rise_sink = vecmin(time * past_at90_rise_sink + (1 - past_at90_rise_sink))
let before_at90_rise_sink = vecmax(time * (time lt after_at90_rise_sink))
let late_at90_rise_sink = mean(level_at90_rise_sink * (time eq after_at90_rise_sink)) / mean(time eq after_at90_rise_sink)
let early_at90_rise_sink = mean(level_at90_rise_sink * (time eq before_at90_rise_sink)) / mean(time eq before_at90_rise_sink)
let span_at90_rise_sink = after_at90_rise_sink - before_at90_rise_sink
let at90_rise_sink = before_at90_rise_sink + span_at90_rise_sink * early_at90_rise_sink / (early_at90_rise_sink - late_at90_rise_sink) / (early_at90_rise_sink le 0)
let slew_rise_sink = 0.8 * abs((final_rise_sink - start_sink)) / (at90_rise_sink - at10_rise_sink) / 1e6
meas tran final_fall_sink find v(guard) at=9.1e-05
let away_fall_sink = (abs(v(guard) - final_fall_sink) gt 0.001) * (time gt 6.1e-05) * (time lt 9.1e-05)
let late_fall_sink = vecmax(time * away_fall_sink) - 6.1e-05
let settle_fall_sink = late_fall_sink / (late_fall_sink lt 2.5e-05)
let level_at10_fall_sink = v(guard) - final_rise_sink - 0.1 * (final_fall_sink - final_rise_sink)
let past_at10_fall_sink = (level_at10_fall_sink lt 0) * (time gt 6.1e-05) * (time lt 9.1e-05)
let after_at10_fall_sink = vecmin(time * past_at10_fall_sink + (1 - past_at10_fall_sink))
let before_at10_fall_sink = vecmax(time * (time lt after_at10_fall_sink))
let late_at10_fall_sink = mean(level_at10_fall_sink * (time eq after_at10_fall_sink)) / mean(time eq after_at10_fall_sink)
let early_at10_fall_sink = mean(level_at10_fall_sink * (time eq before_at10_fall_sink)) / mean(time eq before_at10_fall_sink)
let span_at10_fall_sink = after_at10_fall_sink - before_at10_fall_sink
let at10_fall_sink = before_at10_fall_sink + span_at10_fall_sink * early_at10_fall_sink / (early_at10_fall_sink - late_at10_fall_sink) / (early_at10_fall_sink ge 0)
let level_at90_fall_sink = v(guard) - final_rise_sink - 0.9 * (final_fall_sink - final_rise_sink)
let past_at90_fall_sink = (level_at90_fall_sink lt 0) * (time gt 6.1e-05) * (time lt 9.1e-05)
let after_at90_fall_sink = vecmin(time * past_at90_fall_sink + (1 - past_at90_fall_sink))
let before_at90_fall_sink = vecmax(time * (time lt after_at90_fall_sink))
let late_at90_fall_sink = mean(level_at90_fall_sink * (time eq after_at90_fall_sink)) / mean(time eq after_at90_fall_sink)
let early_at90_fall_sink = mean(level_at90_fall_sink * (time eq before_at90_fall_sink)) / mean(time eq before_at90_fall_sink)
let span_at90_fall_sink = after_at90_fall_sink - before_at90_fall_sink
let at90_fall_sink = before_at90_fall_sink + span_at90_fall_sink * early_at90_fall_sink / (early_at90_fall_sink - late_at90_fall_sink) / (early_at90_fall_sink ge 0)
let slew_fall_sink = 0.8 * abs((final_fall_sink - final_rise_sink)) / (at90_fall_sink - at10_fall_sink) / 1e6
alter vsign dc = -1
tran 2e-07 9.2e-05
meas tran start_source find v(guard) at=1e-06
meas tran final_rise_source find v(guard) at=6.1e-05
let away_rise_source = (abs(v(guard) - final_rise_source) gt 0.001) * (time gt 1e-06) * (time lt 6.1e-05)
let late_rise_source = vecmax(time * away_rise_source) - 1e-06
let settle_rise_source = late_rise_source / (late_rise_source lt 5.5e-05)
let level_at10_rise_source = v(guard) - start_source - 0.1 * (final_rise_source - start_source)
let past_at10_rise_source = (level_at10_rise_source gt 0) * (time gt 1e-06) * (time lt 6.1e-05)
let after_at10_rise_source = vecmin(time * past_at10_rise_source + (1 - past_at10_rise_source))
let before_at10_rise_source = vecmax(time * (time lt after_at10_rise_source))
let late_at10_rise_source = mean(level_at10_rise_source * (time eq after_at10_rise_source)) / mean(time eq after_at10_rise_source)
let early_at10_rise_source = mean(level_at10_rise_source * (time eq before_at10_rise_source)) / mean(time eq before_at10_rise_source)
let span_at10_rise_source = after_at10_rise_source - before_at10_rise_source
let at10_rise_source = before_at10_rise_source + span_at10_rise_source * early_at10_rise_source / (early_at10_rise_source - late_at10_rise_source) / (early_at10_rise_source le 0)
let level_at90_rise_source = v(guard) - start_source - 0.9 * (final_rise_source - start_source)
let past_at90_rise_source = (level_at90_rise_source gt 0) * (time gt 1e-06) * (time lt 6.1e-05)
let after_at90_rise_source = vecmin(time * past_at90_rise_source + (1 - past_at90_rise_source))
let before_at90_rise_source = vecmax(time * (time lt after_at90_rise_source))
let late_at90_rise_source = mean(level_at90_rise_source * (time eq after_at90_rise_source)) / mean(time eq after_at90_rise_source)
let early_at90_rise_source = mean(level_at90_rise_source * (time eq before_at90_rise_source)) / mean(time eq before_at90_rise_source)
let span_at90_rise_source = after_at90_rise_source - before_at90_rise_source
let at90_rise_source = before_at90_rise_source + span_at90_rise_source * early_at90_rise_source / (early_at90_rise_source - late_at90_rise_source) / (early_at90_rise_source le 0)
let slew_rise_source = 0.8 * abs((final_rise_source - start_source)) / (at90_rise_source - at10_rise_source) / 1e6
meas tran final_fall_source find v(guard) at=9.1e-05
let away_fall_source = (abs(v(guard) - final_fall_source) gt 0.001) * (time gt 6.1e-05) * (time lt 9.1e-05)
let late_fall_source = vecmax(time * away_fall_source) - 6.1e-05
let settle_fall_source = late_fall_source / (late_fall_source lt 2.5e-05)
let level_at10_fall_source = v(guard) - final_rise_source - 0.1 * (final_fall_source - final_rise_source)
let past_at10_fall_source = (level_at10_fall_source lt 0) * (time gt 6.1e-05) * (time lt 9.1e-05)
let after_at10_fall_source = vecmin(time * past_at10_fall_source + (1 - past_at10_fall_source))
let before_at10_fall_source = vecmax(time * (time lt after_at10_fall_source))
let late_at10_fall_source = mean(level_at10_fall_source * (time eq after_at10_fall_source)) / mean(time eq after_at10_fall_source)
let early_at10_fall_source = mean(level_at10_fall_source * (time eq before_at10_fall_source)) / mean(time eq before_at10_fall_source)
let span_at10_fall_source = after_at10_fall_source - before_at10_fall_source
let at10_fall_source = before_at10_fall_source + span_at10_fall_source * early_at10_fall_source / (early_at10_fall_source - late_at10_fall_source) / (early_at10_fall_source ge 0)
let level_at90_fall_source = v(guard) - final_rise_source - 0.9 * (final_fall_source - final_rise_source)
let past_at90_fall_source = (level_at90_fall_source lt 0) * (time gt 6.1e-05) * (time lt 9.1e-05)
let after_at90_fall_source = vecmin(time * past_at90_fall_source + (1 - past_at90_fall_source))
let before_at90_fall_source = vecmax(time * (time lt after_at90_fall_source))
let late_at90_fall_source = mean(level_at90_fall_source * (time eq after_at90_fall_source)) / mean(time eq after_at90_fall_source)
let early_at90_fall_source = mean(level_at90_fall_source * (time eq before_at90_fall_source)) / mean(time eq before_at90_fall_source)
let span_at90_fall_source = after_at90_fall_source - before_at90_fall_source
let at90_fall_source = before_at90_fall_source + span_at90_fall_source * early_at90_fall_source / (early_at90_fall_source - late_at90_fall_source) / (early_at90_fall_source ge 0)
let slew_fall_source = 0.8 * abs((final_fall_source - final_rise_source)) / (at90_fall_source - at10_fall_source) / 1e6
let settle_rise_0 = tran1.settle_rise_sink
let settle_rise_1 = (settle_rise_0 + tran2.settle_rise_source + abs(settle_rise_0 - tran2.settle_rise_source)) / 2
let settle_rise = settle_rise_1
let slew_rise_0 = tran1.slew_rise_sink
let slew_rise_1 = (slew_rise_0 + tran2.slew_rise_source - abs(slew_rise_0 - tran2.slew_rise_source)) / 2
let slew_rise = slew_rise_1
let settle_rise_us = 1e6 * settle_rise
echo "settle_rise_us = $&settle_rise_us"
echo "slew_rise_v_per_us = $&slew_rise"
let settle_fall_0 = tran1.settle_fall_sink
let settle_fall_1 = (settle_fall_0 + tran2.settle_fall_source + abs(settle_fall_0 - tran2.settle_fall_source)) / 2
let settle_fall = settle_fall_1
let slew_fall_0 = tran1.slew_fall_sink
let slew_fall_1 = (slew_fall_0 + tran2.slew_fall_source - abs(slew_fall_0 - tran2.slew_fall_source)) / 2
let slew_fall = slew_fall_1
let settle_fall_us = 1e6 * settle_fall
echo "settle_fall_us = $&settle_fall_us"
echo "slew_fall_v_per_us = $&slew_fall"
.endc
.end

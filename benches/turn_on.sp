kt_mux8 turn-off and turn-on of one channel with IBIAS 10 % low
* written by benches/make_benches.py; edit that script, not this file
* for the rows at the fast and hot crossings of the ranges, where the starved chains' few
* nanoamperes meet the largest leakage of the slice's pull-ups. one kt_mux8 as in
* benches/decoder.sp (7.8 pF on OUT, GUARD following OUT at up to 2 V/us, IN0 and IN3 at VSS,
* IN4 and IN7 at VDD, the others at VDD/2), but IBIAS is 0.9 uA. channel 7 is selected with EN
* high at the operating point; EN falls at 0.2 us and rises again at 1.2 us, and the run ends
* 9 us later. each step of channel 7 is timed as in benches/decoder.sp, so a step that never
* comes, the end of the timer among them, fails its line and voids the run. the order rows
* hold each step to the same margin. x_end_v is the timer node at the end of the run. a shunt
* of 1 TOhm at every node lets the operating point converge at ss, 1.08 V and -40 C.

vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
ibias vdd ibias 0.9u
vin0 in0 0 {0}
vin3 in3 0 {0}
vin4 in4 0 {vdd}
vin7 in7 0 {vdd}
va0 a0 0 {1*vdd}
va1 a1 0 {1*vdd}
va2 a2 0 {1*vdd}
ven en 0 pwl(0 {vdd} 2e-07 {vdd} 2.001e-07 0 1.2e-06 0 1.2001e-06 {vdd})
cout out 0 7.8p
cguard_out guard_out 0 1p
bguard_out 0 guard_out i = 1p * 2e+06 * tanh((v(out) - v(guard_out)) / 10m)
xmux in0 mid mid in3 in4 mid mid in7 out guard_out a0 a1 a2 en vgh vgl ibias vdd vss kt_mux8

.options method=gear
.options chgtol=1e-16
.options trtol=1
.options rshunt=1e12
.control
set num_threads=1
let supply = @vdd[dc]
tran 10n 1.02e-05
let level_off_b = ((v(xmux.cb7) - ((v(xmux.x7.mid) + v(out) - abs(v(xmux.x7.mid) - v(out))) / 2) + ((v(xmux.x7.mid) + v(out) + abs(v(xmux.x7.mid) - v(out))) / 2) - v(xmux.cbn7) + abs(v(xmux.cb7) - ((v(xmux.x7.mid) + v(out) - abs(v(xmux.x7.mid) - v(out))) / 2) - ((v(xmux.x7.mid) + v(out) + abs(v(xmux.x7.mid) - v(out))) / 2) + v(xmux.cbn7))) / 2 - 0.25)
let past_off_b = (level_off_b lt 0) * (time gt 2e-07) * (time lt 1.2e-06)
let after_off_b = vecmin(time * past_off_b + (1 - past_off_b))
let before_off_b = vecmax(time * (time lt after_off_b))
let late_off_b = mean(level_off_b * (time eq after_off_b)) / mean(time eq after_off_b)
let early_off_b = mean(level_off_b * (time eq before_off_b)) / mean(time eq before_off_b)
let span_off_b = after_off_b - before_off_b
let off_b = before_off_b + span_off_b * early_off_b / (early_off_b - late_off_b) / (early_off_b ge 0)
let delay_off_b = 1e+09 * (off_b - 2.0005e-07)
echo "off_b_ns = $&delay_off_b"
let level_off_a = ((v(xmux.ca7) - ((v(in7) + v(xmux.x7.mid) - abs(v(in7) - v(xmux.x7.mid))) / 2) + ((v(in7) + v(xmux.x7.mid) + abs(v(in7) - v(xmux.x7.mid))) / 2) - v(xmux.can7) + abs(v(xmux.ca7) - ((v(in7) + v(xmux.x7.mid) - abs(v(in7) - v(xmux.x7.mid))) / 2) - ((v(in7) + v(xmux.x7.mid) + abs(v(in7) - v(xmux.x7.mid))) / 2) + v(xmux.can7))) / 2 - 0.25)
let past_off_a = (level_off_a lt 0) * (time gt 2e-07) * (time lt 1.2e-06)
let after_off_a = vecmin(time * past_off_a + (1 - past_off_a))
let before_off_a = vecmax(time * (time lt after_off_a))
let late_off_a = mean(level_off_a * (time eq after_off_a)) / mean(time eq after_off_a)
let early_off_a = mean(level_off_a * (time eq before_off_a)) / mean(time eq before_off_a)
let span_off_a = after_off_a - before_off_a
let off_a = before_off_a + span_off_a * early_off_a / (early_off_a - late_off_a) / (early_off_a ge 0)
let delay_off_a = 1e+09 * (off_a - 2.0005e-07)
echo "off_a_ns = $&delay_off_a"
let level_off_well = v(xmux.cw7) - supply / 2
let past_off_well = (level_off_well lt 0) * (time gt 2e-07) * (time lt 1.2e-06)
let after_off_well = vecmin(time * past_off_well + (1 - past_off_well))
let before_off_well = vecmax(time * (time lt after_off_well))
let late_off_well = mean(level_off_well * (time eq after_off_well)) / mean(time eq after_off_well)
let early_off_well = mean(level_off_well * (time eq before_off_well)) / mean(time eq before_off_well)
let span_off_well = after_off_well - before_off_well
let off_well = before_off_well + span_off_well * early_off_well / (early_off_well - late_off_well) / (early_off_well ge 0)
let delay_off_well = 1e+09 * (off_well - 2.0005e-07)
echo "off_well_ns = $&delay_off_well"
let level_off_s = ((v(xmux.cs7) - ((v(xmux.x7.mid) + v(guard_out) - abs(v(xmux.x7.mid) - v(guard_out))) / 2) + ((v(xmux.x7.mid) + v(guard_out) + abs(v(xmux.x7.mid) - v(guard_out))) / 2) - v(xmux.csn7) + abs(v(xmux.cs7) - ((v(xmux.x7.mid) + v(guard_out) - abs(v(xmux.x7.mid) - v(guard_out))) / 2) - ((v(xmux.x7.mid) + v(guard_out) + abs(v(xmux.x7.mid) - v(guard_out))) / 2) + v(xmux.csn7))) / 2 - 0.25)
let past_off_s = (level_off_s gt 0) * (time gt 2e-07) * (time lt 1.2e-06)
let after_off_s = vecmin(time * past_off_s + (1 - past_off_s))
let before_off_s = vecmax(time * (time lt after_off_s))
let late_off_s = mean(level_off_s * (time eq after_off_s)) / mean(time eq after_off_s)
let early_off_s = mean(level_off_s * (time eq before_off_s)) / mean(time eq before_off_s)
let span_off_s = after_off_s - before_off_s
let off_s = before_off_s + span_off_s * early_off_s / (early_off_s - late_off_s) / (early_off_s le 0)
let delay_off_s = 1e+09 * (off_s - 2.0005e-07)
echo "off_s_ns = $&delay_off_s"
let level_on_s = ((v(xmux.cs7) - ((v(xmux.x7.mid) + v(guard_out) - abs(v(xmux.x7.mid) - v(guard_out))) / 2) + ((v(xmux.x7.mid) + v(guard_out) + abs(v(xmux.x7.mid) - v(guard_out))) / 2) - v(xmux.csn7) + abs(v(xmux.cs7) - ((v(xmux.x7.mid) + v(guard_out) - abs(v(xmux.x7.mid) - v(guard_out))) / 2) - ((v(xmux.x7.mid) + v(guard_out) + abs(v(xmux.x7.mid) - v(guard_out))) / 2) + v(xmux.csn7))) / 2 - 0.25)
let past_on_s = (level_on_s lt 0) * (time gt 1.2e-06) * (time lt 1.02e-05)
let after_on_s = vecmin(time * past_on_s + (1 - past_on_s))
let before_on_s = vecmax(time * (time lt after_on_s))
let late_on_s = mean(level_on_s * (time eq after_on_s)) / mean(time eq after_on_s)
let early_on_s = mean(level_on_s * (time eq before_on_s)) / mean(time eq before_on_s)
let span_on_s = after_on_s - before_on_s
let on_s = before_on_s + span_on_s * early_on_s / (early_on_s - late_on_s) / (early_on_s ge 0)
let delay_on_s = 1e+09 * (on_s - 1.20005e-06)
echo "on_s_ns = $&delay_on_s"
let level_on_b = ((v(xmux.cb7) - ((v(xmux.x7.mid) + v(out) - abs(v(xmux.x7.mid) - v(out))) / 2) + ((v(xmux.x7.mid) + v(out) + abs(v(xmux.x7.mid) - v(out))) / 2) - v(xmux.cbn7) + abs(v(xmux.cb7) - ((v(xmux.x7.mid) + v(out) - abs(v(xmux.x7.mid) - v(out))) / 2) - ((v(xmux.x7.mid) + v(out) + abs(v(xmux.x7.mid) - v(out))) / 2) + v(xmux.cbn7))) / 2 - 0.25)
let past_on_b = (level_on_b gt 0) * (time gt 1.2e-06) * (time lt 1.02e-05)
let after_on_b = vecmin(time * past_on_b + (1 - past_on_b))
let before_on_b = vecmax(time * (time lt after_on_b))
let late_on_b = mean(level_on_b * (time eq after_on_b)) / mean(time eq after_on_b)
let early_on_b = mean(level_on_b * (time eq before_on_b)) / mean(time eq before_on_b)
let span_on_b = after_on_b - before_on_b
let on_b = before_on_b + span_on_b * early_on_b / (early_on_b - late_on_b) / (early_on_b le 0)
let delay_on_b = 1e+09 * (on_b - 1.20005e-06)
echo "on_b_ns = $&delay_on_b"
let level_on_a = ((v(xmux.ca7) - ((v(in7) + v(xmux.x7.mid) - abs(v(in7) - v(xmux.x7.mid))) / 2) + ((v(in7) + v(xmux.x7.mid) + abs(v(in7) - v(xmux.x7.mid))) / 2) - v(xmux.can7) + abs(v(xmux.ca7) - ((v(in7) + v(xmux.x7.mid) - abs(v(in7) - v(xmux.x7.mid))) / 2) - ((v(in7) + v(xmux.x7.mid) + abs(v(in7) - v(xmux.x7.mid))) / 2) + v(xmux.can7))) / 2 - 0.25)
let past_on_a = (level_on_a gt 0) * (time gt 1.2e-06) * (time lt 1.02e-05)
let after_on_a = vecmin(time * past_on_a + (1 - past_on_a))
let before_on_a = vecmax(time * (time lt after_on_a))
let late_on_a = mean(level_on_a * (time eq after_on_a)) / mean(time eq after_on_a)
let early_on_a = mean(level_on_a * (time eq before_on_a)) / mean(time eq before_on_a)
let span_on_a = after_on_a - before_on_a
let on_a = before_on_a + span_on_a * early_on_a / (early_on_a - late_on_a) / (early_on_a le 0)
let delay_on_a = 1e+09 * (on_a - 1.20005e-06)
echo "on_a_ns = $&delay_on_a"
let level_on_a_nmos = v(xmux.ca7) - v(vgh) / 2
let past_on_a_nmos = (level_on_a_nmos gt 0) * (time gt 1.2e-06) * (time lt 1.02e-05)
let after_on_a_nmos = vecmin(time * past_on_a_nmos + (1 - past_on_a_nmos))
let before_on_a_nmos = vecmax(time * (time lt after_on_a_nmos))
let late_on_a_nmos = mean(level_on_a_nmos * (time eq after_on_a_nmos)) / mean(time eq after_on_a_nmos)
let early_on_a_nmos = mean(level_on_a_nmos * (time eq before_on_a_nmos)) / mean(time eq before_on_a_nmos)
let span_on_a_nmos = after_on_a_nmos - before_on_a_nmos
let on_a_nmos = before_on_a_nmos + span_on_a_nmos * early_on_a_nmos / (early_on_a_nmos - late_on_a_nmos) / (early_on_a_nmos le 0)
let delay_on_a_nmos = 1e+06 * (on_a_nmos - 1.20005e-06)
echo "on_a_nmos_us = $&delay_on_a_nmos"
let level_on_well = v(xmux.cw7) - supply / 2
let past_on_well = (level_on_well gt 0) * (time gt 1.2e-06) * (time lt 1.02e-05)
let after_on_well = vecmin(time * past_on_well + (1 - past_on_well))
let before_on_well = vecmax(time * (time lt after_on_well))
let late_on_well = mean(level_on_well * (time eq after_on_well)) / mean(time eq after_on_well)
let early_on_well = mean(level_on_well * (time eq before_on_well)) / mean(time eq before_on_well)
let span_on_well = after_on_well - before_on_well
let on_well = before_on_well + span_on_well * early_on_well / (early_on_well - late_on_well) / (early_on_well le 0)
let delay_on_well = 1e+06 * (on_well - 1.20005e-06)
echo "on_well_us = $&delay_on_well"
let order_off = ((off_a - off_b) gt 1e-10) * ((off_well - off_a) gt 1e-10) * ((off_s - off_well) gt 1e-10) * (before_off_a ge after_off_b) * (before_off_well ge after_off_a) * (before_off_s ge after_off_well)
echo "order_off = $&order_off"
let order_on = ((on_b - on_s) gt 1e-10) * ((on_a - on_b) gt 1e-10) * ((on_a_nmos - on_a) gt 1e-10) * ((on_well - on_a_nmos) gt 1e-10) * (before_on_b ge after_on_s) * (before_on_a ge after_on_b) * (before_on_a_nmos ge after_on_a) * (before_on_well ge after_on_a_nmos)
echo "order_on = $&order_on"
let x_end = v(xmux.xd7.x)[length(time) - 1]
echo "x_end_v = $&x_end"
.endc
.end

kt_mux8 decoder timing, channel changes and junction forward bias
* written by benches/make_benches.py; edit that script, not this file
* stand-ins until kt_guard and the pad cell exist: GUARD follows OUT through a behavioural
* source whose slew is limited to 2 V/us, and OUT carries 7.8 pF for the pad and its package
* pin. IBIAS is 0.9 uA from an ideal source. IN0 and IN3 sit at VSS, IN4 and IN7 at VDD and the
* others at VDD/2. the address moves from 3 to 4 (A2 first, through 7), from 4 to 0, and from
* 0 to 7 (A0 first, through 1 and 3), each bit 2 ns after the one before, then EN falls and
* rises again. a transmission gate conducts once its NMOS gate lies 0.25 V above the lower of
* its terminals or its PMOS gate 0.25 V below the higher. every p+ to NWell junction of the
* switches is watched: TG a's diffusions against its switched well, TG b's and TG s's against
* GUARD, and the well switch's against VDD. each step of the sequence is timed where it
* crosses its threshold, interpolated between time points: a gate's overdrive past 0.25 V,
* TG a's NMOS gate at half of VGH and the well switch's control at half the supply. each step
* must lead the next by more than 0.1 ns, and the time points on either side of its crossing
* must come no later than those around the next step's. chgtol and trtol are tightened so
* that the time step resolves the slice's last steps.

vdd vdd 0 {vdd}
vss vss 0 0
vmid mid 0 {vdd/2}
ibias vdd ibias 0.9u
vin0 in0 0 {0}
vin3 in3 0 {0}
vin4 in4 0 {vdd}
vin7 in7 0 {vdd}
va0 a0 0 pwl(0 {1*vdd} 1.002e-06 {1*vdd} 1.0021e-06 {0*vdd} 2.1e-05 {0*vdd} 2.10001e-05 {1*vdd})
va1 a1 0 pwl(0 {1*vdd} 1.004e-06 {1*vdd} 1.0041e-06 {0*vdd} 2.1002e-05 {0*vdd} 2.10021e-05 {1*vdd})
va2 a2 0 pwl(0 {0*vdd} 1e-06 {0*vdd} 1.0001e-06 {1*vdd} 1.1e-05 {1*vdd} 1.10001e-05 {0*vdd} 2.1004e-05 {0*vdd} 2.10041e-05 {1*vdd})
ven en 0 pwl(0 {vdd} 3.1e-05 {vdd} 3.10001e-05 0 3.3e-05 0 3.30001e-05 {vdd})
cout out 0 7.8p
cguard_out guard_out 0 1p
bguard_out 0 guard_out i = 1p * 2e+06 * tanh((v(out) - v(guard_out)) / 10m)
xmux in0 mid mid in3 in4 mid mid in7 out guard_out a0 a1 a2 en vgh vgl ibias vdd vss kt_mux8

.options method=gear
.options chgtol=1e-16
.options trtol=1
.control
set num_threads=1
let supply = @vdd[dc]
tran 10n 4.3e-05
let junction0 = vecmax(v(out) - v(guard_out))
let junction1 = vecmax(v(guard_out) - v(vdd))
let junction2 = vecmax(v(in0) - v(xmux.x0.well))
let junction3 = vecmax(v(xmux.x0.mid) - v(xmux.x0.well))
let junction4 = vecmax(v(xmux.x0.mid) - v(guard_out))
let junction5 = vecmax(v(xmux.x0.well) - v(vdd))
let junction6 = vecmax(v(mid) - v(xmux.x1.well))
let junction7 = vecmax(v(xmux.x1.mid) - v(xmux.x1.well))
let junction8 = vecmax(v(xmux.x1.mid) - v(guard_out))
let junction9 = vecmax(v(xmux.x1.well) - v(vdd))
let junction10 = vecmax(v(mid) - v(xmux.x2.well))
let junction11 = vecmax(v(xmux.x2.mid) - v(xmux.x2.well))
let junction12 = vecmax(v(xmux.x2.mid) - v(guard_out))
let junction13 = vecmax(v(xmux.x2.well) - v(vdd))
let junction14 = vecmax(v(in3) - v(xmux.x3.well))
let junction15 = vecmax(v(xmux.x3.mid) - v(xmux.x3.well))
let junction16 = vecmax(v(xmux.x3.mid) - v(guard_out))
let junction17 = vecmax(v(xmux.x3.well) - v(vdd))
let junction18 = vecmax(v(in4) - v(xmux.x4.well))
let junction19 = vecmax(v(xmux.x4.mid) - v(xmux.x4.well))
let junction20 = vecmax(v(xmux.x4.mid) - v(guard_out))
let junction21 = vecmax(v(xmux.x4.well) - v(vdd))
let junction22 = vecmax(v(mid) - v(xmux.x5.well))
let junction23 = vecmax(v(xmux.x5.mid) - v(xmux.x5.well))
let junction24 = vecmax(v(xmux.x5.mid) - v(guard_out))
let junction25 = vecmax(v(xmux.x5.well) - v(vdd))
let junction26 = vecmax(v(mid) - v(xmux.x6.well))
let junction27 = vecmax(v(xmux.x6.mid) - v(xmux.x6.well))
let junction28 = vecmax(v(xmux.x6.mid) - v(guard_out))
let junction29 = vecmax(v(xmux.x6.well) - v(vdd))
let junction30 = vecmax(v(in7) - v(xmux.x7.well))
let junction31 = vecmax(v(xmux.x7.mid) - v(xmux.x7.well))
let junction32 = vecmax(v(xmux.x7.mid) - v(guard_out))
let junction33 = vecmax(v(xmux.x7.well) - v(vdd))
let forward_0 = junction0
let forward_1 = (forward_0 + junction1 + abs(forward_0 - junction1)) / 2
let forward_2 = (forward_1 + junction2 + abs(forward_1 - junction2)) / 2
let forward_3 = (forward_2 + junction3 + abs(forward_2 - junction3)) / 2
let forward_4 = (forward_3 + junction4 + abs(forward_3 - junction4)) / 2
let forward_5 = (forward_4 + junction5 + abs(forward_4 - junction5)) / 2
let forward_6 = (forward_5 + junction6 + abs(forward_5 - junction6)) / 2
let forward_7 = (forward_6 + junction7 + abs(forward_6 - junction7)) / 2
let forward_8 = (forward_7 + junction8 + abs(forward_7 - junction8)) / 2
let forward_9 = (forward_8 + junction9 + abs(forward_8 - junction9)) / 2
let forward_10 = (forward_9 + junction10 + abs(forward_9 - junction10)) / 2
let forward_11 = (forward_10 + junction11 + abs(forward_10 - junction11)) / 2
let forward_12 = (forward_11 + junction12 + abs(forward_11 - junction12)) / 2
let forward_13 = (forward_12 + junction13 + abs(forward_12 - junction13)) / 2
let forward_14 = (forward_13 + junction14 + abs(forward_13 - junction14)) / 2
let forward_15 = (forward_14 + junction15 + abs(forward_14 - junction15)) / 2
let forward_16 = (forward_15 + junction16 + abs(forward_15 - junction16)) / 2
let forward_17 = (forward_16 + junction17 + abs(forward_16 - junction17)) / 2
let forward_18 = (forward_17 + junction18 + abs(forward_17 - junction18)) / 2
let forward_19 = (forward_18 + junction19 + abs(forward_18 - junction19)) / 2
let forward_20 = (forward_19 + junction20 + abs(forward_19 - junction20)) / 2
let forward_21 = (forward_20 + junction21 + abs(forward_20 - junction21)) / 2
let forward_22 = (forward_21 + junction22 + abs(forward_21 - junction22)) / 2
let forward_23 = (forward_22 + junction23 + abs(forward_22 - junction23)) / 2
let forward_24 = (forward_23 + junction24 + abs(forward_23 - junction24)) / 2
let forward_25 = (forward_24 + junction25 + abs(forward_24 - junction25)) / 2
let forward_26 = (forward_25 + junction26 + abs(forward_25 - junction26)) / 2
let forward_27 = (forward_26 + junction27 + abs(forward_26 - junction27)) / 2
let forward_28 = (forward_27 + junction28 + abs(forward_27 - junction28)) / 2
let forward_29 = (forward_28 + junction29 + abs(forward_28 - junction29)) / 2
let forward_30 = (forward_29 + junction30 + abs(forward_29 - junction30)) / 2
let forward_31 = (forward_30 + junction31 + abs(forward_30 - junction31)) / 2
let forward_32 = (forward_31 + junction32 + abs(forward_31 - junction32)) / 2
let forward_33 = (forward_32 + junction33 + abs(forward_32 - junction33)) / 2
let forward = forward_33
echo "fwd_max_v = $&forward"
let count = (((v(xmux.ca0) - ((v(in0) + v(xmux.x0.mid) - abs(v(in0) - v(xmux.x0.mid))) / 2) + ((v(in0) + v(xmux.x0.mid) + abs(v(in0) - v(xmux.x0.mid))) / 2) - v(xmux.can0) + abs(v(xmux.ca0) - ((v(in0) + v(xmux.x0.mid) - abs(v(in0) - v(xmux.x0.mid))) / 2) - ((v(in0) + v(xmux.x0.mid) + abs(v(in0) - v(xmux.x0.mid))) / 2) + v(xmux.can0))) / 2 - 0.25) gt 0) * (((v(xmux.cb0) - ((v(xmux.x0.mid) + v(out) - abs(v(xmux.x0.mid) - v(out))) / 2) + ((v(xmux.x0.mid) + v(out) + abs(v(xmux.x0.mid) - v(out))) / 2) - v(xmux.cbn0) + abs(v(xmux.cb0) - ((v(xmux.x0.mid) + v(out) - abs(v(xmux.x0.mid) - v(out))) / 2) - ((v(xmux.x0.mid) + v(out) + abs(v(xmux.x0.mid) - v(out))) / 2) + v(xmux.cbn0))) / 2 - 0.25) gt 0) + (((v(xmux.ca1) - ((v(mid) + v(xmux.x1.mid) - abs(v(mid) - v(xmux.x1.mid))) / 2) + ((v(mid) + v(xmux.x1.mid) + abs(v(mid) - v(xmux.x1.mid))) / 2) - v(xmux.can1) + abs(v(xmux.ca1) - ((v(mid) + v(xmux.x1.mid) - abs(v(mid) - v(xmux.x1.mid))) / 2) - ((v(mid) + v(xmux.x1.mid) + abs(v(mid) - v(xmux.x1.mid))) / 2) + v(xmux.can1))) / 2 - 0.25) gt 0) * (((v(xmux.cb1) - ((v(xmux.x1.mid) + v(out) - abs(v(xmux.x1.mid) - v(out))) / 2) + ((v(xmux.x1.mid) + v(out) + abs(v(xmux.x1.mid) - v(out))) / 2) - v(xmux.cbn1) + abs(v(xmux.cb1) - ((v(xmux.x1.mid) + v(out) - abs(v(xmux.x1.mid) - v(out))) / 2) - ((v(xmux.x1.mid) + v(out) + abs(v(xmux.x1.mid) - v(out))) / 2) + v(xmux.cbn1))) / 2 - 0.25) gt 0) + (((v(xmux.ca2) - ((v(mid) + v(xmux.x2.mid) - abs(v(mid) - v(xmux.x2.mid))) / 2) + ((v(mid) + v(xmux.x2.mid) + abs(v(mid) - v(xmux.x2.mid))) / 2) - v(xmux.can2) + abs(v(xmux.ca2) - ((v(mid) + v(xmux.x2.mid) - abs(v(mid) - v(xmux.x2.mid))) / 2) - ((v(mid) + v(xmux.x2.mid) + abs(v(mid) - v(xmux.x2.mid))) / 2) + v(xmux.can2))) / 2 - 0.25) gt 0) * (((v(xmux.cb2) - ((v(xmux.x2.mid) + v(out) - abs(v(xmux.x2.mid) - v(out))) / 2) + ((v(xmux.x2.mid) + v(out) + abs(v(xmux.x2.mid) - v(out))) / 2) - v(xmux.cbn2) + abs(v(xmux.cb2) - ((v(xmux.x2.mid) + v(out) - abs(v(xmux.x2.mid) - v(out))) / 2) - ((v(xmux.x2.mid) + v(out) + abs(v(xmux.x2.mid) - v(out))) / 2) + v(xmux.cbn2))) / 2 - 0.25) gt 0) + (((v(xmux.ca3) - ((v(in3) + v(xmux.x3.mid) - abs(v(in3) - v(xmux.x3.mid))) / 2) + ((v(in3) + v(xmux.x3.mid) + abs(v(in3) - v(xmux.x3.mid))) / 2) - v(xmux.can3) + abs(v(xmux.ca3) - ((v(in3) + v(xmux.x3.mid) - abs(v(in3) - v(xmux.x3.mid))) / 2) - ((v(in3) + v(xmux.x3.mid) + abs(v(in3) - v(xmux.x3.mid))) / 2) + v(xmux.can3))) / 2 - 0.25) gt 0) * (((v(xmux.cb3) - ((v(xmux.x3.mid) + v(out) - abs(v(xmux.x3.mid) - v(out))) / 2) + ((v(xmux.x3.mid) + v(out) + abs(v(xmux.x3.mid) - v(out))) / 2) - v(xmux.cbn3) + abs(v(xmux.cb3) - ((v(xmux.x3.mid) + v(out) - abs(v(xmux.x3.mid) - v(out))) / 2) - ((v(xmux.x3.mid) + v(out) + abs(v(xmux.x3.mid) - v(out))) / 2) + v(xmux.cbn3))) / 2 - 0.25) gt 0) + (((v(xmux.ca4) - ((v(in4) + v(xmux.x4.mid) - abs(v(in4) - v(xmux.x4.mid))) / 2) + ((v(in4) + v(xmux.x4.mid) + abs(v(in4) - v(xmux.x4.mid))) / 2) - v(xmux.can4) + abs(v(xmux.ca4) - ((v(in4) + v(xmux.x4.mid) - abs(v(in4) - v(xmux.x4.mid))) / 2) - ((v(in4) + v(xmux.x4.mid) + abs(v(in4) - v(xmux.x4.mid))) / 2) + v(xmux.can4))) / 2 - 0.25) gt 0) * (((v(xmux.cb4) - ((v(xmux.x4.mid) + v(out) - abs(v(xmux.x4.mid) - v(out))) / 2) + ((v(xmux.x4.mid) + v(out) + abs(v(xmux.x4.mid) - v(out))) / 2) - v(xmux.cbn4) + abs(v(xmux.cb4) - ((v(xmux.x4.mid) + v(out) - abs(v(xmux.x4.mid) - v(out))) / 2) - ((v(xmux.x4.mid) + v(out) + abs(v(xmux.x4.mid) - v(out))) / 2) + v(xmux.cbn4))) / 2 - 0.25) gt 0) + (((v(xmux.ca5) - ((v(mid) + v(xmux.x5.mid) - abs(v(mid) - v(xmux.x5.mid))) / 2) + ((v(mid) + v(xmux.x5.mid) + abs(v(mid) - v(xmux.x5.mid))) / 2) - v(xmux.can5) + abs(v(xmux.ca5) - ((v(mid) + v(xmux.x5.mid) - abs(v(mid) - v(xmux.x5.mid))) / 2) - ((v(mid) + v(xmux.x5.mid) + abs(v(mid) - v(xmux.x5.mid))) / 2) + v(xmux.can5))) / 2 - 0.25) gt 0) * (((v(xmux.cb5) - ((v(xmux.x5.mid) + v(out) - abs(v(xmux.x5.mid) - v(out))) / 2) + ((v(xmux.x5.mid) + v(out) + abs(v(xmux.x5.mid) - v(out))) / 2) - v(xmux.cbn5) + abs(v(xmux.cb5) - ((v(xmux.x5.mid) + v(out) - abs(v(xmux.x5.mid) - v(out))) / 2) - ((v(xmux.x5.mid) + v(out) + abs(v(xmux.x5.mid) - v(out))) / 2) + v(xmux.cbn5))) / 2 - 0.25) gt 0) + (((v(xmux.ca6) - ((v(mid) + v(xmux.x6.mid) - abs(v(mid) - v(xmux.x6.mid))) / 2) + ((v(mid) + v(xmux.x6.mid) + abs(v(mid) - v(xmux.x6.mid))) / 2) - v(xmux.can6) + abs(v(xmux.ca6) - ((v(mid) + v(xmux.x6.mid) - abs(v(mid) - v(xmux.x6.mid))) / 2) - ((v(mid) + v(xmux.x6.mid) + abs(v(mid) - v(xmux.x6.mid))) / 2) + v(xmux.can6))) / 2 - 0.25) gt 0) * (((v(xmux.cb6) - ((v(xmux.x6.mid) + v(out) - abs(v(xmux.x6.mid) - v(out))) / 2) + ((v(xmux.x6.mid) + v(out) + abs(v(xmux.x6.mid) - v(out))) / 2) - v(xmux.cbn6) + abs(v(xmux.cb6) - ((v(xmux.x6.mid) + v(out) - abs(v(xmux.x6.mid) - v(out))) / 2) - ((v(xmux.x6.mid) + v(out) + abs(v(xmux.x6.mid) - v(out))) / 2) + v(xmux.cbn6))) / 2 - 0.25) gt 0) + (((v(xmux.ca7) - ((v(in7) + v(xmux.x7.mid) - abs(v(in7) - v(xmux.x7.mid))) / 2) + ((v(in7) + v(xmux.x7.mid) + abs(v(in7) - v(xmux.x7.mid))) / 2) - v(xmux.can7) + abs(v(xmux.ca7) - ((v(in7) + v(xmux.x7.mid) - abs(v(in7) - v(xmux.x7.mid))) / 2) - ((v(in7) + v(xmux.x7.mid) + abs(v(in7) - v(xmux.x7.mid))) / 2) + v(xmux.can7))) / 2 - 0.25) gt 0) * (((v(xmux.cb7) - ((v(xmux.x7.mid) + v(out) - abs(v(xmux.x7.mid) - v(out))) / 2) + ((v(xmux.x7.mid) + v(out) + abs(v(xmux.x7.mid) - v(out))) / 2) - v(xmux.cbn7) + abs(v(xmux.cb7) - ((v(xmux.x7.mid) + v(out) - abs(v(xmux.x7.mid) - v(out))) / 2) - ((v(xmux.x7.mid) + v(out) + abs(v(xmux.x7.mid) - v(out))) / 2) + v(xmux.cbn7))) / 2 - 0.25) gt 0)
let most = vecmax(count)
echo "overlap_channels = $&most"
meas tran charge3_4 integ i(vin4) from=1e-06 to=1.1e-05
let charge3_4_pc = 1e12 * abs(charge3_4)
echo "charge_3_to_4_pc = $&charge3_4_pc"
meas tran charge4_0 integ i(vin0) from=1.1e-05 to=2.1e-05
let charge4_0_pc = 1e12 * abs(charge4_0)
echo "charge_4_to_0_pc = $&charge4_0_pc"
meas tran charge0_7 integ i(vin7) from=2.1e-05 to=3.1e-05
let charge0_7_pc = 1e12 * abs(charge0_7)
echo "charge_0_to_7_pc = $&charge0_7_pc"
let charge_0 = charge3_4_pc
let charge_1 = (charge_0 + charge4_0_pc + abs(charge_0 - charge4_0_pc)) / 2
let charge_2 = (charge_1 + charge0_7_pc + abs(charge_1 - charge0_7_pc)) / 2
let charge = charge_2
echo "charge_pc = $&charge"
let level_off_b = ((v(xmux.cb7) - ((v(xmux.x7.mid) + v(out) - abs(v(xmux.x7.mid) - v(out))) / 2) + ((v(xmux.x7.mid) + v(out) + abs(v(xmux.x7.mid) - v(out))) / 2) - v(xmux.cbn7) + abs(v(xmux.cb7) - ((v(xmux.x7.mid) + v(out) - abs(v(xmux.x7.mid) - v(out))) / 2) - ((v(xmux.x7.mid) + v(out) + abs(v(xmux.x7.mid) - v(out))) / 2) + v(xmux.cbn7))) / 2 - 0.25)
let past_off_b = (level_off_b lt 0) * (time gt 3.1e-05) * (time lt 3.3e-05)
let after_off_b = vecmin(time * past_off_b + (1 - past_off_b))
let before_off_b = vecmax(time * (time lt after_off_b))
let late_off_b = mean(level_off_b * (time eq after_off_b)) / mean(time eq after_off_b)
let early_off_b = mean(level_off_b * (time eq before_off_b)) / mean(time eq before_off_b)
let span_off_b = after_off_b - before_off_b
let off_b = before_off_b + span_off_b * early_off_b / (early_off_b - late_off_b) / (early_off_b ge 0)
let delay_off_b = 1e+09 * (off_b - 3.100005e-05)
echo "off_b_ns = $&delay_off_b"
let level_off_a = ((v(xmux.ca7) - ((v(in7) + v(xmux.x7.mid) - abs(v(in7) - v(xmux.x7.mid))) / 2) + ((v(in7) + v(xmux.x7.mid) + abs(v(in7) - v(xmux.x7.mid))) / 2) - v(xmux.can7) + abs(v(xmux.ca7) - ((v(in7) + v(xmux.x7.mid) - abs(v(in7) - v(xmux.x7.mid))) / 2) - ((v(in7) + v(xmux.x7.mid) + abs(v(in7) - v(xmux.x7.mid))) / 2) + v(xmux.can7))) / 2 - 0.25)
let past_off_a = (level_off_a lt 0) * (time gt 3.1e-05) * (time lt 3.3e-05)
let after_off_a = vecmin(time * past_off_a + (1 - past_off_a))
let before_off_a = vecmax(time * (time lt after_off_a))
let late_off_a = mean(level_off_a * (time eq after_off_a)) / mean(time eq after_off_a)
let early_off_a = mean(level_off_a * (time eq before_off_a)) / mean(time eq before_off_a)
let span_off_a = after_off_a - before_off_a
let off_a = before_off_a + span_off_a * early_off_a / (early_off_a - late_off_a) / (early_off_a ge 0)
let delay_off_a = 1e+09 * (off_a - 3.100005e-05)
echo "off_a_ns = $&delay_off_a"
let level_off_well = v(xmux.cw7) - supply / 2
let past_off_well = (level_off_well lt 0) * (time gt 3.1e-05) * (time lt 3.3e-05)
let after_off_well = vecmin(time * past_off_well + (1 - past_off_well))
let before_off_well = vecmax(time * (time lt after_off_well))
let late_off_well = mean(level_off_well * (time eq after_off_well)) / mean(time eq after_off_well)
let early_off_well = mean(level_off_well * (time eq before_off_well)) / mean(time eq before_off_well)
let span_off_well = after_off_well - before_off_well
let off_well = before_off_well + span_off_well * early_off_well / (early_off_well - late_off_well) / (early_off_well ge 0)
let delay_off_well = 1e+09 * (off_well - 3.100005e-05)
echo "off_well_ns = $&delay_off_well"
let level_off_s = ((v(xmux.cs7) - ((v(xmux.x7.mid) + v(guard_out) - abs(v(xmux.x7.mid) - v(guard_out))) / 2) + ((v(xmux.x7.mid) + v(guard_out) + abs(v(xmux.x7.mid) - v(guard_out))) / 2) - v(xmux.csn7) + abs(v(xmux.cs7) - ((v(xmux.x7.mid) + v(guard_out) - abs(v(xmux.x7.mid) - v(guard_out))) / 2) - ((v(xmux.x7.mid) + v(guard_out) + abs(v(xmux.x7.mid) - v(guard_out))) / 2) + v(xmux.csn7))) / 2 - 0.25)
let past_off_s = (level_off_s gt 0) * (time gt 3.1e-05) * (time lt 3.3e-05)
let after_off_s = vecmin(time * past_off_s + (1 - past_off_s))
let before_off_s = vecmax(time * (time lt after_off_s))
let late_off_s = mean(level_off_s * (time eq after_off_s)) / mean(time eq after_off_s)
let early_off_s = mean(level_off_s * (time eq before_off_s)) / mean(time eq before_off_s)
let span_off_s = after_off_s - before_off_s
let off_s = before_off_s + span_off_s * early_off_s / (early_off_s - late_off_s) / (early_off_s le 0)
let delay_off_s = 1e+09 * (off_s - 3.100005e-05)
echo "off_s_ns = $&delay_off_s"
let level_on_s = ((v(xmux.cs7) - ((v(xmux.x7.mid) + v(guard_out) - abs(v(xmux.x7.mid) - v(guard_out))) / 2) + ((v(xmux.x7.mid) + v(guard_out) + abs(v(xmux.x7.mid) - v(guard_out))) / 2) - v(xmux.csn7) + abs(v(xmux.cs7) - ((v(xmux.x7.mid) + v(guard_out) - abs(v(xmux.x7.mid) - v(guard_out))) / 2) - ((v(xmux.x7.mid) + v(guard_out) + abs(v(xmux.x7.mid) - v(guard_out))) / 2) + v(xmux.csn7))) / 2 - 0.25)
let past_on_s = (level_on_s lt 0) * (time gt 3.3e-05) * (time lt 4.3e-05)
let after_on_s = vecmin(time * past_on_s + (1 - past_on_s))
let before_on_s = vecmax(time * (time lt after_on_s))
let late_on_s = mean(level_on_s * (time eq after_on_s)) / mean(time eq after_on_s)
let early_on_s = mean(level_on_s * (time eq before_on_s)) / mean(time eq before_on_s)
let span_on_s = after_on_s - before_on_s
let on_s = before_on_s + span_on_s * early_on_s / (early_on_s - late_on_s) / (early_on_s ge 0)
let delay_on_s = 1e+09 * (on_s - 3.300005e-05)
echo "on_s_ns = $&delay_on_s"
let level_on_b = ((v(xmux.cb7) - ((v(xmux.x7.mid) + v(out) - abs(v(xmux.x7.mid) - v(out))) / 2) + ((v(xmux.x7.mid) + v(out) + abs(v(xmux.x7.mid) - v(out))) / 2) - v(xmux.cbn7) + abs(v(xmux.cb7) - ((v(xmux.x7.mid) + v(out) - abs(v(xmux.x7.mid) - v(out))) / 2) - ((v(xmux.x7.mid) + v(out) + abs(v(xmux.x7.mid) - v(out))) / 2) + v(xmux.cbn7))) / 2 - 0.25)
let past_on_b = (level_on_b gt 0) * (time gt 3.3e-05) * (time lt 4.3e-05)
let after_on_b = vecmin(time * past_on_b + (1 - past_on_b))
let before_on_b = vecmax(time * (time lt after_on_b))
let late_on_b = mean(level_on_b * (time eq after_on_b)) / mean(time eq after_on_b)
let early_on_b = mean(level_on_b * (time eq before_on_b)) / mean(time eq before_on_b)
let span_on_b = after_on_b - before_on_b
let on_b = before_on_b + span_on_b * early_on_b / (early_on_b - late_on_b) / (early_on_b le 0)
let delay_on_b = 1e+09 * (on_b - 3.300005e-05)
echo "on_b_ns = $&delay_on_b"
let level_on_a = ((v(xmux.ca7) - ((v(in7) + v(xmux.x7.mid) - abs(v(in7) - v(xmux.x7.mid))) / 2) + ((v(in7) + v(xmux.x7.mid) + abs(v(in7) - v(xmux.x7.mid))) / 2) - v(xmux.can7) + abs(v(xmux.ca7) - ((v(in7) + v(xmux.x7.mid) - abs(v(in7) - v(xmux.x7.mid))) / 2) - ((v(in7) + v(xmux.x7.mid) + abs(v(in7) - v(xmux.x7.mid))) / 2) + v(xmux.can7))) / 2 - 0.25)
let past_on_a = (level_on_a gt 0) * (time gt 3.3e-05) * (time lt 4.3e-05)
let after_on_a = vecmin(time * past_on_a + (1 - past_on_a))
let before_on_a = vecmax(time * (time lt after_on_a))
let late_on_a = mean(level_on_a * (time eq after_on_a)) / mean(time eq after_on_a)
let early_on_a = mean(level_on_a * (time eq before_on_a)) / mean(time eq before_on_a)
let span_on_a = after_on_a - before_on_a
let on_a = before_on_a + span_on_a * early_on_a / (early_on_a - late_on_a) / (early_on_a le 0)
let delay_on_a = 1e+09 * (on_a - 3.300005e-05)
echo "on_a_ns = $&delay_on_a"
let level_on_a_nmos = v(xmux.ca7) - v(vgh) / 2
let past_on_a_nmos = (level_on_a_nmos gt 0) * (time gt 3.3e-05) * (time lt 4.3e-05)
let after_on_a_nmos = vecmin(time * past_on_a_nmos + (1 - past_on_a_nmos))
let before_on_a_nmos = vecmax(time * (time lt after_on_a_nmos))
let late_on_a_nmos = mean(level_on_a_nmos * (time eq after_on_a_nmos)) / mean(time eq after_on_a_nmos)
let early_on_a_nmos = mean(level_on_a_nmos * (time eq before_on_a_nmos)) / mean(time eq before_on_a_nmos)
let span_on_a_nmos = after_on_a_nmos - before_on_a_nmos
let on_a_nmos = before_on_a_nmos + span_on_a_nmos * early_on_a_nmos / (early_on_a_nmos - late_on_a_nmos) / (early_on_a_nmos le 0)
let delay_on_a_nmos = 1e+06 * (on_a_nmos - 3.300005e-05)
echo "on_a_nmos_us = $&delay_on_a_nmos"
let level_on_well = v(xmux.cw7) - supply / 2
let past_on_well = (level_on_well gt 0) * (time gt 3.3e-05) * (time lt 4.3e-05)
let after_on_well = vecmin(time * past_on_well + (1 - past_on_well))
let before_on_well = vecmax(time * (time lt after_on_well))
let late_on_well = mean(level_on_well * (time eq after_on_well)) / mean(time eq after_on_well)
let early_on_well = mean(level_on_well * (time eq before_on_well)) / mean(time eq before_on_well)
let span_on_well = after_on_well - before_on_well
let on_well = before_on_well + span_on_well * early_on_well / (early_on_well - late_on_well) / (early_on_well le 0)
let delay_on_well = 1e+06 * (on_well - 3.300005e-05)
echo "on_well_us = $&delay_on_well"
let order_off = ((off_a - off_b) gt 1e-10) * ((off_well - off_a) gt 1e-10) * ((off_s - off_well) gt 1e-10) * (before_off_a ge after_off_b) * (before_off_well ge after_off_a) * (before_off_s ge after_off_well)
echo "order_off = $&order_off"
let order_on = ((on_b - on_s) gt 1e-10) * ((on_a - on_b) gt 1e-10) * ((on_a_nmos - on_a) gt 1e-10) * ((on_well - on_a_nmos) gt 1e-10) * (before_on_b ge after_on_s) * (before_on_a ge after_on_b) * (before_on_a_nmos ge after_on_a) * (before_on_well ge after_on_a_nmos)
echo "order_on = $&order_on"
.endc
.end

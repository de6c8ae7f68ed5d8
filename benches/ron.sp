kt_mux8 on-resistance, every channel selected in turn
* written by benches/make_benches.py; edit that script, not this file
* GUARD comes from behavioural sources until kt_guard exists: the followed node plus and
* minus the guard error bound (2 mV within 0.1 V of a rail, 50 mV elsewhere), clipped at
* the rails. each instance has its own kt_rails, biased by 1 uA into IBIAS from an ideal
* source, and selects its channel through A0 to A2 with EN high.
* four instances, held 1 mV above and below the input at both signs of the guard error,
* so Ron is read small-signal and DC leakage cancels. the control section selects every
* channel in turn through vchannel, which sets the address and routes the swept input to
* that channel, whose input is swept from 0 to 1.2 V in 0.1 V steps. off inputs sit at VSS.
* GUARD follows the input.

vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 0
vchannel channel 0 0

ba0 a0 0 v = v(vdd) * (floor((v(channel) + 0.5) / 1) - 2 * floor((v(channel) + 0.5) / 2))
ba1 a1 0 v = v(vdd) * (floor((v(channel) + 0.5) / 2) - 2 * floor((v(channel) + 0.5) / 4))
ba2 a2 0 v = v(vdd) * (floor((v(channel) + 0.5) / 4) - 2 * floor((v(channel) + 0.5) / 8))
bin0 in0 0 v = v(in) * (abs(v(channel) - 0) < 0.5)
bin1 in1 0 v = v(in) * (abs(v(channel) - 1) < 0.5)
bin2 in2 0 v = v(in) * (abs(v(channel) - 2) < 0.5)
bin3 in3 0 v = v(in) * (abs(v(channel) - 3) < 0.5)
bin4 in4 0 v = v(in) * (abs(v(channel) - 4) < 0.5)
bin5 in5 0 v = v(in) * (abs(v(channel) - 5) < 0.5)
bin6 in6 0 v = v(in) * (abs(v(channel) - 6) < 0.5)
bin7 in7 0 v = v(in) * (abs(v(channel) - 7) < 0.5)
bguard_plus guard_plus 0 v = max(0, min(v(vdd), v(in) + (2m + 48m*(v(in) > 0.1001)*(v(in) < v(vdd) - 0.1001))))
bguard_minus guard_minus 0 v = max(0, min(v(vdd), v(in) - (2m + 48m*(v(in) > 0.1001)*(v(in) < v(vdd) - 0.1001))))
* at -40 C the inner nodes of the gate rails carry femtoamperes, and the sweep's first
* point does not converge at ss and 1.08 V without a shunt at every node
.options rshunt=1e12
vplus_plus out_plus_plus in 1m
ibias_plus_plus vdd ibias_plus_plus 1u
xplus_plus in0 in1 in2 in3 in4 in5 in6 in7 out_plus_plus guard_plus a0 a1 a2 vdd vgh_plus_plus vgl_plus_plus ibias_plus_plus vdd vss kt_mux8
vminus_plus out_plus_minus in -1m
ibias_plus_minus vdd ibias_plus_minus 1u
xplus_minus in0 in1 in2 in3 in4 in5 in6 in7 out_plus_minus guard_plus a0 a1 a2 vdd vgh_plus_minus vgl_plus_minus ibias_plus_minus vdd vss kt_mux8
vplus_minus out_minus_plus in 1m
ibias_minus_plus vdd ibias_minus_plus 1u
xminus_plus in0 in1 in2 in3 in4 in5 in6 in7 out_minus_plus guard_minus a0 a1 a2 vdd vgh_minus_plus vgl_minus_plus ibias_minus_plus vdd vss kt_mux8
vminus_minus out_minus_minus in -1m
ibias_minus_minus vdd ibias_minus_minus 1u
xminus_minus in0 in1 in2 in3 in4 in5 in6 in7 out_minus_minus guard_minus a0 a1 a2 vdd vgh_minus_minus vgl_minus_minus ibias_minus_minus vdd vss kt_mux8

.control
set num_threads=1
alter vchannel = 0
dc vin 0 1.2 0.1
let ron0_plus = 2e-3 / abs(i(vplus_plus) - i(vminus_plus))
let ron0_minus = 2e-3 / abs(i(vplus_minus) - i(vminus_minus))
alter vchannel = 1
dc vin 0 1.2 0.1
let ron1_plus = 2e-3 / abs(i(vplus_plus) - i(vminus_plus))
let ron1_minus = 2e-3 / abs(i(vplus_minus) - i(vminus_minus))
alter vchannel = 2
dc vin 0 1.2 0.1
let ron2_plus = 2e-3 / abs(i(vplus_plus) - i(vminus_plus))
let ron2_minus = 2e-3 / abs(i(vplus_minus) - i(vminus_minus))
alter vchannel = 3
dc vin 0 1.2 0.1
let ron3_plus = 2e-3 / abs(i(vplus_plus) - i(vminus_plus))
let ron3_minus = 2e-3 / abs(i(vplus_minus) - i(vminus_minus))
alter vchannel = 4
dc vin 0 1.2 0.1
let ron4_plus = 2e-3 / abs(i(vplus_plus) - i(vminus_plus))
let ron4_minus = 2e-3 / abs(i(vplus_minus) - i(vminus_minus))
alter vchannel = 5
dc vin 0 1.2 0.1
let ron5_plus = 2e-3 / abs(i(vplus_plus) - i(vminus_plus))
let ron5_minus = 2e-3 / abs(i(vplus_minus) - i(vminus_minus))
alter vchannel = 6
dc vin 0 1.2 0.1
let ron6_plus = 2e-3 / abs(i(vplus_plus) - i(vminus_plus))
let ron6_minus = 2e-3 / abs(i(vplus_minus) - i(vminus_minus))
alter vchannel = 7
dc vin 0 1.2 0.1
let ron7_plus = 2e-3 / abs(i(vplus_plus) - i(vminus_plus))
let ron7_minus = 2e-3 / abs(i(vplus_minus) - i(vminus_minus))
let channel0_0 = dc1.ron0_plus
let channel0_1 = (channel0_0 + dc1.ron0_minus + abs(channel0_0 - dc1.ron0_minus)) / 2
let channel0 = channel0_1
let top0 = vecmax(channel0)
echo "channel0_max_ohm = $&top0"
let channel1_0 = dc2.ron1_plus
let channel1_1 = (channel1_0 + dc2.ron1_minus + abs(channel1_0 - dc2.ron1_minus)) / 2
let channel1 = channel1_1
let top1 = vecmax(channel1)
echo "channel1_max_ohm = $&top1"
let channel2_0 = dc3.ron2_plus
let channel2_1 = (channel2_0 + dc3.ron2_minus + abs(channel2_0 - dc3.ron2_minus)) / 2
let channel2 = channel2_1
let top2 = vecmax(channel2)
echo "channel2_max_ohm = $&top2"
let channel3_0 = dc4.ron3_plus
let channel3_1 = (channel3_0 + dc4.ron3_minus + abs(channel3_0 - dc4.ron3_minus)) / 2
let channel3 = channel3_1
let top3 = vecmax(channel3)
echo "channel3_max_ohm = $&top3"
let channel4_0 = dc5.ron4_plus
let channel4_1 = (channel4_0 + dc5.ron4_minus + abs(channel4_0 - dc5.ron4_minus)) / 2
let channel4 = channel4_1
let top4 = vecmax(channel4)
echo "channel4_max_ohm = $&top4"
let channel5_0 = dc6.ron5_plus
let channel5_1 = (channel5_0 + dc6.ron5_minus + abs(channel5_0 - dc6.ron5_minus)) / 2
let channel5 = channel5_1
let top5 = vecmax(channel5)
echo "channel5_max_ohm = $&top5"
let channel6_0 = dc7.ron6_plus
let channel6_1 = (channel6_0 + dc7.ron6_minus + abs(channel6_0 - dc7.ron6_minus)) / 2
let channel6 = channel6_1
let top6 = vecmax(channel6)
echo "channel6_max_ohm = $&top6"
let channel7_0 = dc8.ron7_plus
let channel7_1 = (channel7_0 + dc8.ron7_minus + abs(channel7_0 - dc8.ron7_minus)) / 2
let channel7 = channel7_1
let top7 = vecmax(channel7)
echo "channel7_max_ohm = $&top7"
let worst_0 = dc1.ron0_plus
let worst_1 = (worst_0 + dc1.ron0_minus + abs(worst_0 - dc1.ron0_minus)) / 2
let worst_2 = (worst_1 + dc2.ron1_plus + abs(worst_1 - dc2.ron1_plus)) / 2
let worst_3 = (worst_2 + dc2.ron1_minus + abs(worst_2 - dc2.ron1_minus)) / 2
let worst_4 = (worst_3 + dc3.ron2_plus + abs(worst_3 - dc3.ron2_plus)) / 2
let worst_5 = (worst_4 + dc3.ron2_minus + abs(worst_4 - dc3.ron2_minus)) / 2
let worst_6 = (worst_5 + dc4.ron3_plus + abs(worst_5 - dc4.ron3_plus)) / 2
let worst_7 = (worst_6 + dc4.ron3_minus + abs(worst_6 - dc4.ron3_minus)) / 2
let worst_8 = (worst_7 + dc5.ron4_plus + abs(worst_7 - dc5.ron4_plus)) / 2
let worst_9 = (worst_8 + dc5.ron4_minus + abs(worst_8 - dc5.ron4_minus)) / 2
let worst_10 = (worst_9 + dc6.ron5_plus + abs(worst_9 - dc6.ron5_plus)) / 2
let worst_11 = (worst_10 + dc6.ron5_minus + abs(worst_10 - dc6.ron5_minus)) / 2
let worst_12 = (worst_11 + dc7.ron6_plus + abs(worst_11 - dc7.ron6_plus)) / 2
let worst_13 = (worst_12 + dc7.ron6_minus + abs(worst_12 - dc7.ron6_minus)) / 2
let worst_14 = (worst_13 + dc8.ron7_plus + abs(worst_13 - dc8.ron7_plus)) / 2
let worst_15 = (worst_14 + dc8.ron7_minus + abs(worst_14 - dc8.ron7_minus)) / 2
let worst = worst_15
let ron_max = vecmax(worst)
echo "max_ohm = $&ron_max"
let ron_mid = worst[6]
echo "mid_ohm = $&ron_mid"
.endc
.end

kt_mux8 on-resistance, every channel selected in turn
* written by benches/make_benches.py; edit that script, not this file
* GUARD comes from behavioural sources until kt_guard exists: the followed node plus and
* minus the guard error bound (2 mV within 0.1 V of a rail, 50 mV elsewhere), clipped at
* the rails. each instance has its own kt_rails, biased by 1 uA into IBIAS from an ideal
* source, and selects its channel through A0 to A2 with EN high.
* each channel is selected in its own pair of instances, held 1 mV above and below the
* input, so Ron is read small-signal and DC leakage cancels. off inputs sit at VSS.
* GUARD follows the input, which is swept from 0 to 1.2 V in 0.1 V steps.

vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 0

.options klu
bguard_plus guard_plus 0 v = max(0, min(v(vdd), v(in) + (2m + 48m*(v(in) > 0.1001)*(v(in) < v(vdd) - 0.1001))))
bguard_minus guard_minus 0 v = max(0, min(v(vdd), v(in) - (2m + 48m*(v(in) > 0.1001)*(v(in) < v(vdd) - 0.1001))))
* at -40 C the inner nodes of 32 gate rails carry femtoamperes, and the sweep's first
* point does not converge at ss and 1.08 V without a shunt at every node
.options rshunt=1e12
vplus0_plus out0_plus_plus in 1m
ibias_0_plus_plus vdd ibias_0_plus_plus 1u
x0_plus_plus in vss vss vss vss vss vss vss out0_plus_plus guard_plus vss vss vss vdd vgh_0_plus_plus vgl_0_plus_plus ibias_0_plus_plus vdd vss kt_mux8
vminus0_plus out0_plus_minus in -1m
ibias_0_plus_minus vdd ibias_0_plus_minus 1u
x0_plus_minus in vss vss vss vss vss vss vss out0_plus_minus guard_plus vss vss vss vdd vgh_0_plus_minus vgl_0_plus_minus ibias_0_plus_minus vdd vss kt_mux8
vplus0_minus out0_minus_plus in 1m
ibias_0_minus_plus vdd ibias_0_minus_plus 1u
x0_minus_plus in vss vss vss vss vss vss vss out0_minus_plus guard_minus vss vss vss vdd vgh_0_minus_plus vgl_0_minus_plus ibias_0_minus_plus vdd vss kt_mux8
vminus0_minus out0_minus_minus in -1m
ibias_0_minus_minus vdd ibias_0_minus_minus 1u
x0_minus_minus in vss vss vss vss vss vss vss out0_minus_minus guard_minus vss vss vss vdd vgh_0_minus_minus vgl_0_minus_minus ibias_0_minus_minus vdd vss kt_mux8
vplus1_plus out1_plus_plus in 1m
ibias_1_plus_plus vdd ibias_1_plus_plus 1u
x1_plus_plus vss in vss vss vss vss vss vss out1_plus_plus guard_plus vdd vss vss vdd vgh_1_plus_plus vgl_1_plus_plus ibias_1_plus_plus vdd vss kt_mux8
vminus1_plus out1_plus_minus in -1m
ibias_1_plus_minus vdd ibias_1_plus_minus 1u
x1_plus_minus vss in vss vss vss vss vss vss out1_plus_minus guard_plus vdd vss vss vdd vgh_1_plus_minus vgl_1_plus_minus ibias_1_plus_minus vdd vss kt_mux8
vplus1_minus out1_minus_plus in 1m
ibias_1_minus_plus vdd ibias_1_minus_plus 1u
x1_minus_plus vss in vss vss vss vss vss vss out1_minus_plus guard_minus vdd vss vss vdd vgh_1_minus_plus vgl_1_minus_plus ibias_1_minus_plus vdd vss kt_mux8
vminus1_minus out1_minus_minus in -1m
ibias_1_minus_minus vdd ibias_1_minus_minus 1u
x1_minus_minus vss in vss vss vss vss vss vss out1_minus_minus guard_minus vdd vss vss vdd vgh_1_minus_minus vgl_1_minus_minus ibias_1_minus_minus vdd vss kt_mux8
vplus2_plus out2_plus_plus in 1m
ibias_2_plus_plus vdd ibias_2_plus_plus 1u
x2_plus_plus vss vss in vss vss vss vss vss out2_plus_plus guard_plus vss vdd vss vdd vgh_2_plus_plus vgl_2_plus_plus ibias_2_plus_plus vdd vss kt_mux8
vminus2_plus out2_plus_minus in -1m
ibias_2_plus_minus vdd ibias_2_plus_minus 1u
x2_plus_minus vss vss in vss vss vss vss vss out2_plus_minus guard_plus vss vdd vss vdd vgh_2_plus_minus vgl_2_plus_minus ibias_2_plus_minus vdd vss kt_mux8
vplus2_minus out2_minus_plus in 1m
ibias_2_minus_plus vdd ibias_2_minus_plus 1u
x2_minus_plus vss vss in vss vss vss vss vss out2_minus_plus guard_minus vss vdd vss vdd vgh_2_minus_plus vgl_2_minus_plus ibias_2_minus_plus vdd vss kt_mux8
vminus2_minus out2_minus_minus in -1m
ibias_2_minus_minus vdd ibias_2_minus_minus 1u
x2_minus_minus vss vss in vss vss vss vss vss out2_minus_minus guard_minus vss vdd vss vdd vgh_2_minus_minus vgl_2_minus_minus ibias_2_minus_minus vdd vss kt_mux8
vplus3_plus out3_plus_plus in 1m
ibias_3_plus_plus vdd ibias_3_plus_plus 1u
x3_plus_plus vss vss vss in vss vss vss vss out3_plus_plus guard_plus vdd vdd vss vdd vgh_3_plus_plus vgl_3_plus_plus ibias_3_plus_plus vdd vss kt_mux8
vminus3_plus out3_plus_minus in -1m
ibias_3_plus_minus vdd ibias_3_plus_minus 1u
x3_plus_minus vss vss vss in vss vss vss vss out3_plus_minus guard_plus vdd vdd vss vdd vgh_3_plus_minus vgl_3_plus_minus ibias_3_plus_minus vdd vss kt_mux8
vplus3_minus out3_minus_plus in 1m
ibias_3_minus_plus vdd ibias_3_minus_plus 1u
x3_minus_plus vss vss vss in vss vss vss vss out3_minus_plus guard_minus vdd vdd vss vdd vgh_3_minus_plus vgl_3_minus_plus ibias_3_minus_plus vdd vss kt_mux8
vminus3_minus out3_minus_minus in -1m
ibias_3_minus_minus vdd ibias_3_minus_minus 1u
x3_minus_minus vss vss vss in vss vss vss vss out3_minus_minus guard_minus vdd vdd vss vdd vgh_3_minus_minus vgl_3_minus_minus ibias_3_minus_minus vdd vss kt_mux8
vplus4_plus out4_plus_plus in 1m
ibias_4_plus_plus vdd ibias_4_plus_plus 1u
x4_plus_plus vss vss vss vss in vss vss vss out4_plus_plus guard_plus vss vss vdd vdd vgh_4_plus_plus vgl_4_plus_plus ibias_4_plus_plus vdd vss kt_mux8
vminus4_plus out4_plus_minus in -1m
ibias_4_plus_minus vdd ibias_4_plus_minus 1u
x4_plus_minus vss vss vss vss in vss vss vss out4_plus_minus guard_plus vss vss vdd vdd vgh_4_plus_minus vgl_4_plus_minus ibias_4_plus_minus vdd vss kt_mux8
vplus4_minus out4_minus_plus in 1m
ibias_4_minus_plus vdd ibias_4_minus_plus 1u
x4_minus_plus vss vss vss vss in vss vss vss out4_minus_plus guard_minus vss vss vdd vdd vgh_4_minus_plus vgl_4_minus_plus ibias_4_minus_plus vdd vss kt_mux8
vminus4_minus out4_minus_minus in -1m
ibias_4_minus_minus vdd ibias_4_minus_minus 1u
x4_minus_minus vss vss vss vss in vss vss vss out4_minus_minus guard_minus vss vss vdd vdd vgh_4_minus_minus vgl_4_minus_minus ibias_4_minus_minus vdd vss kt_mux8
vplus5_plus out5_plus_plus in 1m
ibias_5_plus_plus vdd ibias_5_plus_plus 1u
x5_plus_plus vss vss vss vss vss in vss vss out5_plus_plus guard_plus vdd vss vdd vdd vgh_5_plus_plus vgl_5_plus_plus ibias_5_plus_plus vdd vss kt_mux8
vminus5_plus out5_plus_minus in -1m
ibias_5_plus_minus vdd ibias_5_plus_minus 1u
x5_plus_minus vss vss vss vss vss in vss vss out5_plus_minus guard_plus vdd vss vdd vdd vgh_5_plus_minus vgl_5_plus_minus ibias_5_plus_minus vdd vss kt_mux8
vplus5_minus out5_minus_plus in 1m
ibias_5_minus_plus vdd ibias_5_minus_plus 1u
x5_minus_plus vss vss vss vss vss in vss vss out5_minus_plus guard_minus vdd vss vdd vdd vgh_5_minus_plus vgl_5_minus_plus ibias_5_minus_plus vdd vss kt_mux8
vminus5_minus out5_minus_minus in -1m
ibias_5_minus_minus vdd ibias_5_minus_minus 1u
x5_minus_minus vss vss vss vss vss in vss vss out5_minus_minus guard_minus vdd vss vdd vdd vgh_5_minus_minus vgl_5_minus_minus ibias_5_minus_minus vdd vss kt_mux8
vplus6_plus out6_plus_plus in 1m
ibias_6_plus_plus vdd ibias_6_plus_plus 1u
x6_plus_plus vss vss vss vss vss vss in vss out6_plus_plus guard_plus vss vdd vdd vdd vgh_6_plus_plus vgl_6_plus_plus ibias_6_plus_plus vdd vss kt_mux8
vminus6_plus out6_plus_minus in -1m
ibias_6_plus_minus vdd ibias_6_plus_minus 1u
x6_plus_minus vss vss vss vss vss vss in vss out6_plus_minus guard_plus vss vdd vdd vdd vgh_6_plus_minus vgl_6_plus_minus ibias_6_plus_minus vdd vss kt_mux8
vplus6_minus out6_minus_plus in 1m
ibias_6_minus_plus vdd ibias_6_minus_plus 1u
x6_minus_plus vss vss vss vss vss vss in vss out6_minus_plus guard_minus vss vdd vdd vdd vgh_6_minus_plus vgl_6_minus_plus ibias_6_minus_plus vdd vss kt_mux8
vminus6_minus out6_minus_minus in -1m
ibias_6_minus_minus vdd ibias_6_minus_minus 1u
x6_minus_minus vss vss vss vss vss vss in vss out6_minus_minus guard_minus vss vdd vdd vdd vgh_6_minus_minus vgl_6_minus_minus ibias_6_minus_minus vdd vss kt_mux8
vplus7_plus out7_plus_plus in 1m
ibias_7_plus_plus vdd ibias_7_plus_plus 1u
x7_plus_plus vss vss vss vss vss vss vss in out7_plus_plus guard_plus vdd vdd vdd vdd vgh_7_plus_plus vgl_7_plus_plus ibias_7_plus_plus vdd vss kt_mux8
vminus7_plus out7_plus_minus in -1m
ibias_7_plus_minus vdd ibias_7_plus_minus 1u
x7_plus_minus vss vss vss vss vss vss vss in out7_plus_minus guard_plus vdd vdd vdd vdd vgh_7_plus_minus vgl_7_plus_minus ibias_7_plus_minus vdd vss kt_mux8
vplus7_minus out7_minus_plus in 1m
ibias_7_minus_plus vdd ibias_7_minus_plus 1u
x7_minus_plus vss vss vss vss vss vss vss in out7_minus_plus guard_minus vdd vdd vdd vdd vgh_7_minus_plus vgl_7_minus_plus ibias_7_minus_plus vdd vss kt_mux8
vminus7_minus out7_minus_minus in -1m
ibias_7_minus_minus vdd ibias_7_minus_minus 1u
x7_minus_minus vss vss vss vss vss vss vss in out7_minus_minus guard_minus vdd vdd vdd vdd vgh_7_minus_minus vgl_7_minus_minus ibias_7_minus_minus vdd vss kt_mux8

.control
set num_threads=1
dc vin 0 1.2 0.1
let ron0_plus = 2e-3 / abs(i(vplus0_plus) - i(vminus0_plus))
let ron0_minus = 2e-3 / abs(i(vplus0_minus) - i(vminus0_minus))
let ron1_plus = 2e-3 / abs(i(vplus1_plus) - i(vminus1_plus))
let ron1_minus = 2e-3 / abs(i(vplus1_minus) - i(vminus1_minus))
let ron2_plus = 2e-3 / abs(i(vplus2_plus) - i(vminus2_plus))
let ron2_minus = 2e-3 / abs(i(vplus2_minus) - i(vminus2_minus))
let ron3_plus = 2e-3 / abs(i(vplus3_plus) - i(vminus3_plus))
let ron3_minus = 2e-3 / abs(i(vplus3_minus) - i(vminus3_minus))
let ron4_plus = 2e-3 / abs(i(vplus4_plus) - i(vminus4_plus))
let ron4_minus = 2e-3 / abs(i(vplus4_minus) - i(vminus4_minus))
let ron5_plus = 2e-3 / abs(i(vplus5_plus) - i(vminus5_plus))
let ron5_minus = 2e-3 / abs(i(vplus5_minus) - i(vminus5_minus))
let ron6_plus = 2e-3 / abs(i(vplus6_plus) - i(vminus6_plus))
let ron6_minus = 2e-3 / abs(i(vplus6_minus) - i(vminus6_minus))
let ron7_plus = 2e-3 / abs(i(vplus7_plus) - i(vminus7_plus))
let ron7_minus = 2e-3 / abs(i(vplus7_minus) - i(vminus7_minus))
let channel0_0 = ron0_plus
let channel0_1 = (channel0_0 + ron0_minus + abs(channel0_0 - ron0_minus)) / 2
let channel0 = channel0_1
let top0 = vecmax(channel0)
echo "channel0_max_ohm = $&top0"
let channel1_0 = ron1_plus
let channel1_1 = (channel1_0 + ron1_minus + abs(channel1_0 - ron1_minus)) / 2
let channel1 = channel1_1
let top1 = vecmax(channel1)
echo "channel1_max_ohm = $&top1"
let channel2_0 = ron2_plus
let channel2_1 = (channel2_0 + ron2_minus + abs(channel2_0 - ron2_minus)) / 2
let channel2 = channel2_1
let top2 = vecmax(channel2)
echo "channel2_max_ohm = $&top2"
let channel3_0 = ron3_plus
let channel3_1 = (channel3_0 + ron3_minus + abs(channel3_0 - ron3_minus)) / 2
let channel3 = channel3_1
let top3 = vecmax(channel3)
echo "channel3_max_ohm = $&top3"
let channel4_0 = ron4_plus
let channel4_1 = (channel4_0 + ron4_minus + abs(channel4_0 - ron4_minus)) / 2
let channel4 = channel4_1
let top4 = vecmax(channel4)
echo "channel4_max_ohm = $&top4"
let channel5_0 = ron5_plus
let channel5_1 = (channel5_0 + ron5_minus + abs(channel5_0 - ron5_minus)) / 2
let channel5 = channel5_1
let top5 = vecmax(channel5)
echo "channel5_max_ohm = $&top5"
let channel6_0 = ron6_plus
let channel6_1 = (channel6_0 + ron6_minus + abs(channel6_0 - ron6_minus)) / 2
let channel6 = channel6_1
let top6 = vecmax(channel6)
echo "channel6_max_ohm = $&top6"
let channel7_0 = ron7_plus
let channel7_1 = (channel7_0 + ron7_minus + abs(channel7_0 - ron7_minus)) / 2
let channel7 = channel7_1
let top7 = vecmax(channel7)
echo "channel7_max_ohm = $&top7"
let worst_0 = ron0_plus
let worst_1 = (worst_0 + ron0_minus + abs(worst_0 - ron0_minus)) / 2
let worst_2 = (worst_1 + ron1_plus + abs(worst_1 - ron1_plus)) / 2
let worst_3 = (worst_2 + ron1_minus + abs(worst_2 - ron1_minus)) / 2
let worst_4 = (worst_3 + ron2_plus + abs(worst_3 - ron2_plus)) / 2
let worst_5 = (worst_4 + ron2_minus + abs(worst_4 - ron2_minus)) / 2
let worst_6 = (worst_5 + ron3_plus + abs(worst_5 - ron3_plus)) / 2
let worst_7 = (worst_6 + ron3_minus + abs(worst_6 - ron3_minus)) / 2
let worst_8 = (worst_7 + ron4_plus + abs(worst_7 - ron4_plus)) / 2
let worst_9 = (worst_8 + ron4_minus + abs(worst_8 - ron4_minus)) / 2
let worst_10 = (worst_9 + ron5_plus + abs(worst_9 - ron5_plus)) / 2
let worst_11 = (worst_10 + ron5_minus + abs(worst_10 - ron5_minus)) / 2
let worst_12 = (worst_11 + ron6_plus + abs(worst_11 - ron6_plus)) / 2
let worst_13 = (worst_12 + ron6_minus + abs(worst_12 - ron6_minus)) / 2
let worst_14 = (worst_13 + ron7_plus + abs(worst_13 - ron7_plus)) / 2
let worst_15 = (worst_14 + ron7_minus + abs(worst_14 - ron7_minus)) / 2
let worst = worst_15
let ron_max = vecmax(worst)
echo "max_ohm = $&ron_max"
let ron_mid = worst[6]
echo "mid_ohm = $&ron_mid"
.endc
.end

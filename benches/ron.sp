kt_mux8 on-resistance, every channel selected in turn
* written by benches/make_benches.py; edit that script, not this file
* GUARD is driven by the bench at the DC level of OUT until the guard buffer exists.
* each channel is selected in its own pair of instances, held 1 mV above and below
* the input, so Ron is read small-signal and DC leakage cancels. off inputs sit at VSS.

vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 0

vplus0 out0_plus in 1m
vminus0 out0_minus in -1m
x0_plus in vss vss vss vss vss vss vss out0_plus in vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss kt_mux8
x0_minus in vss vss vss vss vss vss vss out0_minus in vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss kt_mux8
vplus1 out1_plus in 1m
vminus1 out1_minus in -1m
x1_plus vss in vss vss vss vss vss vss out1_plus in vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss kt_mux8
x1_minus vss in vss vss vss vss vss vss out1_minus in vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss kt_mux8
vplus2 out2_plus in 1m
vminus2 out2_minus in -1m
x2_plus vss vss in vss vss vss vss vss out2_plus in vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss kt_mux8
x2_minus vss vss in vss vss vss vss vss out2_minus in vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss kt_mux8
vplus3 out3_plus in 1m
vminus3 out3_minus in -1m
x3_plus vss vss vss in vss vss vss vss out3_plus in vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss kt_mux8
x3_minus vss vss vss in vss vss vss vss out3_minus in vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss kt_mux8
vplus4 out4_plus in 1m
vminus4 out4_minus in -1m
x4_plus vss vss vss vss in vss vss vss out4_plus in vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss kt_mux8
x4_minus vss vss vss vss in vss vss vss out4_minus in vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss kt_mux8
vplus5 out5_plus in 1m
vminus5 out5_minus in -1m
x5_plus vss vss vss vss vss in vss vss out5_plus in vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss kt_mux8
x5_minus vss vss vss vss vss in vss vss out5_minus in vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss kt_mux8
vplus6 out6_plus in 1m
vminus6 out6_minus in -1m
x6_plus vss vss vss vss vss vss in vss out6_plus in vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss vdd vss kt_mux8
x6_minus vss vss vss vss vss vss in vss out6_minus in vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss vdd vss kt_mux8
vplus7 out7_plus in 1m
vminus7 out7_minus in -1m
x7_plus vss vss vss vss vss vss vss in out7_plus in vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd vdd vss kt_mux8
x7_minus vss vss vss vss vss vss vss in out7_minus in vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd vdd vss kt_mux8
.control
set num_threads=1
dc vin 0 1.2 0.05
let ron0 = 2e-3 / abs(i(vplus0) - i(vminus0))
let channel_max = vecmax(ron0)
echo "channel0_max_ohm = $&channel_max"
let ron1 = 2e-3 / abs(i(vplus1) - i(vminus1))
let channel_max = vecmax(ron1)
echo "channel1_max_ohm = $&channel_max"
let ron2 = 2e-3 / abs(i(vplus2) - i(vminus2))
let channel_max = vecmax(ron2)
echo "channel2_max_ohm = $&channel_max"
let ron3 = 2e-3 / abs(i(vplus3) - i(vminus3))
let channel_max = vecmax(ron3)
echo "channel3_max_ohm = $&channel_max"
let ron4 = 2e-3 / abs(i(vplus4) - i(vminus4))
let channel_max = vecmax(ron4)
echo "channel4_max_ohm = $&channel_max"
let ron5 = 2e-3 / abs(i(vplus5) - i(vminus5))
let channel_max = vecmax(ron5)
echo "channel5_max_ohm = $&channel_max"
let ron6 = 2e-3 / abs(i(vplus6) - i(vminus6))
let channel_max = vecmax(ron6)
echo "channel6_max_ohm = $&channel_max"
let ron7 = 2e-3 / abs(i(vplus7) - i(vminus7))
let channel_max = vecmax(ron7)
echo "channel7_max_ohm = $&channel_max"
let worst = ron0
let worst = (worst + ron1 + abs(worst - ron1)) / 2
let worst = (worst + ron2 + abs(worst - ron2)) / 2
let worst = (worst + ron3 + abs(worst - ron3)) / 2
let worst = (worst + ron4 + abs(worst - ron4)) / 2
let worst = (worst + ron5 + abs(worst - ron5)) / 2
let worst = (worst + ron6 + abs(worst - ron6)) / 2
let worst = (worst + ron7 + abs(worst - ron7)) / 2
let ron_max = vecmax(worst)
echo "max_ohm = $&ron_max"
let ron_mid = worst[12]
echo "mid_ohm = $&ron_mid"
.endc
.end

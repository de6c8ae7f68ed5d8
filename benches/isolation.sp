kt_mux8 adjacent-channel isolation at 1 MHz
* written by benches/make_benches.py; edit that script, not this file
* GUARD, VGH and VGL come from behavioural sources until kt_guard and kt_rails exist.
* GUARD is the followed node plus and minus the guard error bound (2 mV within 0.1 V of
* a rail, 50 mV elsewhere), clipped at the rails. VGH = min(VDD, GUARD + Vd) and
* VGL = max(VSS, GUARD - Vd), at both ends of the Vd window: Vd - |e| = 0.65 V (vdlow)
* and Vd + |e| = 0.8 V (vdhigh).
* here GUARD follows VSS, the DC level of OUT. each instance selects one channel, whose
* input sits on 10 kOhm to VSS, and drives one neighbour through 10 kOhm with 1 V at 1 MHz.
* OUT is left unloaded, which is the worst case.

vdd vdd 0 {vdd}
vss vss 0 0

bguard_vdlow_plus guard_vdlow_plus 0 v = max(0, min(v(vdd), v(vss) + (2m + 48m*(v(vss) > 0.1001)*(v(vss) < v(vdd) - 0.1001))))
bvgh_vdlow_plus vgh_vdlow_plus 0 v = min(v(vdd), v(guard_vdlow_plus) + (0.65 + (2m + 48m*(v(vss) > 0.1001)*(v(vss) < v(vdd) - 0.1001))))
bvgl_vdlow_plus vgl_vdlow_plus 0 v = max(0, v(guard_vdlow_plus) - (0.65 + (2m + 48m*(v(vss) > 0.1001)*(v(vss) < v(vdd) - 0.1001))))
bguard_vdlow_minus guard_vdlow_minus 0 v = max(0, min(v(vdd), v(vss) - (2m + 48m*(v(vss) > 0.1001)*(v(vss) < v(vdd) - 0.1001))))
bvgh_vdlow_minus vgh_vdlow_minus 0 v = min(v(vdd), v(guard_vdlow_minus) + (0.65 + (2m + 48m*(v(vss) > 0.1001)*(v(vss) < v(vdd) - 0.1001))))
bvgl_vdlow_minus vgl_vdlow_minus 0 v = max(0, v(guard_vdlow_minus) - (0.65 + (2m + 48m*(v(vss) > 0.1001)*(v(vss) < v(vdd) - 0.1001))))
bguard_vdhigh_plus guard_vdhigh_plus 0 v = max(0, min(v(vdd), v(vss) + (2m + 48m*(v(vss) > 0.1001)*(v(vss) < v(vdd) - 0.1001))))
bvgh_vdhigh_plus vgh_vdhigh_plus 0 v = min(v(vdd), v(guard_vdhigh_plus) + (0.8 - (2m + 48m*(v(vss) > 0.1001)*(v(vss) < v(vdd) - 0.1001))))
bvgl_vdhigh_plus vgl_vdhigh_plus 0 v = max(0, v(guard_vdhigh_plus) - (0.8 - (2m + 48m*(v(vss) > 0.1001)*(v(vss) < v(vdd) - 0.1001))))
bguard_vdhigh_minus guard_vdhigh_minus 0 v = max(0, min(v(vdd), v(vss) - (2m + 48m*(v(vss) > 0.1001)*(v(vss) < v(vdd) - 0.1001))))
bvgh_vdhigh_minus vgh_vdhigh_minus 0 v = min(v(vdd), v(guard_vdhigh_minus) + (0.8 - (2m + 48m*(v(vss) > 0.1001)*(v(vss) < v(vdd) - 0.1001))))
bvgl_vdhigh_minus vgl_vdhigh_minus 0 v = max(0, v(guard_vdhigh_minus) - (0.8 - (2m + 48m*(v(vss) > 0.1001)*(v(vss) < v(vdd) - 0.1001))))
vsource3_2 source3_2 0 dc 0 ac 1
rsource3_2 source3_2 driven3_2 10k
rselected3_2 selected3_2 0 10k
x3_2_vdlow_plus vss vss driven3_2 selected3_2 vss vss vss vss out3_2_vdlow_plus guard_vdlow_plus vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vgh_vdlow_plus vgl_vdlow_plus vgh_vdlow_plus vgl_vdlow_plus vss vdd vdd vss vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vdd vss kt_mux8
x3_2_vdlow_minus vss vss driven3_2 selected3_2 vss vss vss vss out3_2_vdlow_minus guard_vdlow_minus vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vgh_vdlow_minus vgl_vdlow_minus vgh_vdlow_minus vgl_vdlow_minus vss vdd vdd vss vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vdd vss kt_mux8
x3_2_vdhigh_plus vss vss driven3_2 selected3_2 vss vss vss vss out3_2_vdhigh_plus guard_vdhigh_plus vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vgh_vdhigh_plus vgl_vdhigh_plus vgh_vdhigh_plus vgl_vdhigh_plus vss vdd vdd vss vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vdd vss kt_mux8
x3_2_vdhigh_minus vss vss driven3_2 selected3_2 vss vss vss vss out3_2_vdhigh_minus guard_vdhigh_minus vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vgh_vdhigh_minus vgl_vdhigh_minus vgh_vdhigh_minus vgl_vdhigh_minus vss vdd vdd vss vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vdd vss kt_mux8
vsource3_4 source3_4 0 dc 0 ac 1
rsource3_4 source3_4 driven3_4 10k
rselected3_4 selected3_4 0 10k
x3_4_vdlow_plus vss vss vss selected3_4 driven3_4 vss vss vss out3_4_vdlow_plus guard_vdlow_plus vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vgh_vdlow_plus vgl_vdlow_plus vgh_vdlow_plus vgl_vdlow_plus vss vdd vdd vss vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vdd vss kt_mux8
x3_4_vdlow_minus vss vss vss selected3_4 driven3_4 vss vss vss out3_4_vdlow_minus guard_vdlow_minus vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vgh_vdlow_minus vgl_vdlow_minus vgh_vdlow_minus vgl_vdlow_minus vss vdd vdd vss vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vdd vss kt_mux8
x3_4_vdhigh_plus vss vss vss selected3_4 driven3_4 vss vss vss out3_4_vdhigh_plus guard_vdhigh_plus vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vgh_vdhigh_plus vgl_vdhigh_plus vgh_vdhigh_plus vgl_vdhigh_plus vss vdd vdd vss vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vdd vss kt_mux8
x3_4_vdhigh_minus vss vss vss selected3_4 driven3_4 vss vss vss out3_4_vdhigh_minus guard_vdhigh_minus vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vgh_vdhigh_minus vgl_vdhigh_minus vgh_vdhigh_minus vgl_vdhigh_minus vss vdd vdd vss vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vdd vss kt_mux8
vsource0_1 source0_1 0 dc 0 ac 1
rsource0_1 source0_1 driven0_1 10k
rselected0_1 selected0_1 0 10k
x0_1_vdlow_plus selected0_1 driven0_1 vss vss vss vss vss vss out0_1_vdlow_plus guard_vdlow_plus vgh_vdlow_plus vgl_vdlow_plus vgh_vdlow_plus vgl_vdlow_plus vss vdd vdd vss vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vdd vss kt_mux8
x0_1_vdlow_minus selected0_1 driven0_1 vss vss vss vss vss vss out0_1_vdlow_minus guard_vdlow_minus vgh_vdlow_minus vgl_vdlow_minus vgh_vdlow_minus vgl_vdlow_minus vss vdd vdd vss vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vdd vss kt_mux8
x0_1_vdhigh_plus selected0_1 driven0_1 vss vss vss vss vss vss out0_1_vdhigh_plus guard_vdhigh_plus vgh_vdhigh_plus vgl_vdhigh_plus vgh_vdhigh_plus vgl_vdhigh_plus vss vdd vdd vss vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vdd vss kt_mux8
x0_1_vdhigh_minus selected0_1 driven0_1 vss vss vss vss vss vss out0_1_vdhigh_minus guard_vdhigh_minus vgh_vdhigh_minus vgl_vdhigh_minus vgh_vdhigh_minus vgl_vdhigh_minus vss vdd vdd vss vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vdd vss kt_mux8
vsource7_6 source7_6 0 dc 0 ac 1
rsource7_6 source7_6 driven7_6 10k
rselected7_6 selected7_6 0 10k
x7_6_vdlow_plus vss vss vss vss vss vss driven7_6 selected7_6 out7_6_vdlow_plus guard_vdlow_plus vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vgh_vdlow_plus vgl_vdlow_plus vgh_vdlow_plus vgl_vdlow_plus vss vdd vdd vss vdd vss kt_mux8
x7_6_vdlow_minus vss vss vss vss vss vss driven7_6 selected7_6 out7_6_vdlow_minus guard_vdlow_minus vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vgh_vdlow_minus vgl_vdlow_minus vgh_vdlow_minus vgl_vdlow_minus vss vdd vdd vss vdd vss kt_mux8
x7_6_vdhigh_plus vss vss vss vss vss vss driven7_6 selected7_6 out7_6_vdhigh_plus guard_vdhigh_plus vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vgh_vdhigh_plus vgl_vdhigh_plus vgh_vdhigh_plus vgl_vdhigh_plus vss vdd vdd vss vdd vss kt_mux8
x7_6_vdhigh_minus vss vss vss vss vss vss driven7_6 selected7_6 out7_6_vdhigh_minus guard_vdhigh_minus vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vgh_vdhigh_minus vgl_vdhigh_minus vgh_vdhigh_minus vgl_vdhigh_minus vss vdd vdd vss vdd vss kt_mux8

.control
set num_threads=1
ac lin 1 1meg 1meg
let isolation3_2_vdlow_plus = -db(v(out3_2_vdlow_plus) / v(source3_2))
let isolation3_2_vdlow_minus = -db(v(out3_2_vdlow_minus) / v(source3_2))
let isolation3_2_vdhigh_plus = -db(v(out3_2_vdhigh_plus) / v(source3_2))
let isolation3_2_vdhigh_minus = -db(v(out3_2_vdhigh_minus) / v(source3_2))
let pair3_2 = isolation3_2_vdlow_plus
let pair3_2 = (pair3_2 + isolation3_2_vdlow_minus - abs(pair3_2 - isolation3_2_vdlow_minus)) / 2
let pair3_2 = (pair3_2 + isolation3_2_vdhigh_plus - abs(pair3_2 - isolation3_2_vdhigh_plus)) / 2
let pair3_2 = (pair3_2 + isolation3_2_vdhigh_minus - abs(pair3_2 - isolation3_2_vdhigh_minus)) / 2
echo "channel3_from2_db = $&pair3_2"
let isolation3_4_vdlow_plus = -db(v(out3_4_vdlow_plus) / v(source3_4))
let isolation3_4_vdlow_minus = -db(v(out3_4_vdlow_minus) / v(source3_4))
let isolation3_4_vdhigh_plus = -db(v(out3_4_vdhigh_plus) / v(source3_4))
let isolation3_4_vdhigh_minus = -db(v(out3_4_vdhigh_minus) / v(source3_4))
let pair3_4 = isolation3_4_vdlow_plus
let pair3_4 = (pair3_4 + isolation3_4_vdlow_minus - abs(pair3_4 - isolation3_4_vdlow_minus)) / 2
let pair3_4 = (pair3_4 + isolation3_4_vdhigh_plus - abs(pair3_4 - isolation3_4_vdhigh_plus)) / 2
let pair3_4 = (pair3_4 + isolation3_4_vdhigh_minus - abs(pair3_4 - isolation3_4_vdhigh_minus)) / 2
echo "channel3_from4_db = $&pair3_4"
let isolation0_1_vdlow_plus = -db(v(out0_1_vdlow_plus) / v(source0_1))
let isolation0_1_vdlow_minus = -db(v(out0_1_vdlow_minus) / v(source0_1))
let isolation0_1_vdhigh_plus = -db(v(out0_1_vdhigh_plus) / v(source0_1))
let isolation0_1_vdhigh_minus = -db(v(out0_1_vdhigh_minus) / v(source0_1))
let pair0_1 = isolation0_1_vdlow_plus
let pair0_1 = (pair0_1 + isolation0_1_vdlow_minus - abs(pair0_1 - isolation0_1_vdlow_minus)) / 2
let pair0_1 = (pair0_1 + isolation0_1_vdhigh_plus - abs(pair0_1 - isolation0_1_vdhigh_plus)) / 2
let pair0_1 = (pair0_1 + isolation0_1_vdhigh_minus - abs(pair0_1 - isolation0_1_vdhigh_minus)) / 2
echo "channel0_from1_db = $&pair0_1"
let isolation7_6_vdlow_plus = -db(v(out7_6_vdlow_plus) / v(source7_6))
let isolation7_6_vdlow_minus = -db(v(out7_6_vdlow_minus) / v(source7_6))
let isolation7_6_vdhigh_plus = -db(v(out7_6_vdhigh_plus) / v(source7_6))
let isolation7_6_vdhigh_minus = -db(v(out7_6_vdhigh_minus) / v(source7_6))
let pair7_6 = isolation7_6_vdlow_plus
let pair7_6 = (pair7_6 + isolation7_6_vdlow_minus - abs(pair7_6 - isolation7_6_vdlow_minus)) / 2
let pair7_6 = (pair7_6 + isolation7_6_vdhigh_plus - abs(pair7_6 - isolation7_6_vdhigh_plus)) / 2
let pair7_6 = (pair7_6 + isolation7_6_vdhigh_minus - abs(pair7_6 - isolation7_6_vdhigh_minus)) / 2
echo "channel7_from6_db = $&pair7_6"
let worst_vdlow = isolation3_2_vdlow_plus
let worst_vdlow = (worst_vdlow + isolation3_2_vdlow_minus - abs(worst_vdlow - isolation3_2_vdlow_minus)) / 2
let worst_vdlow = (worst_vdlow + isolation3_4_vdlow_plus - abs(worst_vdlow - isolation3_4_vdlow_plus)) / 2
let worst_vdlow = (worst_vdlow + isolation3_4_vdlow_minus - abs(worst_vdlow - isolation3_4_vdlow_minus)) / 2
let worst_vdlow = (worst_vdlow + isolation0_1_vdlow_plus - abs(worst_vdlow - isolation0_1_vdlow_plus)) / 2
let worst_vdlow = (worst_vdlow + isolation0_1_vdlow_minus - abs(worst_vdlow - isolation0_1_vdlow_minus)) / 2
let worst_vdlow = (worst_vdlow + isolation7_6_vdlow_plus - abs(worst_vdlow - isolation7_6_vdlow_plus)) / 2
let worst_vdlow = (worst_vdlow + isolation7_6_vdlow_minus - abs(worst_vdlow - isolation7_6_vdlow_minus)) / 2
echo "adjacent_vdlow_db = $&worst_vdlow"
let worst_vdhigh = isolation3_2_vdhigh_plus
let worst_vdhigh = (worst_vdhigh + isolation3_2_vdhigh_minus - abs(worst_vdhigh - isolation3_2_vdhigh_minus)) / 2
let worst_vdhigh = (worst_vdhigh + isolation3_4_vdhigh_plus - abs(worst_vdhigh - isolation3_4_vdhigh_plus)) / 2
let worst_vdhigh = (worst_vdhigh + isolation3_4_vdhigh_minus - abs(worst_vdhigh - isolation3_4_vdhigh_minus)) / 2
let worst_vdhigh = (worst_vdhigh + isolation0_1_vdhigh_plus - abs(worst_vdhigh - isolation0_1_vdhigh_plus)) / 2
let worst_vdhigh = (worst_vdhigh + isolation0_1_vdhigh_minus - abs(worst_vdhigh - isolation0_1_vdhigh_minus)) / 2
let worst_vdhigh = (worst_vdhigh + isolation7_6_vdhigh_plus - abs(worst_vdhigh - isolation7_6_vdhigh_plus)) / 2
let worst_vdhigh = (worst_vdhigh + isolation7_6_vdhigh_minus - abs(worst_vdhigh - isolation7_6_vdhigh_minus)) / 2
echo "adjacent_vdhigh_db = $&worst_vdhigh"
let worst = worst_vdlow
let worst = (worst + worst_vdhigh - abs(worst - worst_vdhigh)) / 2
echo "adjacent_db = $&worst"
.endc
.end

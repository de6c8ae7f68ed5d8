kt_mux8 adjacent-channel isolation at 1 MHz
* written by benches/make_benches.py; edit that script, not this file
* GUARD comes from behavioural sources until kt_guard exists: the followed node plus and
* minus the guard error bound (2 mV within 0.1 V of a rail, 50 mV elsewhere), clipped at
* the rails. each instance has its own kt_rails, biased by 1 uA into IBIAS from an ideal
* source, and selects its channel through A0 to A2 with EN high.
* here GUARD follows VSS, the DC level of OUT. each instance selects one channel, whose
* input sits on 10 kOhm to VSS, and drives one neighbour through 10 kOhm with 1 V at 1 MHz.
* OUT is left unloaded, which is the worst case.

vdd vdd 0 {vdd}
vss vss 0 0

.options klu
bguard_plus guard_plus 0 v = max(0, min(v(vdd), v(vss) + (2m + 48m*(v(vss) > 0.1001)*(v(vss) < v(vdd) - 0.1001))))
bguard_minus guard_minus 0 v = max(0, min(v(vdd), v(vss) - (2m + 48m*(v(vss) > 0.1001)*(v(vss) < v(vdd) - 0.1001))))
vsource3_2 source3_2 0 dc 0 ac 1
rsource3_2 source3_2 driven3_2 10k
rselected3_2 selected3_2 0 10k
ibias_3_2_plus vdd ibias_3_2_plus 1u
x3_2_plus vss vss driven3_2 selected3_2 vss vss vss vss out3_2_plus guard_plus vdd vdd vss vdd vgh_3_2_plus vgl_3_2_plus ibias_3_2_plus vdd vss kt_mux8
ibias_3_2_minus vdd ibias_3_2_minus 1u
x3_2_minus vss vss driven3_2 selected3_2 vss vss vss vss out3_2_minus guard_minus vdd vdd vss vdd vgh_3_2_minus vgl_3_2_minus ibias_3_2_minus vdd vss kt_mux8
vsource3_4 source3_4 0 dc 0 ac 1
rsource3_4 source3_4 driven3_4 10k
rselected3_4 selected3_4 0 10k
ibias_3_4_plus vdd ibias_3_4_plus 1u
x3_4_plus vss vss vss selected3_4 driven3_4 vss vss vss out3_4_plus guard_plus vdd vdd vss vdd vgh_3_4_plus vgl_3_4_plus ibias_3_4_plus vdd vss kt_mux8
ibias_3_4_minus vdd ibias_3_4_minus 1u
x3_4_minus vss vss vss selected3_4 driven3_4 vss vss vss out3_4_minus guard_minus vdd vdd vss vdd vgh_3_4_minus vgl_3_4_minus ibias_3_4_minus vdd vss kt_mux8
vsource0_1 source0_1 0 dc 0 ac 1
rsource0_1 source0_1 driven0_1 10k
rselected0_1 selected0_1 0 10k
ibias_0_1_plus vdd ibias_0_1_plus 1u
x0_1_plus selected0_1 driven0_1 vss vss vss vss vss vss out0_1_plus guard_plus vss vss vss vdd vgh_0_1_plus vgl_0_1_plus ibias_0_1_plus vdd vss kt_mux8
ibias_0_1_minus vdd ibias_0_1_minus 1u
x0_1_minus selected0_1 driven0_1 vss vss vss vss vss vss out0_1_minus guard_minus vss vss vss vdd vgh_0_1_minus vgl_0_1_minus ibias_0_1_minus vdd vss kt_mux8
vsource7_6 source7_6 0 dc 0 ac 1
rsource7_6 source7_6 driven7_6 10k
rselected7_6 selected7_6 0 10k
ibias_7_6_plus vdd ibias_7_6_plus 1u
x7_6_plus vss vss vss vss vss vss driven7_6 selected7_6 out7_6_plus guard_plus vdd vdd vdd vdd vgh_7_6_plus vgl_7_6_plus ibias_7_6_plus vdd vss kt_mux8
ibias_7_6_minus vdd ibias_7_6_minus 1u
x7_6_minus vss vss vss vss vss vss driven7_6 selected7_6 out7_6_minus guard_minus vdd vdd vdd vdd vgh_7_6_minus vgl_7_6_minus ibias_7_6_minus vdd vss kt_mux8

.control
set num_threads=1
ac lin 1 1meg 1meg
let isolation3_2_plus = -db(v(out3_2_plus) / v(source3_2))
let isolation3_2_minus = -db(v(out3_2_minus) / v(source3_2))
let pair3_2_0 = isolation3_2_plus
let pair3_2_1 = (pair3_2_0 + isolation3_2_minus - abs(pair3_2_0 - isolation3_2_minus)) / 2
let pair3_2 = pair3_2_1
echo "channel3_from2_db = $&pair3_2"
let isolation3_4_plus = -db(v(out3_4_plus) / v(source3_4))
let isolation3_4_minus = -db(v(out3_4_minus) / v(source3_4))
let pair3_4_0 = isolation3_4_plus
let pair3_4_1 = (pair3_4_0 + isolation3_4_minus - abs(pair3_4_0 - isolation3_4_minus)) / 2
let pair3_4 = pair3_4_1
echo "channel3_from4_db = $&pair3_4"
let isolation0_1_plus = -db(v(out0_1_plus) / v(source0_1))
let isolation0_1_minus = -db(v(out0_1_minus) / v(source0_1))
let pair0_1_0 = isolation0_1_plus
let pair0_1_1 = (pair0_1_0 + isolation0_1_minus - abs(pair0_1_0 - isolation0_1_minus)) / 2
let pair0_1 = pair0_1_1
echo "channel0_from1_db = $&pair0_1"
let isolation7_6_plus = -db(v(out7_6_plus) / v(source7_6))
let isolation7_6_minus = -db(v(out7_6_minus) / v(source7_6))
let pair7_6_0 = isolation7_6_plus
let pair7_6_1 = (pair7_6_0 + isolation7_6_minus - abs(pair7_6_0 - isolation7_6_minus)) / 2
let pair7_6 = pair7_6_1
echo "channel7_from6_db = $&pair7_6"
let worst_0 = pair3_2
let worst_1 = (worst_0 + pair3_4 - abs(worst_0 - pair3_4)) / 2
let worst_2 = (worst_1 + pair0_1 - abs(worst_1 - pair0_1)) / 2
let worst_3 = (worst_2 + pair7_6 - abs(worst_2 - pair7_6)) / 2
let worst = worst_3
echo "adjacent_db = $&worst"
.endc
.end

kt_mux8 adjacent-channel isolation at 1 MHz
* written by benches/make_benches.py; edit that script, not this file
* GUARD is driven by the bench at the DC level of OUT (VSS here) until the guard buffer exists.
* each instance selects one channel, whose input sits on 10 kOhm to VSS, and drives one
* neighbour through 10 kOhm with 1 V at 1 MHz. OUT is left unloaded, which is the worst case.

vdd vdd 0 {vdd}
vss vss 0 0

vsource3_2 source3_2 0 dc 0 ac 1
rsource3_2 source3_2 driven3_2 10k
rselected3_2 selected3_2 0 10k
x3_2 vss vss driven3_2 selected3_2 vss vss vss vss out3_2 vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss kt_mux8
vsource3_4 source3_4 0 dc 0 ac 1
rsource3_4 source3_4 driven3_4 10k
rselected3_4 selected3_4 0 10k
x3_4 vss vss vss selected3_4 driven3_4 vss vss vss out3_4 vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss kt_mux8
vsource0_1 source0_1 0 dc 0 ac 1
rsource0_1 source0_1 driven0_1 10k
rselected0_1 selected0_1 0 10k
x0_1 selected0_1 driven0_1 vss vss vss vss vss vss out0_1 vss vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss kt_mux8
vsource7_6 source7_6 0 dc 0 ac 1
rsource7_6 source7_6 driven7_6 10k
rselected7_6 selected7_6 0 10k
x7_6 vss vss vss vss vss vss driven7_6 selected7_6 out7_6 vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss vdd vss vss vdd vdd vss kt_mux8
.control
set num_threads=1
ac lin 1 1meg 1meg
let isolation3_2 = -db(v(out3_2) / v(source3_2))
echo "channel3_from2_db = $&isolation3_2"
let isolation3_4 = -db(v(out3_4) / v(source3_4))
echo "channel3_from4_db = $&isolation3_4"
let isolation0_1 = -db(v(out0_1) / v(source0_1))
echo "channel0_from1_db = $&isolation0_1"
let isolation7_6 = -db(v(out7_6) / v(source7_6))
echo "channel7_from6_db = $&isolation7_6"
let worst = isolation3_2
let worst = (worst + isolation3_4 - abs(worst - isolation3_4)) / 2
let worst = (worst + isolation0_1 - abs(worst - isolation0_1)) / 2
let worst = (worst + isolation7_6 - abs(worst - isolation7_6)) / 2
echo "adjacent_db = $&worst"
.endc
.end

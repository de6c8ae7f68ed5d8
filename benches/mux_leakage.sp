kt_mux8 leakage at OUT, seven channels off and the selected input open
* written by benches/make_benches.py; edit that script, not this file
* GUARD comes from behavioural sources until kt_guard exists: the followed node plus and
* minus the guard error bound (2 mV within 0.1 V of a rail, 50 mV elsewhere), clipped at
* the rails. each instance has its own kt_rails, biased by 1 uA into IBIAS from an ideal
* source, and selects its channel through A0 to A2 with EN high.
* here GUARD follows OUT. channel 0 is selected with its input open. the seven off inputs
* sit at VSS or at VDD, and OUT is swept from 0 to VDD in 50 mV steps and at VDD itself.

vdd vdd 0 {vdd}
vss vss 0 0
vout sweep 0 0

.options klu
.options rshunt=1e15
bguard_plus guard_plus 0 v = max(0, min(v(vdd), v(sweep) + (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bguard_minus guard_minus 0 v = max(0, min(v(vdd), v(sweep) - (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
vmeasure_vss_plus out_vss_plus sweep 0
ibias__vss_plus vdd ibias__vss_plus 1u
x_vss_plus open_vss_plus vss vss vss vss vss vss vss out_vss_plus guard_plus vss vss vss vdd vgh__vss_plus vgl__vss_plus ibias__vss_plus vdd vss kt_mux8
vmeasure_vss_minus out_vss_minus sweep 0
ibias__vss_minus vdd ibias__vss_minus 1u
x_vss_minus open_vss_minus vss vss vss vss vss vss vss out_vss_minus guard_minus vss vss vss vdd vgh__vss_minus vgl__vss_minus ibias__vss_minus vdd vss kt_mux8
vmeasure_vdd_plus out_vdd_plus sweep 0
ibias__vdd_plus vdd ibias__vdd_plus 1u
x_vdd_plus open_vdd_plus vdd vdd vdd vdd vdd vdd vdd out_vdd_plus guard_plus vss vss vss vdd vgh__vdd_plus vgl__vdd_plus ibias__vdd_plus vdd vss kt_mux8
vmeasure_vdd_minus out_vdd_minus sweep 0
ibias__vdd_minus vdd ibias__vdd_minus 1u
x_vdd_minus open_vdd_minus vdd vdd vdd vdd vdd vdd vdd out_vdd_minus guard_minus vss vss vss vdd vgh__vdd_minus vgl__vdd_minus ibias__vdd_minus vdd vss kt_mux8

.control
set num_threads=1
let supply = @vdd[dc]
dc vout 0 $&supply 0.05
let leak_vss_plus = abs(i(vmeasure_vss_plus))
let leak_vss_minus = abs(i(vmeasure_vss_minus))
let leak_vdd_plus = abs(i(vmeasure_vdd_plus))
let leak_vdd_minus = abs(i(vmeasure_vdd_minus))
let worst_0 = leak_vss_plus
let worst_1 = (worst_0 + leak_vss_minus + abs(worst_0 - leak_vss_minus)) / 2
let worst_2 = (worst_1 + leak_vdd_plus + abs(worst_1 - leak_vdd_plus)) / 2
let worst_3 = (worst_2 + leak_vdd_minus + abs(worst_2 - leak_vdd_minus)) / 2
let worst = worst_3
* the last 50 mV step stops short of VDD, so VDD is run on its own
dc vout $&supply $&supply 0.05
let leak_vss_plus = abs(i(vmeasure_vss_plus))
let leak_vss_minus = abs(i(vmeasure_vss_minus))
let leak_vdd_plus = abs(i(vmeasure_vdd_plus))
let leak_vdd_minus = abs(i(vmeasure_vdd_minus))
let worst_0 = leak_vss_plus
let worst_1 = (worst_0 + leak_vss_minus + abs(worst_0 - leak_vss_minus)) / 2
let worst_2 = (worst_1 + leak_vdd_plus + abs(worst_1 - leak_vdd_plus)) / 2
let worst_3 = (worst_2 + leak_vdd_minus + abs(worst_2 - leak_vdd_minus)) / 2
let worst = worst_3
let sweep = vecmax(dc1.worst)
let top = vecmax(worst)
let total = (sweep + top + abs(sweep - top)) / 2
let total_na = 1e9 * total
echo "total_na = $&total_na"
let zero_na = 1e9 * dc1.worst[0]
echo "zero_na = $&zero_na"
let below_0 = leak_vss_minus
let below_1 = (below_0 + leak_vdd_minus + abs(below_0 - leak_vdd_minus)) / 2
let below = below_1
let below_na = 1e9 * vecmax(below)
echo "top_guard_below_na = $&below_na"
.endc
.end

kt_mux8 leakage at OUT with kt_guard, seven channels off and the selected input open
* written by benches/make_benches.py; edit that script, not this file
* each kt_mux8 has its own kt_guard beside it, which senses OUT and drives GUARD, so no source
* sits on GUARD. kt_mux8 and kt_guard are each biased by 1 uA into IBIAS from an ideal source.
* channel 0 is selected with its input open, the seven off inputs sit at VSS or at VDD, and OUT
* is swept from 0 to VDD in 50 mV steps and at VDD itself. the current at OUT includes the
* guard's input current, which is also read on its own through vsense.

vdd vdd 0 {vdd}
vss vss 0 0
vout sweep 0 0

.options klu
vmeasure_vss out_vss sweep 0
vsense_vss out_vss sense_vss 0
ibias__vss vdd ibias__vss 1u
x_vss open_vss vss vss vss vss vss vss vss out_vss guard_vss vss vss vss vdd vgh__vss vgl__vss ibias__vss vdd vss kt_mux8
ibias_guard_vss vdd ibias_guard_vss 1u
xguard_vss sense_vss guard_vss ibias_guard_vss vdd vss kt_guard
vmeasure_vdd out_vdd sweep 0
vsense_vdd out_vdd sense_vdd 0
ibias__vdd vdd ibias__vdd 1u
x_vdd open_vdd vdd vdd vdd vdd vdd vdd vdd out_vdd guard_vdd vss vss vss vdd vgh__vdd vgl__vdd ibias__vdd vdd vss kt_mux8
ibias_guard_vdd vdd ibias_guard_vdd 1u
xguard_vdd sense_vdd guard_vdd ibias_guard_vdd vdd vss kt_guard

.control
set num_threads=1
let supply = @vdd[dc]
dc vout 0 $&supply 0.05
let leak_vss = abs(i(vmeasure_vss))
let input_vss = abs(i(vsense_vss))
let error_vss = abs(v(guard_vss) - v(sweep))
let leak_vdd = abs(i(vmeasure_vdd))
let input_vdd = abs(i(vsense_vdd))
let error_vdd = abs(v(guard_vdd) - v(sweep))
let worst_0 = leak_vss
let worst_1 = (worst_0 + leak_vdd + abs(worst_0 - leak_vdd)) / 2
let worst = worst_1
let input_0 = input_vss
let input_1 = (input_0 + input_vdd + abs(input_0 - input_vdd)) / 2
let input = input_1
let error_0 = error_vss
let error_1 = (error_0 + error_vdd + abs(error_0 - error_vdd)) / 2
let error = error_1
* the last 50 mV step stops short of VDD, so VDD is run on its own
dc vout $&supply $&supply 0.05
let leak_vss = abs(i(vmeasure_vss))
let input_vss = abs(i(vsense_vss))
let error_vss = abs(v(guard_vss) - v(sweep))
let leak_vdd = abs(i(vmeasure_vdd))
let input_vdd = abs(i(vsense_vdd))
let error_vdd = abs(v(guard_vdd) - v(sweep))
let worst_0 = leak_vss
let worst_1 = (worst_0 + leak_vdd + abs(worst_0 - leak_vdd)) / 2
let worst = worst_1
let input_0 = input_vss
let input_1 = (input_0 + input_vdd + abs(input_0 - input_vdd)) / 2
let input = input_1
let error_0 = error_vss
let error_1 = (error_0 + error_vdd + abs(error_0 - error_vdd)) / 2
let error = error_1
let total_sweep = vecmax(dc1.worst)
let total_top = vecmax(worst)
let total = (total_sweep + total_top + abs(total_sweep - total_top)) / 2
let total_na = 1e9 * total
echo "total_na = $&total_na"
let guard_input_sweep = vecmax(dc1.input)
let guard_input_top = vecmax(input)
let guard_input = (guard_input_sweep + guard_input_top + abs(guard_input_sweep - guard_input_top)) / 2
let guard_input_na = 1e9 * guard_input
echo "guard_input_na = $&guard_input_na"
let guard_error_sweep = vecmax(dc1.error)
let guard_error_top = vecmax(error)
let guard_error = (guard_error_sweep + guard_error_top + abs(guard_error_sweep - guard_error_top)) / 2
let guard_error_mv = 1e3 * guard_error
echo "guard_error_mv = $&guard_error_mv"
let zero_na = 1e9 * dc1.worst[0]
echo "zero_na = $&zero_na"
let top_na = 1e9 * vecmax(worst)
echo "top_na = $&top_na"
.endc
.end

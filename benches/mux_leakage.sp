kt_mux8 leakage at OUT, seven channels off and the selected input open
* written by benches/make_benches.py; edit that script, not this file
* GUARD is driven by the bench at OUT plus or minus 2 mV until the guard buffer exists.
* channel 0 is selected with its input open. the seven off inputs sit at VSS or at VDD,
* and OUT is swept from 0 to VDD in 50 mV steps and at VDD itself.

vdd vdd 0 {vdd}
vss vss 0 0
vout sweep 0 0
vguard_high guard_high sweep 2m
vguard_low guard_low sweep -2m

vmeasure_vss_high out_vss_high sweep 0
x_vss_high open_vss_high vss vss vss vss vss vss vss out_vss_high guard_high vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss kt_mux8
vmeasure_vss_low out_vss_low sweep 0
x_vss_low open_vss_low vss vss vss vss vss vss vss out_vss_low guard_low vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss kt_mux8
vmeasure_vdd_high out_vdd_high sweep 0
x_vdd_high open_vdd_high vdd vdd vdd vdd vdd vdd vdd out_vdd_high guard_high vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss kt_mux8
vmeasure_vdd_low out_vdd_low sweep 0
x_vdd_low open_vdd_low vdd vdd vdd vdd vdd vdd vdd out_vdd_low guard_low vdd vss vdd vss vss vdd vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vss vdd vss vdd vdd vss vdd vss kt_mux8
.control
set num_threads=1
let supply = @vdd[dc]
dc vout 0 $&supply 0.05
let leak_vss_high = abs(i(vmeasure_vss_high))
let leak_vss_low = abs(i(vmeasure_vss_low))
let leak_vdd_high = abs(i(vmeasure_vdd_high))
let leak_vdd_low = abs(i(vmeasure_vdd_low))
let worst = leak_vss_high
let worst = (worst + leak_vss_low + abs(worst - leak_vss_low)) / 2
let worst = (worst + leak_vdd_high + abs(worst - leak_vdd_high)) / 2
let worst = (worst + leak_vdd_low + abs(worst - leak_vdd_low)) / 2
let sweep_worst = vecmax(worst)
let zero_worst = worst[0]

* the last 50 mV step stops short of VDD, so VDD is run on its own
dc vout $&supply $&supply 0.05
let leak_vss_high = abs(i(vmeasure_vss_high))
let leak_vss_low = abs(i(vmeasure_vss_low))
let leak_vdd_high = abs(i(vmeasure_vdd_high))
let leak_vdd_low = abs(i(vmeasure_vdd_low))
let worst = leak_vss_high
let worst = (worst + leak_vss_low + abs(worst - leak_vss_low)) / 2
let worst = (worst + leak_vdd_high + abs(worst - leak_vdd_high)) / 2
let worst = (worst + leak_vdd_low + abs(worst - leak_vdd_low)) / 2
let top_worst = vecmax(worst)
let total = 1e9 * (dc1.sweep_worst + top_worst + abs(dc1.sweep_worst - top_worst)) / 2
let zero = 1e9 * dc1.zero_worst
echo "total_na = $&total"
echo "zero_na = $&zero"
.endc
.end

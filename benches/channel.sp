kt_channel on-resistance and off leakage
* GUARD is driven by the bench at the DC level of OUT until the guard buffer exists.
* Ron is read small-signal from two instances at +1 mV and -1 mV, so DC leakage cancels.

vdd vdd 0 {vdd}
vss vss 0 0

* on channel, input swept 0 to 1.2 V
vin in 0 0
vplus outp in 1m
vminus outm in -1m
xplus in outp in vdd vss vdd vss vss vdd vdd vss kt_channel
xminus in outm in vdd vss vdd vss vss vdd vdd vss kt_channel

* off channel, OUT swept 0 to VDD, inputs at VSS and VDD, guard error +2 mV and -2 mV
vout sweep 0 0
vguard_high guard_high sweep 2m
vguard_low guard_low sweep -2m
vlow_high out_low_high sweep 0
vlow_low out_low_low sweep 0
vhigh_high out_high_high sweep 0
vhigh_low out_high_low sweep 0
xlow_high vss out_low_high guard_high vss vdd vss vdd vdd vss vdd vss kt_channel
xlow_low vss out_low_low guard_low vss vdd vss vdd vdd vss vdd vss kt_channel
xhigh_high vdd out_high_high guard_high vss vdd vss vdd vdd vss vdd vss kt_channel
xhigh_low vdd out_high_low guard_low vss vdd vss vdd vdd vss vdd vss kt_channel

.control
set num_threads=1
let supply = @vdd[dc]

dc vin 0 1.2 0.05
let ron = 2e-3 / abs(i(vplus) - i(vminus))
let ron_max = vecmax(ron)
let ron_mid = ron[12]
echo "ron_max_ohm = $&ron_max"
echo "ron_mid_ohm = $&ron_mid"

dc vout 0 $&supply 0.05
let first = abs(i(vlow_high))
let second = abs(i(vlow_low))
let pair_low = (first + second + abs(first - second)) / 2
let first = abs(i(vhigh_high))
let second = abs(i(vhigh_low))
let pair_high = (first + second + abs(first - second)) / 2
let worst = (pair_low + pair_high + abs(pair_low - pair_high)) / 2
let leak_sweep = vecmax(worst)
let leak_zero = worst[0]

* the last 50 mV step stops short of VDD, so VDD is run on its own
dc vout $&supply $&supply 0.05
let first = abs(i(vlow_high))
let second = abs(i(vlow_low))
let pair_low = (first + second + abs(first - second)) / 2
let first = abs(i(vhigh_high))
let second = abs(i(vhigh_low))
let pair_high = (first + second + abs(first - second)) / 2
let leak_top = vecmax((pair_low + pair_high + abs(pair_low - pair_high)) / 2)
let leak_max = 1e9 * (dc2.leak_sweep + leak_top + abs(dc2.leak_sweep - leak_top)) / 2
let leak_zero_na = 1e9 * dc2.leak_zero
echo "leakage_max_na = $&leak_max"
echo "leakage_zero_na = $&leak_zero_na"
.endc
.end

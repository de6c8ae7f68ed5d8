kt_channel schematic at one point, tt, 1.2 V, 27 C
* the test replaces @models@ and @netlist@ with the kit model folder and the schematic netlist
.lib @models@/cornerMOSlv.lib mos_tt
.include @netlist@
.temp 27

vdd vdd 0 1.2
vss vss 0 0

* on channel at 0.6 V, where VGH and VGL sit at the rails, OUT 1 mV above IN
vin in 0 0.6
vguard guard 0 0.6
vout out 0 0.601
xon in out guard vdd vss vdd vss vss vdd vdd vss vdd vss kt_channel

* TG a and TG b alone, their wells on the signal
vgate_a gate_a 0 0.6
vgate_b gate_b 0 0.601
xgate gate_a gate_b vdd vss gate_a vss kt_tgate
vout_a out_a 0 0.6
vout_b out_b 0 0.601
xgate_b out_a out_b vdd vss out_a vss kt_tgate_b

* off channels, OUT at 0 V, guard error +2 mV, TG b off at VGL = 0 and VGH = 0.8 V
vguard_off guard_off 0 2m
vgh_off vgh_off 0 0.8
vout_high out_high 0 0
vout_low out_low 0 0
xhigh vdd out_high guard_off vss vdd vss vgh_off vdd vss vss vdd vdd vss kt_channel
xlow vss out_low guard_off vss vdd vss vgh_off vdd vss vss vdd vdd vss kt_channel

.control
set num_threads=1

* current into the pin, read through its source
op
let channel_plus = -i(vout)
let gate_plus = -i(vgate_b)
let out_plus = -i(vout_b)
let leakage_high_na = -1e9 * i(vout_high)
let leakage_low_na = -1e9 * i(vout_low)

alter vout dc = 0.6
alter vgate_b dc = 0.6
alter vout_b dc = 0.6
op
let channel_ron = 1m / (op1.channel_plus + i(vout))
let gate_ron = 1m / (op1.gate_plus + i(vgate_b))
let out_ron = 1m / (op1.out_plus + i(vout_b))

echo "channel_ron_ohm = $&channel_ron"
echo "gate_ron_ohm = $&gate_ron"
echo "gate_b_ron_ohm = $&out_ron"
echo "leakage_high_na = $&op1.leakage_high_na"
echo "leakage_low_na = $&op1.leakage_low_na"
.endc
.end

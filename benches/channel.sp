kt_channel on-resistance and off leakage
* written by benches/make_benches.py; edit that script, not this file
* GUARD, VGH and VGL come from behavioural sources, since kt_channel holds no gate rails
* and kt_guard does not exist yet. GUARD is the followed node plus and minus the guard
* error bound (2 mV within 0.1 V of a rail, 50 mV elsewhere), clipped at the rails.
* VGH = min(VDD, GUARD + Vd) and VGL = max(VSS, GUARD - Vd), at both ends of the Vd
* window: Vd - |e| = 0.65 V (vdlow) and Vd + |e| = 0.8 V (vdhigh).
* Ron is read small-signal from two instances at +1 mV and -1 mV, so DC leakage cancels,
* with GUARD following the input. the off channel's OUT is swept from 0 to VDD with GUARD
* following OUT, and its input sits at VSS or VDD.

vdd vdd 0 {vdd}
vss vss 0 0

vin in 0 0
vout sweep 0 0
bguard_on_vdlow_plus guard_on_vdlow_plus 0 v = max(0, min(v(vdd), v(in) + (2m + 48m*(v(in) > 0.1001)*(v(in) < v(vdd) - 0.1001))))
bvgh_on_vdlow_plus vgh_on_vdlow_plus 0 v = min(v(vdd), v(guard_on_vdlow_plus) + (0.65 + (2m + 48m*(v(in) > 0.1001)*(v(in) < v(vdd) - 0.1001))))
bvgl_on_vdlow_plus vgl_on_vdlow_plus 0 v = max(0, v(guard_on_vdlow_plus) - (0.65 + (2m + 48m*(v(in) > 0.1001)*(v(in) < v(vdd) - 0.1001))))
bguard_off_vdlow_plus guard_off_vdlow_plus 0 v = max(0, min(v(vdd), v(sweep) + (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bvgh_off_vdlow_plus vgh_off_vdlow_plus 0 v = min(v(vdd), v(guard_off_vdlow_plus) + (0.65 + (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bvgl_off_vdlow_plus vgl_off_vdlow_plus 0 v = max(0, v(guard_off_vdlow_plus) - (0.65 + (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bguard_on_vdlow_minus guard_on_vdlow_minus 0 v = max(0, min(v(vdd), v(in) - (2m + 48m*(v(in) > 0.1001)*(v(in) < v(vdd) - 0.1001))))
bvgh_on_vdlow_minus vgh_on_vdlow_minus 0 v = min(v(vdd), v(guard_on_vdlow_minus) + (0.65 + (2m + 48m*(v(in) > 0.1001)*(v(in) < v(vdd) - 0.1001))))
bvgl_on_vdlow_minus vgl_on_vdlow_minus 0 v = max(0, v(guard_on_vdlow_minus) - (0.65 + (2m + 48m*(v(in) > 0.1001)*(v(in) < v(vdd) - 0.1001))))
bguard_off_vdlow_minus guard_off_vdlow_minus 0 v = max(0, min(v(vdd), v(sweep) - (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bvgh_off_vdlow_minus vgh_off_vdlow_minus 0 v = min(v(vdd), v(guard_off_vdlow_minus) + (0.65 + (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bvgl_off_vdlow_minus vgl_off_vdlow_minus 0 v = max(0, v(guard_off_vdlow_minus) - (0.65 + (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bguard_on_vdhigh_plus guard_on_vdhigh_plus 0 v = max(0, min(v(vdd), v(in) + (2m + 48m*(v(in) > 0.1001)*(v(in) < v(vdd) - 0.1001))))
bvgh_on_vdhigh_plus vgh_on_vdhigh_plus 0 v = min(v(vdd), v(guard_on_vdhigh_plus) + (0.8 - (2m + 48m*(v(in) > 0.1001)*(v(in) < v(vdd) - 0.1001))))
bvgl_on_vdhigh_plus vgl_on_vdhigh_plus 0 v = max(0, v(guard_on_vdhigh_plus) - (0.8 - (2m + 48m*(v(in) > 0.1001)*(v(in) < v(vdd) - 0.1001))))
bguard_off_vdhigh_plus guard_off_vdhigh_plus 0 v = max(0, min(v(vdd), v(sweep) + (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bvgh_off_vdhigh_plus vgh_off_vdhigh_plus 0 v = min(v(vdd), v(guard_off_vdhigh_plus) + (0.8 - (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bvgl_off_vdhigh_plus vgl_off_vdhigh_plus 0 v = max(0, v(guard_off_vdhigh_plus) - (0.8 - (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bguard_on_vdhigh_minus guard_on_vdhigh_minus 0 v = max(0, min(v(vdd), v(in) - (2m + 48m*(v(in) > 0.1001)*(v(in) < v(vdd) - 0.1001))))
bvgh_on_vdhigh_minus vgh_on_vdhigh_minus 0 v = min(v(vdd), v(guard_on_vdhigh_minus) + (0.8 - (2m + 48m*(v(in) > 0.1001)*(v(in) < v(vdd) - 0.1001))))
bvgl_on_vdhigh_minus vgl_on_vdhigh_minus 0 v = max(0, v(guard_on_vdhigh_minus) - (0.8 - (2m + 48m*(v(in) > 0.1001)*(v(in) < v(vdd) - 0.1001))))
bguard_off_vdhigh_minus guard_off_vdhigh_minus 0 v = max(0, min(v(vdd), v(sweep) - (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bvgh_off_vdhigh_minus vgh_off_vdhigh_minus 0 v = min(v(vdd), v(guard_off_vdhigh_minus) + (0.8 - (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bvgl_off_vdhigh_minus vgl_off_vdhigh_minus 0 v = max(0, v(guard_off_vdhigh_minus) - (0.8 - (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
vplus_vdlow_plus out_vdlow_plus_plus in 1m
xplus_vdlow_plus in out_vdlow_plus_plus guard_on_vdlow_plus vgh_on_vdlow_plus vgl_on_vdlow_plus vgh_on_vdlow_plus vgl_on_vdlow_plus vss vdd vdd vss vdd vss kt_channel
vminus_vdlow_plus out_vdlow_plus_minus in -1m
xminus_vdlow_plus in out_vdlow_plus_minus guard_on_vdlow_plus vgh_on_vdlow_plus vgl_on_vdlow_plus vgh_on_vdlow_plus vgl_on_vdlow_plus vss vdd vdd vss vdd vss kt_channel
vplus_vdlow_minus out_vdlow_minus_plus in 1m
xplus_vdlow_minus in out_vdlow_minus_plus guard_on_vdlow_minus vgh_on_vdlow_minus vgl_on_vdlow_minus vgh_on_vdlow_minus vgl_on_vdlow_minus vss vdd vdd vss vdd vss kt_channel
vminus_vdlow_minus out_vdlow_minus_minus in -1m
xminus_vdlow_minus in out_vdlow_minus_minus guard_on_vdlow_minus vgh_on_vdlow_minus vgl_on_vdlow_minus vgh_on_vdlow_minus vgl_on_vdlow_minus vss vdd vdd vss vdd vss kt_channel
vplus_vdhigh_plus out_vdhigh_plus_plus in 1m
xplus_vdhigh_plus in out_vdhigh_plus_plus guard_on_vdhigh_plus vgh_on_vdhigh_plus vgl_on_vdhigh_plus vgh_on_vdhigh_plus vgl_on_vdhigh_plus vss vdd vdd vss vdd vss kt_channel
vminus_vdhigh_plus out_vdhigh_plus_minus in -1m
xminus_vdhigh_plus in out_vdhigh_plus_minus guard_on_vdhigh_plus vgh_on_vdhigh_plus vgl_on_vdhigh_plus vgh_on_vdhigh_plus vgl_on_vdhigh_plus vss vdd vdd vss vdd vss kt_channel
vplus_vdhigh_minus out_vdhigh_minus_plus in 1m
xplus_vdhigh_minus in out_vdhigh_minus_plus guard_on_vdhigh_minus vgh_on_vdhigh_minus vgl_on_vdhigh_minus vgh_on_vdhigh_minus vgl_on_vdhigh_minus vss vdd vdd vss vdd vss kt_channel
vminus_vdhigh_minus out_vdhigh_minus_minus in -1m
xminus_vdhigh_minus in out_vdhigh_minus_minus guard_on_vdhigh_minus vgh_on_vdhigh_minus vgl_on_vdhigh_minus vgh_on_vdhigh_minus vgl_on_vdhigh_minus vss vdd vdd vss vdd vss kt_channel
vmeasure_vss_vdlow_plus out_vss_vdlow_plus sweep 0
xoff_vss_vdlow_plus vss out_vss_vdlow_plus guard_off_vdlow_plus vss vdd vgl_off_vdlow_plus vgh_off_vdlow_plus vdd vss vss vdd vdd vss kt_channel
vmeasure_vss_vdlow_minus out_vss_vdlow_minus sweep 0
xoff_vss_vdlow_minus vss out_vss_vdlow_minus guard_off_vdlow_minus vss vdd vgl_off_vdlow_minus vgh_off_vdlow_minus vdd vss vss vdd vdd vss kt_channel
vmeasure_vss_vdhigh_plus out_vss_vdhigh_plus sweep 0
xoff_vss_vdhigh_plus vss out_vss_vdhigh_plus guard_off_vdhigh_plus vss vdd vgl_off_vdhigh_plus vgh_off_vdhigh_plus vdd vss vss vdd vdd vss kt_channel
vmeasure_vss_vdhigh_minus out_vss_vdhigh_minus sweep 0
xoff_vss_vdhigh_minus vss out_vss_vdhigh_minus guard_off_vdhigh_minus vss vdd vgl_off_vdhigh_minus vgh_off_vdhigh_minus vdd vss vss vdd vdd vss kt_channel
vmeasure_vdd_vdlow_plus out_vdd_vdlow_plus sweep 0
xoff_vdd_vdlow_plus vdd out_vdd_vdlow_plus guard_off_vdlow_plus vss vdd vgl_off_vdlow_plus vgh_off_vdlow_plus vdd vss vss vdd vdd vss kt_channel
vmeasure_vdd_vdlow_minus out_vdd_vdlow_minus sweep 0
xoff_vdd_vdlow_minus vdd out_vdd_vdlow_minus guard_off_vdlow_minus vss vdd vgl_off_vdlow_minus vgh_off_vdlow_minus vdd vss vss vdd vdd vss kt_channel
vmeasure_vdd_vdhigh_plus out_vdd_vdhigh_plus sweep 0
xoff_vdd_vdhigh_plus vdd out_vdd_vdhigh_plus guard_off_vdhigh_plus vss vdd vgl_off_vdhigh_plus vgh_off_vdhigh_plus vdd vss vss vdd vdd vss kt_channel
vmeasure_vdd_vdhigh_minus out_vdd_vdhigh_minus sweep 0
xoff_vdd_vdhigh_minus vdd out_vdd_vdhigh_minus guard_off_vdhigh_minus vss vdd vgl_off_vdhigh_minus vgh_off_vdhigh_minus vdd vss vss vdd vdd vss kt_channel

.control
set num_threads=1
let supply = @vdd[dc]
dc vin 0 1.2 0.05
let ron_vdlow_plus = 2e-3 / abs(i(vplus_vdlow_plus) - i(vminus_vdlow_plus))
let ron_vdlow_minus = 2e-3 / abs(i(vplus_vdlow_minus) - i(vminus_vdlow_minus))
let ron_vdhigh_plus = 2e-3 / abs(i(vplus_vdhigh_plus) - i(vminus_vdhigh_plus))
let ron_vdhigh_minus = 2e-3 / abs(i(vplus_vdhigh_minus) - i(vminus_vdhigh_minus))
let ron_0 = ron_vdlow_plus
let ron_1 = (ron_0 + ron_vdlow_minus + abs(ron_0 - ron_vdlow_minus)) / 2
let ron_2 = (ron_1 + ron_vdhigh_plus + abs(ron_1 - ron_vdhigh_plus)) / 2
let ron_3 = (ron_2 + ron_vdhigh_minus + abs(ron_2 - ron_vdhigh_minus)) / 2
let ron = ron_3
let ron_max = vecmax(ron)
let ron_mid = ron[12]
echo "ron_max_ohm = $&ron_max"
echo "ron_mid_ohm = $&ron_mid"
dc vout 0 $&supply 0.05
let leak_vss_vdlow_plus = abs(i(vmeasure_vss_vdlow_plus))
let leak_vss_vdlow_minus = abs(i(vmeasure_vss_vdlow_minus))
let leak_vss_vdhigh_plus = abs(i(vmeasure_vss_vdhigh_plus))
let leak_vss_vdhigh_minus = abs(i(vmeasure_vss_vdhigh_minus))
let leak_vdd_vdlow_plus = abs(i(vmeasure_vdd_vdlow_plus))
let leak_vdd_vdlow_minus = abs(i(vmeasure_vdd_vdlow_minus))
let leak_vdd_vdhigh_plus = abs(i(vmeasure_vdd_vdhigh_plus))
let leak_vdd_vdhigh_minus = abs(i(vmeasure_vdd_vdhigh_minus))
let leak_0 = leak_vss_vdlow_plus
let leak_1 = (leak_0 + leak_vss_vdlow_minus + abs(leak_0 - leak_vss_vdlow_minus)) / 2
let leak_2 = (leak_1 + leak_vss_vdhigh_plus + abs(leak_1 - leak_vss_vdhigh_plus)) / 2
let leak_3 = (leak_2 + leak_vss_vdhigh_minus + abs(leak_2 - leak_vss_vdhigh_minus)) / 2
let leak_4 = (leak_3 + leak_vdd_vdlow_plus + abs(leak_3 - leak_vdd_vdlow_plus)) / 2
let leak_5 = (leak_4 + leak_vdd_vdlow_minus + abs(leak_4 - leak_vdd_vdlow_minus)) / 2
let leak_6 = (leak_5 + leak_vdd_vdhigh_plus + abs(leak_5 - leak_vdd_vdhigh_plus)) / 2
let leak_7 = (leak_6 + leak_vdd_vdhigh_minus + abs(leak_6 - leak_vdd_vdhigh_minus)) / 2
let leak = leak_7
* the last 50 mV step stops short of VDD, so VDD is run on its own
dc vout $&supply $&supply 0.05
let leak_vss_vdlow_plus = abs(i(vmeasure_vss_vdlow_plus))
let leak_vss_vdlow_minus = abs(i(vmeasure_vss_vdlow_minus))
let leak_vss_vdhigh_plus = abs(i(vmeasure_vss_vdhigh_plus))
let leak_vss_vdhigh_minus = abs(i(vmeasure_vss_vdhigh_minus))
let leak_vdd_vdlow_plus = abs(i(vmeasure_vdd_vdlow_plus))
let leak_vdd_vdlow_minus = abs(i(vmeasure_vdd_vdlow_minus))
let leak_vdd_vdhigh_plus = abs(i(vmeasure_vdd_vdhigh_plus))
let leak_vdd_vdhigh_minus = abs(i(vmeasure_vdd_vdhigh_minus))
let leak_0 = leak_vss_vdlow_plus
let leak_1 = (leak_0 + leak_vss_vdlow_minus + abs(leak_0 - leak_vss_vdlow_minus)) / 2
let leak_2 = (leak_1 + leak_vss_vdhigh_plus + abs(leak_1 - leak_vss_vdhigh_plus)) / 2
let leak_3 = (leak_2 + leak_vss_vdhigh_minus + abs(leak_2 - leak_vss_vdhigh_minus)) / 2
let leak_4 = (leak_3 + leak_vdd_vdlow_plus + abs(leak_3 - leak_vdd_vdlow_plus)) / 2
let leak_5 = (leak_4 + leak_vdd_vdlow_minus + abs(leak_4 - leak_vdd_vdlow_minus)) / 2
let leak_6 = (leak_5 + leak_vdd_vdhigh_plus + abs(leak_5 - leak_vdd_vdhigh_plus)) / 2
let leak_7 = (leak_6 + leak_vdd_vdhigh_minus + abs(leak_6 - leak_vdd_vdhigh_minus)) / 2
let leak = leak_7
let sweep = vecmax(dc2.leak)
let top = vecmax(leak)
let leak_max = (sweep + top + abs(sweep - top)) / 2
let leak_max_na = 1e9 * leak_max
let leak_zero_na = 1e9 * dc2.leak[0]
echo "leakage_max_na = $&leak_max_na"
echo "leakage_zero_na = $&leak_zero_na"
.endc
.end

kt_mux8 leakage at OUT, seven channels off and the selected input open
* written by benches/make_benches.py; edit that script, not this file
* GUARD, VGH and VGL come from behavioural sources until kt_guard and kt_rails exist.
* GUARD is the followed node plus and minus the guard error bound (2 mV within 0.1 V of
* a rail, 50 mV elsewhere), clipped at the rails. VGH = min(VDD, GUARD + Vd) and
* VGL = max(VSS, GUARD - Vd), at both ends of the Vd window: Vd - |e| = 0.65 V (vdlow)
* and Vd + |e| = 0.8 V (vdhigh).
* here GUARD follows OUT. channel 0 is selected with its input open. the seven off inputs
* sit at VSS or at VDD, and OUT is swept from 0 to VDD in 50 mV steps and at VDD itself.

vdd vdd 0 {vdd}
vss vss 0 0
vout sweep 0 0

bguard_vdlow_plus guard_vdlow_plus 0 v = max(0, min(v(vdd), v(sweep) + (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bvgh_vdlow_plus vgh_vdlow_plus 0 v = min(v(vdd), v(guard_vdlow_plus) + (0.65 + (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bvgl_vdlow_plus vgl_vdlow_plus 0 v = max(0, v(guard_vdlow_plus) - (0.65 + (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bguard_vdlow_minus guard_vdlow_minus 0 v = max(0, min(v(vdd), v(sweep) - (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bvgh_vdlow_minus vgh_vdlow_minus 0 v = min(v(vdd), v(guard_vdlow_minus) + (0.65 + (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bvgl_vdlow_minus vgl_vdlow_minus 0 v = max(0, v(guard_vdlow_minus) - (0.65 + (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bguard_vdhigh_plus guard_vdhigh_plus 0 v = max(0, min(v(vdd), v(sweep) + (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bvgh_vdhigh_plus vgh_vdhigh_plus 0 v = min(v(vdd), v(guard_vdhigh_plus) + (0.8 - (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bvgl_vdhigh_plus vgl_vdhigh_plus 0 v = max(0, v(guard_vdhigh_plus) - (0.8 - (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bguard_vdhigh_minus guard_vdhigh_minus 0 v = max(0, min(v(vdd), v(sweep) - (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bvgh_vdhigh_minus vgh_vdhigh_minus 0 v = min(v(vdd), v(guard_vdhigh_minus) + (0.8 - (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
bvgl_vdhigh_minus vgl_vdhigh_minus 0 v = max(0, v(guard_vdhigh_minus) - (0.8 - (2m + 48m*(v(sweep) > 0.1001)*(v(sweep) < v(vdd) - 0.1001))))
vmeasure_vss_vdlow_plus out_vss_vdlow_plus sweep 0
x_vss_vdlow_plus open_vss_vdlow_plus vss vss vss vss vss vss vss out_vss_vdlow_plus guard_vdlow_plus vgh_vdlow_plus vgl_vdlow_plus vgh_vdlow_plus vgl_vdlow_plus vss vdd vdd vss vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vdd vss kt_mux8
vmeasure_vss_vdlow_minus out_vss_vdlow_minus sweep 0
x_vss_vdlow_minus open_vss_vdlow_minus vss vss vss vss vss vss vss out_vss_vdlow_minus guard_vdlow_minus vgh_vdlow_minus vgl_vdlow_minus vgh_vdlow_minus vgl_vdlow_minus vss vdd vdd vss vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vdd vss kt_mux8
vmeasure_vss_vdhigh_plus out_vss_vdhigh_plus sweep 0
x_vss_vdhigh_plus open_vss_vdhigh_plus vss vss vss vss vss vss vss out_vss_vdhigh_plus guard_vdhigh_plus vgh_vdhigh_plus vgl_vdhigh_plus vgh_vdhigh_plus vgl_vdhigh_plus vss vdd vdd vss vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vdd vss kt_mux8
vmeasure_vss_vdhigh_minus out_vss_vdhigh_minus sweep 0
x_vss_vdhigh_minus open_vss_vdhigh_minus vss vss vss vss vss vss vss out_vss_vdhigh_minus guard_vdhigh_minus vgh_vdhigh_minus vgl_vdhigh_minus vgh_vdhigh_minus vgl_vdhigh_minus vss vdd vdd vss vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vdd vss kt_mux8
vmeasure_vdd_vdlow_plus out_vdd_vdlow_plus sweep 0
x_vdd_vdlow_plus open_vdd_vdlow_plus vdd vdd vdd vdd vdd vdd vdd out_vdd_vdlow_plus guard_vdlow_plus vgh_vdlow_plus vgl_vdlow_plus vgh_vdlow_plus vgl_vdlow_plus vss vdd vdd vss vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vss vdd vgl_vdlow_plus vgh_vdlow_plus vdd vss vss vdd vdd vss kt_mux8
vmeasure_vdd_vdlow_minus out_vdd_vdlow_minus sweep 0
x_vdd_vdlow_minus open_vdd_vdlow_minus vdd vdd vdd vdd vdd vdd vdd out_vdd_vdlow_minus guard_vdlow_minus vgh_vdlow_minus vgl_vdlow_minus vgh_vdlow_minus vgl_vdlow_minus vss vdd vdd vss vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vss vdd vgl_vdlow_minus vgh_vdlow_minus vdd vss vss vdd vdd vss kt_mux8
vmeasure_vdd_vdhigh_plus out_vdd_vdhigh_plus sweep 0
x_vdd_vdhigh_plus open_vdd_vdhigh_plus vdd vdd vdd vdd vdd vdd vdd out_vdd_vdhigh_plus guard_vdhigh_plus vgh_vdhigh_plus vgl_vdhigh_plus vgh_vdhigh_plus vgl_vdhigh_plus vss vdd vdd vss vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vss vdd vgl_vdhigh_plus vgh_vdhigh_plus vdd vss vss vdd vdd vss kt_mux8
vmeasure_vdd_vdhigh_minus out_vdd_vdhigh_minus sweep 0
x_vdd_vdhigh_minus open_vdd_vdhigh_minus vdd vdd vdd vdd vdd vdd vdd out_vdd_vdhigh_minus guard_vdhigh_minus vgh_vdhigh_minus vgl_vdhigh_minus vgh_vdhigh_minus vgl_vdhigh_minus vss vdd vdd vss vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vss vdd vgl_vdhigh_minus vgh_vdhigh_minus vdd vss vss vdd vdd vss kt_mux8

.control
set num_threads=1
let supply = @vdd[dc]
dc vout 0 $&supply 0.05
let leak_vss_vdlow_plus = abs(i(vmeasure_vss_vdlow_plus))
let leak_vss_vdlow_minus = abs(i(vmeasure_vss_vdlow_minus))
let leak_vss_vdhigh_plus = abs(i(vmeasure_vss_vdhigh_plus))
let leak_vss_vdhigh_minus = abs(i(vmeasure_vss_vdhigh_minus))
let leak_vdd_vdlow_plus = abs(i(vmeasure_vdd_vdlow_plus))
let leak_vdd_vdlow_minus = abs(i(vmeasure_vdd_vdlow_minus))
let leak_vdd_vdhigh_plus = abs(i(vmeasure_vdd_vdhigh_plus))
let leak_vdd_vdhigh_minus = abs(i(vmeasure_vdd_vdhigh_minus))
let worst_vdlow = leak_vss_vdlow_plus
let worst_vdlow = (worst_vdlow + leak_vss_vdlow_minus + abs(worst_vdlow - leak_vss_vdlow_minus)) / 2
let worst_vdlow = (worst_vdlow + leak_vdd_vdlow_plus + abs(worst_vdlow - leak_vdd_vdlow_plus)) / 2
let worst_vdlow = (worst_vdlow + leak_vdd_vdlow_minus + abs(worst_vdlow - leak_vdd_vdlow_minus)) / 2
let worst_vdhigh = leak_vss_vdhigh_plus
let worst_vdhigh = (worst_vdhigh + leak_vss_vdhigh_minus + abs(worst_vdhigh - leak_vss_vdhigh_minus)) / 2
let worst_vdhigh = (worst_vdhigh + leak_vdd_vdhigh_plus + abs(worst_vdhigh - leak_vdd_vdhigh_plus)) / 2
let worst_vdhigh = (worst_vdhigh + leak_vdd_vdhigh_minus + abs(worst_vdhigh - leak_vdd_vdhigh_minus)) / 2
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
let worst_vdlow = leak_vss_vdlow_plus
let worst_vdlow = (worst_vdlow + leak_vss_vdlow_minus + abs(worst_vdlow - leak_vss_vdlow_minus)) / 2
let worst_vdlow = (worst_vdlow + leak_vdd_vdlow_plus + abs(worst_vdlow - leak_vdd_vdlow_plus)) / 2
let worst_vdlow = (worst_vdlow + leak_vdd_vdlow_minus + abs(worst_vdlow - leak_vdd_vdlow_minus)) / 2
let worst_vdhigh = leak_vss_vdhigh_plus
let worst_vdhigh = (worst_vdhigh + leak_vss_vdhigh_minus + abs(worst_vdhigh - leak_vss_vdhigh_minus)) / 2
let worst_vdhigh = (worst_vdhigh + leak_vdd_vdhigh_plus + abs(worst_vdhigh - leak_vdd_vdhigh_plus)) / 2
let worst_vdhigh = (worst_vdhigh + leak_vdd_vdhigh_minus + abs(worst_vdhigh - leak_vdd_vdhigh_minus)) / 2
let sweep_vdlow = vecmax(dc1.worst_vdlow)
let top_vdlow = vecmax(worst_vdlow)
let total_vdlow = (sweep_vdlow + top_vdlow + abs(sweep_vdlow - top_vdlow)) / 2
let total_vdlow_na = 1e9 * total_vdlow
echo "total_vdlow_na = $&total_vdlow_na"
let sweep_vdhigh = vecmax(dc1.worst_vdhigh)
let top_vdhigh = vecmax(worst_vdhigh)
let total_vdhigh = (sweep_vdhigh + top_vdhigh + abs(sweep_vdhigh - top_vdhigh)) / 2
let total_vdhigh_na = 1e9 * total_vdhigh
echo "total_vdhigh_na = $&total_vdhigh_na"
let total = (total_vdlow + total_vdhigh + abs(total_vdlow - total_vdhigh)) / 2
let total_na = 1e9 * total
echo "total_na = $&total_na"
let zero = (dc1.worst_vdlow[0] + dc1.worst_vdhigh[0] + abs(dc1.worst_vdlow[0] - dc1.worst_vdhigh[0])) / 2
let zero_na = 1e9 * zero
echo "zero_na = $&zero_na"
let below = leak_vss_vdlow_minus
let below = (below + leak_vss_vdhigh_minus + abs(below - leak_vss_vdhigh_minus)) / 2
let below = (below + leak_vdd_vdlow_minus + abs(below - leak_vdd_vdlow_minus)) / 2
let below = (below + leak_vdd_vdhigh_minus + abs(below - leak_vdd_vdhigh_minus)) / 2
let below_na = 1e9 * vecmax(below)
echo "top_guard_below_na = $&below_na"
.endc
.end

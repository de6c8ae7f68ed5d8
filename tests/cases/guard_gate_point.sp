kt_guard by hand, ff, 1.32 V, 27 C: the OUT-side input PMOS with OUT at 0
* the test replaces @models@ and @netlist@ with the kit model folder and the kt_guard schematic
.lib @models@/cornerMOSlv.lib mos_ff
.lib @models@/cornerMOShv.lib mos_ff
.lib @models@/cornerRES.lib res_typ
.lib @models@/cornerCAP.lib cap_typ
.include @netlist@
.temp 27

vdd vdd 0 1.32
vss vss 0 0
vbias bias 0 1.32
vout out 0 0
vsense out in 0
ibias bias ibias 1u
xguard in guard ibias vdd vss kt_guard

.control
set num_threads=1
op
* oxide voltage of xipa at its source (the tail TP) and its drain (BN2), and the current out of OUT
let source_v = v(xguard.tp) - v(xguard.inp)
let drain_v = v(xguard.bn2) - v(xguard.inp)
let gate_pa = -1e12 * i(vsense)
echo "source_v = $&source_v"
echo "drain_v = $&drain_v"
echo "gate_pa = $&gate_pa"
.endc
.end

kt_rails by hand, tt, 1.2 V, 27 C: one rail diode at its branch current, and the gate load on each rail
* the test replaces @models@ and @netlist@ with the kit model folder and the kt_channel schematic
.lib @models@/cornerMOSlv.lib mos_tt
.include @netlist@
.temp 27

vdd vdd 0 1.2
vss vss 0 0

* one diode of a rail, well on its source, at the branch current 1 uA x 2 / 20 units
vdrain drain 0 0
ibranch vdd source 100n
xdiode drain drain source source sg13_lv_pmos w=1u l=3.6u ng=1

* gate load of VGH after an upward guard step: channels at VDD, VGH halfway through its swing
vgh_high vgh_high 0 dc 1.0 ac 1
xhigh0 vdd vdd vdd vgh_high vss vgh_high vss vss vdd vdd vss vdd vss kt_channel
xhigh1 vss vdd vdd vss vdd vss vgh_high vdd vss vss vdd vdd vss kt_channel
xhigh2 vss vdd vdd vss vdd vss vgh_high vdd vss vss vdd vdd vss kt_channel
xhigh3 vss vdd vdd vss vdd vss vgh_high vdd vss vss vdd vdd vss kt_channel
xhigh4 vss vdd vdd vss vdd vss vgh_high vdd vss vss vdd vdd vss kt_channel
xhigh5 vss vdd vdd vss vdd vss vgh_high vdd vss vss vdd vdd vss kt_channel
xhigh6 vss vdd vdd vss vdd vss vgh_high vdd vss vss vdd vdd vss kt_channel
xhigh7 vss vdd vdd vss vdd vss vgh_high vdd vss vss vdd vdd vss kt_channel

* gate load of VGL after a downward guard step: channels at VSS, VGL halfway through its swing
vgl_low vgl_low 0 dc 0.2 ac 1
vgh_low vgh_low 0 0.82
xlow0 vss vss vss vgh_low vgl_low vgh_low vgl_low vss vdd vdd vss vdd vss kt_channel
xlow1 vss vss vss vss vdd vgl_low vgh_low vdd vss vss vdd vdd vss kt_channel
xlow2 vss vss vss vss vdd vgl_low vgh_low vdd vss vss vdd vdd vss kt_channel
xlow3 vss vss vss vss vdd vgl_low vgh_low vdd vss vss vdd vdd vss kt_channel
xlow4 vss vss vss vss vdd vgl_low vgh_low vdd vss vss vdd vdd vss kt_channel
xlow5 vss vss vss vss vdd vgl_low vgh_low vdd vss vss vdd vdd vss kt_channel
xlow6 vss vss vss vss vdd vgl_low vgh_low vdd vss vss vdd vdd vss kt_channel
xlow7 vss vss vss vss vdd vgl_low vgh_low vdd vss vss vdd vdd vss kt_channel

.control
set num_threads=1
op
let vsg = v(source) - v(drain)
echo "diode_vsg_v = $&vsg"
ac lin 1 1meg 1meg
let high = 1e15 * abs(imag(i(vgh_high))) / (2 * pi * 1e6)
let low = 1e15 * abs(imag(i(vgl_low))) / (2 * pi * 1e6)
echo "gates_vgh_ff = $&high"
echo "gates_vgl_ff = $&low"
.endc
.end

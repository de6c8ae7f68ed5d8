kt_guard by hand, tt, 1.2 V, 27 C: gm of one unit of each matched pair with OUT near VSS and near VDD
* the test replaces @models@ and @netlist@ with the kit model folder and the kt_guard schematic
.lib @models@/cornerMOSlv.lib mos_tt
.lib @models@/cornerMOShv.lib mos_tt
.lib @models@/cornerRES.lib res_typ
.lib @models@/cornerCAP.lib cap_typ
.include @netlist@
.temp 27

vdd vdd 0 1.2
vss vss 0 0
vbias bias 0 1.2

* OUT at 0.05 V and at VDD - 0.05 V, no load
vlow low 0 0.05
ibias_low bias ibias_low 1u
xlow low guard_low ibias_low vdd vss kt_guard
vhigh high 0 1.15
ibias_high bias ibias_high 1u
xhigh high guard_high ibias_high vdd vss kt_guard

.control
set num_threads=1
op
let low_ip_gm = @n.xlow.xip.xa_1.nsg13_lv_pmos[gm]
let low_in_gm = @n.xlow.xin.xa_1.nsg13_hv_nmos[gm]
let low_top_gm = @n.xlow.xtop.xa_1.nsg13_lv_pmos[gm]
let low_bot_gm = @n.xlow.xbot.xa_1.nsg13_lv_nmos[gm]
let high_ip_gm = @n.xhigh.xip.xa_1.nsg13_lv_pmos[gm]
let high_in_gm = @n.xhigh.xin.xa_1.nsg13_hv_nmos[gm]
let high_top_gm = @n.xhigh.xtop.xa_1.nsg13_lv_pmos[gm]
let high_bot_gm = @n.xhigh.xbot.xa_1.nsg13_lv_nmos[gm]
echo "low_ip_gm = $&low_ip_gm"
echo "low_in_gm = $&low_in_gm"
echo "low_top_gm = $&low_top_gm"
echo "low_bot_gm = $&low_bot_gm"
echo "high_ip_gm = $&high_ip_gm"
echo "high_in_gm = $&high_in_gm"
echo "high_top_gm = $&high_top_gm"
echo "high_bot_gm = $&high_bot_gm"
.endc
.end

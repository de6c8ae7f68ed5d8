kt_channel schematic, on path with its input open, ff, 1.32 V, 27 C
* the test replaces @models@ and @netlist@ with the kit model folder and the schematic netlist,
* and @vd_rails@ with the largest Vd of kt_rails at ff and 27 C from the last signoff run
.lib @models@/cornerMOSlv.lib mos_ff
.include @netlist@
.temp 27

vdd vdd 0 1.32
vss vss 0 0

* OUT at 0 V: GUARD 2 mV above it, VGH = GUARD + 0.798 V, VGL clipped at VSS
vout_zero out_zero 0 0
vguard_zero guard_zero 0 2m
vgh_zero vgh_zero 0 0.8
xzero open_zero out_zero guard_zero vgh_zero vss vgh_zero vss vss vdd vdd vss vdd vss kt_channel

* OUT at 0 V with VGH from kt_rails: GUARD + the rails' Vd
vgh_rails vgh_rails 0 {2m + @vd_rails@}
vout_rails out_rails 0 0
xrails open_rails out_rails guard_zero vgh_rails vss vgh_rails vss vss vdd vdd vss vdd vss kt_channel

* OUT at VDD: GUARD clipped at VDD, VGL = VDD - 0.8 V, VGH clipped at VDD
vout_top out_top 0 1.32
vguard_top guard_top 0 1.32
vgl_top vgl_top 0 0.52
xtop open_top out_top guard_top vdd vgl_top vdd vgl_top vss vdd vdd vss vdd vss kt_channel

* seven off channels at OUT = 0 V, inputs at VDD, TG b off at VGL and VGH
vout_off out_off 0 0
xoff0 vdd out_off guard_zero vss vdd vss vgh_zero vdd vss vss vdd vdd vss kt_channel
xoff1 vdd out_off guard_zero vss vdd vss vgh_zero vdd vss vss vdd vdd vss kt_channel
xoff2 vdd out_off guard_zero vss vdd vss vgh_zero vdd vss vss vdd vdd vss kt_channel
xoff3 vdd out_off guard_zero vss vdd vss vgh_zero vdd vss vss vdd vdd vss kt_channel
xoff4 vdd out_off guard_zero vss vdd vss vgh_zero vdd vss vss vdd vdd vss kt_channel
xoff5 vdd out_off guard_zero vss vdd vss vgh_zero vdd vss vss vdd vdd vss kt_channel
xoff6 vdd out_off guard_zero vss vdd vss vgh_zero vdd vss vss vdd vdd vss kt_channel

.control
set num_threads=1
op
let zero_na = -1e9 * i(vout_zero)
let top_na = -1e9 * i(vout_top)
let off_na = -1e9 * i(vout_off)
let rails_na = -1e9 * i(vout_rails)
echo "on_path_rails_na = $&rails_na"
echo "on_path_zero_na = $&zero_na"
echo "on_path_top_na = $&top_na"
echo "off_seven_zero_na = $&off_na"
.endc
.end

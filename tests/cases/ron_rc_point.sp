kt_mux8 on-resistance of one channel over the input range, on an extracted stack
* the test fills the placeholders with the kit's model folder, the corner, the extracted netlist,
* a file of nodesets (empty, or the capacitance-only stack's operating point), the
* channel and the sweep. as in benches/ron.sp, GUARD follows the input at both signs of
* the guard error, each instance has its own kt_rails on 1 uA, the off inputs sit at VSS,
* and OUT is held 1 mV either side of the input, so Ron is read small-signal.
.lib @models@/cornerMOSlv.lib mos_@process@
.lib @models@/cornerMOShv.lib mos_@process@
.lib @models@/cornerRES.lib res_@res@
.lib @models@/cornerCAP.lib cap_@cap@
.lib @models@/cornerHBT.lib hbt_@hbt@
.lib @models@/cornerDIO.lib dio_@process@
.temp @temp@
.param vdd=@vdd@
.include @netlist@
.include @nodeset@

* the sparse solver had not found the resistive stack's operating point after 5 minutes at
* ss_hot, even from nodesets, and KLU finds none without them; KLU from the nodesets takes seconds
.options klu
.options rshunt=1e12

vdd vdd 0 {vdd}
vss vss 0 0
vin in 0 @first@
voffset offset 0 0
vchannel channel 0 @channel@

ba0 a0 0 v = v(vdd) * (floor((v(channel) + 0.5) / 1) - 2 * floor((v(channel) + 0.5) / 2))
ba1 a1 0 v = v(vdd) * (floor((v(channel) + 0.5) / 2) - 2 * floor((v(channel) + 0.5) / 4))
ba2 a2 0 v = v(vdd) * (floor((v(channel) + 0.5) / 4) - 2 * floor((v(channel) + 0.5) / 8))
bin0 in0 0 v = v(in) * (abs(v(channel) - 0) < 0.5)
bin1 in1 0 v = v(in) * (abs(v(channel) - 1) < 0.5)
bin2 in2 0 v = v(in) * (abs(v(channel) - 2) < 0.5)
bin3 in3 0 v = v(in) * (abs(v(channel) - 3) < 0.5)
bin4 in4 0 v = v(in) * (abs(v(channel) - 4) < 0.5)
bin5 in5 0 v = v(in) * (abs(v(channel) - 5) < 0.5)
bin6 in6 0 v = v(in) * (abs(v(channel) - 6) < 0.5)
bin7 in7 0 v = v(in) * (abs(v(channel) - 7) < 0.5)
bguard_plus guard_plus 0 v = max(0, min(v(vdd), v(in) + (2m + 48m*(v(in) > 0.1001)*(v(in) < v(vdd) - 0.1001))))
bguard_minus guard_minus 0 v = max(0, min(v(vdd), v(in) - (2m + 48m*(v(in) > 0.1001)*(v(in) < v(vdd) - 0.1001))))

* OUT of each instance, read through its own sense source
bout_plus out_plus 0 v = v(in) + v(offset)
vsense_plus out_plus pin_plus 0
bout_minus out_minus 0 v = v(in) + v(offset)
vsense_minus out_minus pin_minus 0

ibias_plus vdd ibias_plus 1u
xplus in0 in1 in2 in3 in4 in5 in6 in7 pin_plus guard_plus a0 a1 a2 vdd vgh_plus vgl_plus ibias_plus vdd vss kt_mux8
ibias_minus vdd ibias_minus 1u
xminus in0 in1 in2 in3 in4 in5 in6 in7 pin_minus guard_minus a0 a1 a2 vdd vgh_minus vgl_minus ibias_minus vdd vss kt_mux8

.control
set num_threads=1

* operating point at the first input, kept for the nodesets of another netlist
op
set filetype=ascii
write op.raw all

* input inside, offset outside. with the offset inside, KLU found no point at 0.9 V on one resistive
* extraction (CI of commit 635c6a0, singular matrix at pieces of IN6), after the step from 0.8 V at the
* other offset; with the input inside the same netlist ran through
dc vin @first@ @last@ @step@ voffset -1m 1m 2m
set wr_singlescale
set wr_vecnames
wrdata sweep.txt v(offset) v(in) i(vsense_plus) i(vsense_minus)
.endc
.end

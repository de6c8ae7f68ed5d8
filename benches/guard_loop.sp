kt_guard loop gain, Middlebrook's double injection at the feedback resistor
* written by benches/make_benches.py; edit that script, not this file
* run by benches/guard_loop.py, which writes kt_guard_open, a copy of the extracted kt_guard
* whose feedback resistor R fb takes its GUARD end from the extra port GF, and sets the load
* capacitances for the corner. the loop is broken there by a voltage source in series, for
* Tv = -v(GUARD)/v(GF), and by a current injected at the break, for Ti = -i(vx)/i(vz), the
* current into GUARD's side over the current into R fb, each in its own ac run. the script
* takes the loop gain as (Tv Ti - 1)/(Tv + Ti + 2). neither source carries DC, so the loop
* is closed at the operating point. six instances hold OUT at 0.05 V, VDD/2 and VDD - 0.05 V
* with GUARD sinking and sourcing the DC load of benches/guard.sp. a command bench receives
* kt_guard's netlist alone, so the stack's load is the small-signal capacitance of kt_rails,
* eight kt_channel and 0.1 pF of bus at 100 kHz (Guard buffer, Load), one value for each
* level of OUT. on the schematic with Middlebrook's method, that capacitance in place of the
* devices gave phase margins at most 0.8 degrees lower with OUT low or mid, and up to 3.8
* degrees lower at VDD - 0.05 V, where the rails' decoupling is seen through their diodes.

.options klu
.options rshunt=1e15
vdd vdd 0 {vdd}
vss vss 0 0
vbias bias 0 {vdd}
bload load 0 v = 2.6e-07*(abs(v(vdd) - 1.2) < 1m)*(abs(temper - (27)) < 0.5) + 1.06e-06*(abs(v(vdd) - 1.08) < 1m)*(abs(temper - (125)) < 0.5) + 1.84e-07*(abs(v(vdd) - 1.32) < 1m)*(abs(temper - (-40)) < 0.5) + 1.056e-06*(abs(v(vdd) - 1.32) < 1m)*(abs(temper - (27)) < 0.5)
vout_low_sink out_low_sink 0 0.05
ibias_low_sink bias ibias_low_sink 1u
xlow_sink out_low_sink guard_low_sink ibias_low_sink vdd vss gf_low_sink kt_guard_open
vx_low_sink guard_low_sink inject_low_sink 0
iz_low_sink 0 inject_low_sink dc 0 ac 0
vz_low_sink inject_low_sink gf_low_sink dc 0 ac 1
cload_low_sink guard_low_sink vss {cload_low}
bload_low_sink guard_low_sink 0 i = 1 * v(load)
vout_low_source out_low_source 0 0.05
ibias_low_source bias ibias_low_source 1u
xlow_source out_low_source guard_low_source ibias_low_source vdd vss gf_low_source kt_guard_open
vx_low_source guard_low_source inject_low_source 0
iz_low_source 0 inject_low_source dc 0 ac 0
vz_low_source inject_low_source gf_low_source dc 0 ac 1
cload_low_source guard_low_source vss {cload_low}
bload_low_source guard_low_source 0 i = -1 * v(load)
vout_mid_sink out_mid_sink 0 {vdd/2}
ibias_mid_sink bias ibias_mid_sink 1u
xmid_sink out_mid_sink guard_mid_sink ibias_mid_sink vdd vss gf_mid_sink kt_guard_open
vx_mid_sink guard_mid_sink inject_mid_sink 0
iz_mid_sink 0 inject_mid_sink dc 0 ac 0
vz_mid_sink inject_mid_sink gf_mid_sink dc 0 ac 1
cload_mid_sink guard_mid_sink vss {cload_mid}
bload_mid_sink guard_mid_sink 0 i = 1 * v(load)
vout_mid_source out_mid_source 0 {vdd/2}
ibias_mid_source bias ibias_mid_source 1u
xmid_source out_mid_source guard_mid_source ibias_mid_source vdd vss gf_mid_source kt_guard_open
vx_mid_source guard_mid_source inject_mid_source 0
iz_mid_source 0 inject_mid_source dc 0 ac 0
vz_mid_source inject_mid_source gf_mid_source dc 0 ac 1
cload_mid_source guard_mid_source vss {cload_mid}
bload_mid_source guard_mid_source 0 i = -1 * v(load)
vout_high_sink out_high_sink 0 {vdd-0.05}
ibias_high_sink bias ibias_high_sink 1u
xhigh_sink out_high_sink guard_high_sink ibias_high_sink vdd vss gf_high_sink kt_guard_open
vx_high_sink guard_high_sink inject_high_sink 0
iz_high_sink 0 inject_high_sink dc 0 ac 0
vz_high_sink inject_high_sink gf_high_sink dc 0 ac 1
cload_high_sink guard_high_sink vss {cload_high}
bload_high_sink guard_high_sink 0 i = 1 * v(load)
vout_high_source out_high_source 0 {vdd-0.05}
ibias_high_source bias ibias_high_source 1u
xhigh_source out_high_source guard_high_source ibias_high_source vdd vss gf_high_source kt_guard_open
vx_high_source guard_high_source inject_high_source 0
iz_high_source 0 inject_high_source dc 0 ac 0
vz_high_source inject_high_source gf_high_source dc 0 ac 1
cload_high_source guard_high_source vss {cload_high}
bload_high_source guard_high_source 0 i = -1 * v(load)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 20 10 100meg
wrdata voltage.txt v(guard_low_sink) v(gf_low_sink) v(guard_low_source) v(gf_low_source) v(guard_mid_sink) v(gf_mid_sink) v(guard_mid_source) v(gf_mid_source) v(guard_high_sink) v(gf_high_sink) v(guard_high_source) v(gf_high_source)
alter @vz_low_sink[acmag] = 0
alter @iz_low_sink[acmag] = 1
alter @vz_low_source[acmag] = 0
alter @iz_low_source[acmag] = 1
alter @vz_mid_sink[acmag] = 0
alter @iz_mid_sink[acmag] = 1
alter @vz_mid_source[acmag] = 0
alter @iz_mid_source[acmag] = 1
alter @vz_high_sink[acmag] = 0
alter @iz_high_sink[acmag] = 1
alter @vz_high_source[acmag] = 0
alter @iz_high_source[acmag] = 1
ac dec 20 10 100meg
wrdata current.txt i(vx_low_sink) i(vz_low_sink) i(vx_low_source) i(vz_low_source) i(vx_mid_sink) i(vz_mid_sink) i(vx_mid_source) i(vz_mid_source) i(vx_high_sink) i(vz_high_sink) i(vx_high_source) i(vz_high_source)
.endc
.end

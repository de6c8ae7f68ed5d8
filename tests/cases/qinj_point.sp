charge injection of TG b opening, a second simulation: tt, 1.2 V, 27 C, input at VDD/2, 1 pF on OUT
* the test replaces @models@ and @netlist@ with the kit model folder and the kt_channel schematic,
* and TG b's sizes from the specification
.lib @models@/cornerMOSlv.lib mos_tt
.include @netlist@
.temp 27

vss vss 0 0
vin in 0 0.6
vguard guard 0 0.6

* both rails clip at VDD/2, since Vd exceeds 0.6 V at tt
vgh vgh 0 1.2
vgl vgl 0 0

* TG a on, TG b opening with edges of 100 ps, seven off TG b on OUT. TG b's two devices are
* written out with pre_layout=0, as the extraction writes them, so that their overlap is the
* extracted one
xa in mid vgh vgl guard vss kt_tgate
xbn mid cb out vss sg13_lv_nmos w=@wn@u l=@ln@u ng=@fingers_n@ pre_layout=0
xbp mid cbn out guard sg13_lv_pmos w=@wp@u l=@lp@u ng=@fingers_p@ pre_layout=0
vcb cb 0 pwl(0 1.2 1n 1.2 1.1n 0)
vcbn cbn 0 pwl(0 0 1n 0 1.1n 1.2)
xoff1 guard out vgl vgh guard vss kt_tgate_b
xoff2 guard out vgl vgh guard vss kt_tgate_b
xoff3 guard out vgl vgh guard vss kt_tgate_b
xoff4 guard out vgl vgh guard vss kt_tgate_b
xoff5 guard out vgl vgh guard vss kt_tgate_b
xoff6 guard out vgl vgh guard vss kt_tgate_b
xoff7 guard out vgl vgh guard vss kt_tgate_b
cout out 0 1p

.control
set num_threads=1
tran 1p 20n
meas tran before find v(out) at=0.9n
meas tran after find v(out) at=15n
let step_fc = 1e3 * (after - before)
echo "step_fc = $&step_fc"
.endc
.end

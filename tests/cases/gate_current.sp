gate current of one on switch NMOS with its channel at 0 V, tt, 1.2 V, 27 C
* the test replaces @models@ with the kit model folder
.lib @models@/cornerMOSlv.lib mos_tt
.temp 27

vgate gate 0 1.2
vdrain drain 0 0
vsource source 0 0
xn drain gate source 0 sg13_lv_nmos w=6u l=0.13u ng=2

.control
set num_threads=1
op
let gate_na = 1e9 * i(vgate)
echo "gate_na = $&gate_na"
.endc
.end

#!/bin/bash
# NMOS width of the T-switch against the on gates' tunnelling current (ff, 1.32 V, 27 C, OUT at 0 V)
# and the worst on-resistance (ss_hot, 0 to 1.2 V); PMOS 12 um in four fingers throughout
set -euo pipefail
[ -n "${PDK_ROOT:-}" ] || { echo "PDK_ROOT is not set"; exit 1; }
export PDK=ihp-sg13g2
work=$(mktemp -d)
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
cd "$work"

run() { ngspice -b "$1" > "$1.log" 2>&1; grep '^report' "$1.log" || { echo "study $1 failed"; exit 1; }; }

for width in 6 4 3 2 1.5; do
  fingers=$(python3 -c "import math; print(max(1, math.ceil($width / 3 - 1e-9)))")
  cat > gate.sp <<DECK
gate current of the two on NMOS of a selected channel
.lib cornerMOSlv.lib mos_ff
vgate gate 0 1.32
vout out 0 0
xa open gate mid 0 sg13_lv_nmos w=${width}u l=0.13u ng=$fingers
xb mid gate out 0 sg13_lv_nmos w=${width}u l=0.13u ng=$fingers
.control
set num_threads=1
option temp=27
op
echo "report tunnelling ff_27 nmos_w=${width}u out_a=\$&i(vout)"
.endc
.end
DECK
  run gate.sp

  cat > ron.sp <<DECK
worst on-resistance of the T-switch
.lib cornerMOSlv.lib mos_ss
vdd vdd 0 1.08
vin in 0 0
vdelta out in 1m
xn1 in vdd mid 0 sg13_lv_nmos w=${width}u l=0.13u ng=$fingers
xp1 in 0 mid vdd sg13_lv_pmos w=12u l=0.13u ng=4
xn2 mid vdd out 0 sg13_lv_nmos w=${width}u l=0.13u ng=$fingers
xp2 mid 0 out vdd sg13_lv_pmos w=12u l=0.13u ng=4
.control
set num_threads=1
option temp=125
dc vin 0 1.2 0.05
let worst = vecmax(1m / abs(i(vdelta)))
echo "report ron ss_hot nmos_w=${width}u worst_ohm=\$&worst"
.endc
.end
DECK
  run ron.sp
done
rm -rf "$work"

#!/bin/bash
# finger count of the 6/12 um T-switch against on-resistance (ss_hot) and guarded leakage (ff, 27 C)
set -euo pipefail
[ -n "${PDK_ROOT:-}" ] || { echo "PDK_ROOT is not set"; exit 1; }
export PDK=ihp-sg13g2
work=$(mktemp -d)
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/"
cd "$work"

run() { ngspice -b "$1" > "$1.log" 2>&1; grep '^report' "$1.log" || { echo "study $1 failed"; exit 1; }; }

for fingers in 1 2 4; do
  cat > ron.sp <<DECK
on-resistance against finger count
.lib cornerMOSlv.lib mos_ss
vdd vdd 0 1.08
vin in 0 0
vdelta out in 1m
xn1 in vdd mid 0 sg13_lv_nmos w=6u l=0.13u ng=$fingers
xp1 in 0 mid vdd sg13_lv_pmos w=12u l=0.13u ng=4
xn2 mid vdd out 0 sg13_lv_nmos w=6u l=0.13u ng=$fingers
xp2 mid 0 out vdd sg13_lv_pmos w=12u l=0.13u ng=4
.control
set num_threads=1
option temp=125
dc vin 0 1.2 0.05
let worst = vecmax(1m / abs(i(vdelta)))
echo "report ron ss_hot nmos_fingers=$fingers worst_ohm=\$&worst"
.endc
.end
DECK
  run ron.sp

  cat > leak.sp <<DECK
guarded leakage against finger count
.lib cornerMOSlv.lib mos_ff
vdd vdd 0 1.32
vin in 0 1.32
vguard mid 0 2m
vout out 0 0
xn1 in 0 mid 0 sg13_lv_nmos w=6u l=0.13u ng=$fingers
xp1 in vdd mid vdd sg13_lv_pmos w=12u l=0.13u ng=4
xn2 mid 0 out 0 sg13_lv_nmos w=6u l=0.13u ng=$fingers
xp2 mid vdd out vdd sg13_lv_pmos w=12u l=0.13u ng=4
.control
set num_threads=1
option temp=27
op
echo "report leakage ff_27 nmos_fingers=$fingers out0_a=\$&i(vout)"
.endc
.end
DECK
  run leak.sp
done
rm -rf "$work"

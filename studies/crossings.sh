#!/bin/bash
# the channel, stack and gate-rail benches once at the crossings that the specification's ranges allow,
# on the extracted netlists of the last signoff run (build/signoff/obs8/spec/BENCH/tt)
set -euo pipefail
[ -n "${PDK_ROOT:-}" ] || { echo "PDK_ROOT is not set"; exit 1; }
export PDK=ihp-sg13g2
root=$(cd "$(dirname "$0")/.." && pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
work=$(mktemp -d)
echo "# written by studies/crossings.sh (ngspice, kit models, extracted netlists of the last signoff run at commit $(git -C "$root" rev-parse --short HEAD); kt_channel with bench sources for GUARD, VGH and VGL, kt_mux8 on its own kt_rails with a bench source for GUARD)"

# name, MOS corner, supply, temperature, passive corner
crossings="ss_cold mos_ss 1.08 -40 wcs
ff_hot_low mos_ff 1.08 125 bcs
ss_hot_bcs mos_ss 1.08 125 bcs
ff_cold_wcs mos_ff 1.32 -40 wcs"

for bench in channel ron rails; do
  source_folder=$root/build/signoff/obs8/spec/$bench/tt
  [ -f "$source_folder/run.sp" ] && [ -f "$source_folder/cells.spice" ] || { echo "no signoff run of $bench; run signoff first"; exit 1; }
  while read -r name mos vdd temp passive; do
    folder=$work/$bench/$name
    mkdir -p "$folder"
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$source_folder/cells.spice" "$folder/"
    sed -e "s|cornerMOSlv.lib mos_tt|cornerMOSlv.lib $mos|; s|cornerMOShv.lib mos_tt|cornerMOShv.lib $mos|" \
        -e "s|cornerRES.lib res_typ|cornerRES.lib res_$passive|; s|cornerCAP.lib cap_typ|cornerCAP.lib cap_$passive|" \
        -e "s|cornerHBT.lib hbt_typ|cornerHBT.lib hbt_$passive|" \
        -e "s|^\.temp 27$|.temp $temp|; s|^\.param vdd=1.2$|.param vdd=$vdd|" "$source_folder/run.sp" > "$folder/run.sp"
    grep -q "cornerMOSlv.lib $mos" "$folder/run.sp" && grep -q "^.temp $temp$" "$folder/run.sp" && grep -q "^.param vdd=$vdd$" "$folder/run.sp" \
      || { echo "could not set the crossing $name in $bench"; exit 1; }
    (cd "$folder" && ngspice -b run.sp > run.log 2>&1) || { echo "ngspice failed on $bench at $name"; exit 1; }
    grep -q -i "^error" "$folder/run.log" && { echo "ngspice error on $bench at $name"; exit 1; }
    grep -E '^[a-z_0-9]+ = ' "$folder/run.log" | grep -v -E '^channel[0-9]|_final = |_before = ' | sed "s|^|report $bench $name vdd=$vdd temp=$temp passives=$passive |"
  done <<< "$crossings"
done
rm -rf "$work"

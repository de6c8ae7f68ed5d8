#!/bin/bash
# supply current of the extracted kt_guard alone, IBIAS excluded, with OUT near VSS, at VDD/2 and
# near VDD, at the specification's three corners and at ff, 1.32 V and 27 C. reads the extracted
# netlist of a signoff run of the guard bench (build/signoff/obs8/spec/guard/tt/cells.spice, or
# the folder given as the first argument); 1 uA into IBIAS from its own source, GUARD on 1 TOhm
set -euo pipefail
[ -n "${PDK_ROOT:-}" ] || { echo "PDK_ROOT is not set"; exit 1; }
export PDK=ihp-sg13g2
root=$(cd "$(dirname "$0")/.." && pwd)
source_folder=${1:-$root/build/signoff/obs8/spec/guard/tt}
[ -f "$source_folder/cells.spice" ] || { echo "no extracted kt_guard in $source_folder; run signoff first"; exit 1; }
grep -q -i "^\.subckt kt_guard " "$source_folder/cells.spice" || { echo "$source_folder/cells.spice holds no kt_guard"; exit 1; }
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
echo "# written by studies/guard_supply.sh (ngspice, kit models, the extracted kt_guard of a signoff run of the guard bench on the tree of commit $(git -C "$root" rev-parse --short HEAD))"
echo "# current from VDD besides IBIAS (uA), 1 uA into IBIAS, GUARD on 1 TOhm, OUT from an ideal source"

# name, MOS corner, passive corner, supply, temperature
corners="tt tt typ 1.2 27
ss_hot ss wcs 1.08 125
ff_cold ff bcs 1.32 -40
ff_27 ff bcs 1.32 27"
printf '%-8s %9s %9s %9s\n' corner out_low out_mid out_high
while read -r name mos passive vdd temp; do
  folder=$work/$name
  mkdir -p "$folder"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$source_folder/cells.spice" "$folder/"
  cat > "$folder/run.sp" <<DECK
kt_guard supply current
.lib $models/cornerMOSlv.lib mos_$mos
.lib $models/cornerMOShv.lib mos_$mos
.lib $models/cornerRES.lib res_$passive
.lib $models/cornerCAP.lib cap_$passive
.temp $temp
.include cells.spice
.options klu
vdd vdd 0 $vdd
vbias bias 0 $vdd
ibias bias ibias 1u
vout out 0 0.05
rguard guard 0 1e12
xguard out guard ibias vdd 0 kt_guard
.control
set num_threads=1
op
let supply = -1e6 * i(vdd)
echo "supply low \$&supply"
alter vout = $vdd / 2
op
let supply = -1e6 * i(vdd)
echo "supply mid \$&supply"
alter vout = $vdd - 0.05
op
let supply = -1e6 * i(vdd)
echo "supply high \$&supply"
.endc
.end
DECK
  (cd "$folder" && ngspice -b run.sp > run.log 2>&1) || { echo "ngspice failed at $name"; tail -5 "$folder/run.log"; exit 1; }
  grep -q -i "^error" "$folder/run.log" && { echo "ngspice error at $name"; exit 1; }
  values=()
  for level in low mid high; do
    line=$(grep "^supply $level " "$folder/run.log") || { echo "no supply line for OUT $level at $name"; exit 1; }
    set -- $line
    [ $# -eq 3 ] || { echo "garbled supply line at $name: $line"; exit 1; }
    values+=("$3")
  done
  printf '%-8s %9.3f %9.3f %9.3f\n' "$name" "${values[@]}"
done <<< "$corners"

#!/bin/bash
# the channel, stack, gate-rail and turn-on benches once at the crossings that the specification's ranges allow,
# on the extracted netlists of a signoff run (RUN/spec/BENCH/*, the first run folder of each bench; the turn-on
# bench runs with IBIAS 10 % low)
set -euo pipefail
[ -n "${PDK_ROOT:-}" ] || { echo "PDK_ROOT is not set"; exit 1; }
export PDK=ihp-sg13g2
root=$(cd "$(dirname "$0")/.." && pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
work=$(mktemp -d)
echo "# written by studies/crossings.sh (ngspice, kit models, extracted netlists of the signoff run in ${RUN:-build/signoff/obs8}, tree of commit $(git -C "$root" rev-parse --short HEAD)$(git -C "$root" diff --quiet HEAD -- kirtile specs || echo " with uncommitted changes to kirtile or specs"); kt_channel with bench sources for GUARD, VGH and VGL, kt_mux8 on its own kt_rails and decoder with a bench source for GUARD, the turn-on bench with IBIAS 10 % low${TURN_ON_END:+, its run ending at $TURN_ON_END s})"

# name, MOS corner, supply, temperature, passive corner
crossings="ss_cold mos_ss 1.08 -40 wcs
ff_hot_low mos_ff 1.08 125 bcs
ff_hot mos_ff 1.32 125 bcs
ss_hot_bcs mos_ss 1.08 125 bcs
ff_cold_wcs mos_ff 1.32 -40 wcs"

# one run: bench, crossing; writes its folder's run.log and status
run() {
  local bench=$1 name=$2 mos=$3 vdd=$4 temp=$5 passive=$6
  local source_folder folder=$work/$1/$2
  source_folder=$(source_of "$bench")
  mkdir -p "$folder"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$source_folder/cells.spice" "$folder/"
  sed -e "s|cornerMOSlv.lib mos_[a-z]*|cornerMOSlv.lib $mos|; s|cornerMOShv.lib mos_[a-z]*|cornerMOShv.lib $mos|" \
      -e "s|cornerRES.lib res_[a-z]*|cornerRES.lib res_$passive|; s|cornerCAP.lib cap_[a-z]*|cornerCAP.lib cap_$passive|" \
      -e "s|cornerHBT.lib hbt_[a-z]*|cornerHBT.lib hbt_$passive|; s|cornerDIO.lib dio_[a-z]*|cornerDIO.lib dio_${mos#mos_}|" \
      -e "s|^\.temp .*$|.temp $temp|; s|^\.param vdd=.*$|.param vdd=$vdd|" "$source_folder/run.sp" > "$folder/run.sp"
  # TURN_ON_END (seconds) moves the end of the turn-on bench's run, and the end of its reading windows with it,
  # so that a timer that ends after the bench's 9 us is still timed
  if [ "$bench" = turn_on ] && [ -n "${TURN_ON_END:-}" ]; then
    local end
    end=$(sed -n 's|^tran 10n \([0-9.e+-]*\)$|\1|p' "$folder/run.sp")
    [ -n "$end" ] || { echo "no end of run in $bench" > "$folder/status"; return; }
    sed -i "s|${end//./\\.}|$TURN_ON_END|g" "$folder/run.sp"
    grep -q "^tran 10n $TURN_ON_END$" "$folder/run.sp" || { echo "could not move the end of $bench" > "$folder/status"; return; }
  fi
  if ! { grep -q "cornerMOSlv.lib $mos" "$folder/run.sp" && grep -q "^.temp $temp$" "$folder/run.sp" && grep -q "^.param vdd=$vdd$" "$folder/run.sp"; }; then
    echo "could not set the crossing $name in $bench" > "$folder/status"; return
  fi
  if ! (cd "$folder" && ngspice -b run.sp > run.log 2>&1); then echo "ngspice failed on $bench at $name" > "$folder/status"; return; fi
  if grep -q -i "^error" "$folder/run.log"; then echo "ngspice error on $bench at $name" > "$folder/status"; return; fi
  echo ok > "$folder/status"
}

# the first run folder of a bench that holds a deck and its netlists, under RUN (a signoff run's
# folder: build/signoff/obs8 after signoff run, build/signoff/obs8.sim.BENCHES after signoff sim)
run_folder=${RUN:-$root/build/signoff/obs8}
source_of() {
  local found
  for found in "$run_folder"/spec/$1/*/; do
    [ -f "$found/run.sp" ] && [ -f "$found/cells.spice" ] && { echo "${found%/}"; return; }
  done
}

# BENCHES names a subset, for a rerun of the benches whose cells changed
benches=${BENCHES:-channel ron rails turn_on}
for bench in $benches; do
  case $bench in channel|ron|rails|turn_on) ;; *) echo "unknown bench $bench"; exit 1 ;; esac
done
for bench in $benches; do
  [ -n "$(source_of "$bench")" ] || { echo "no signoff run of $bench; run signoff first"; exit 1; }
done
# CROSSINGS names a subset of the crossings by name
if [ -n "${CROSSINGS:-}" ]; then
  crossings=$(while read -r line; do for name in $CROSSINGS; do if [ "${line%% *}" = "$name" ]; then echo "$line"; fi; done; done <<< "$crossings")
  [ -n "$crossings" ] || { echo "no crossing named $CROSSINGS"; exit 1; }
fi
# every run in the background, JOBS at a time (one ngspice thread each)
for bench in $benches; do
  while read -r name mos vdd temp passive; do
    while [ "$(jobs -r | wc -l)" -ge "${JOBS:-4}" ]; do sleep 1; done
    run "$bench" "$name" "$mos" "$vdd" "$temp" "$passive" &
  done <<< "$crossings"
done
wait
for bench in $benches; do
  while read -r name mos vdd temp passive; do
    folder=$work/$bench/$name
    status=$(cat "$folder/status" 2>/dev/null || echo "no status from $bench at $name")
    [ "$status" = ok ] || { echo "$status"; exit 1; }
    grep -E '^[a-z_0-9]+ = ' "$folder/run.log" | grep -v -E '^channel[0-9]|_final = |_before = ' | sed "s|^|report $bench $name vdd=$vdd temp=$temp passives=$passive |"
  done <<< "$crossings"
done
rm -rf "$work"

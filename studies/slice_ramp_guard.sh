#!/bin/sh
# runs studies/slice_ramp_guard.py in its variants and writes studies/slice_ramp_guard.txt:
# the chain length against kt_guard's bias as drawn, then three probes, then the response near VSS.
# JOBS sets the ngspice runs at once (one thread each)
set -e
cd "$(dirname "$0")/.."
jobs=${JOBS:-8}
study=".venv/bin/python studies/slice_ramp_guard.py --jobs $jobs --end 40e-6"
out=studies/slice_ramp_guard.txt
{
    echo "## kt_guard as drawn, its IBIAS at 1, 2 and 4 uA"
    $study --series 4,8,16 --ibias 1,2,4
    echo
    echo "## probe: thick-oxide input pair on the VSS side (kt_guard_pair_ip as type p_hv)"
    $study --series 4,8 --ibias 1,4 --pairs kt_guard_pair_ip:p_hv
    echo
    echo "## design attempt four of studies/guard_attempts.py: the VSS-side pair thick-oxide, bias mirror ratio 3"
    $study --series 4,8,16 --ibias 1 --pairs kt_guard_pair_ip:p_hv --mirrors kt_guard_mirror_n:3
    echo
    echo "## design attempt five of studies/guard_attempts.py: attempt four with the VSS-side pair 8/40 um and 16 x 16 um Miller capacitors"
    $study --series 4,8,16 --ibias 1 --pairs kt_guard_pair_ip:p_hv --mirrors kt_guard_mirror_n:3 --guard pair_p:8/40/2,cc:16/16
    echo
    echo "## probe: gate rails that draw nothing from GUARD"
    $study --series 4,8 --ibias 1 --rails ideal
    echo
    echo "## probe: kt_guard senses OUT plus 1 mV"
    $study --series 4,8 --ibias 1 --offset 1e-3
    echo
    echo "## kt_guard's input and supply current by its IBIAS"
    $study --input --ibias 1,2,4
    $study --input --ibias 1,4 --pairs kt_guard_pair_ip:p_hv
    $study --input --ibias 1 --pairs kt_guard_pair_ip:p_hv --mirrors kt_guard_mirror_n:3
    echo
    echo "## closed-loop response near VSS"
    $study --ac
    $study --ac --pairs kt_guard_pair_ip:p_hv --mirrors kt_guard_mirror_n:3
    $study --ac --pairs kt_guard_pair_ip:p_hv --mirrors kt_guard_mirror_n:3 --guard pair_p:8/40/2,cc:16/16
    echo
    echo "## a small step of OUT near VSS and at VDD/2"
    $study --step
} > "$out"

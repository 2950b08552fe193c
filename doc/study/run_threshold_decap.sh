#!/usr/bin/env bash
# Runs threshold_decap.sp at tt_27 and at the cold corners' lowest threshold, and prints decap_pf.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
for point in tt:27:0.40 ss:0:0.355 sf:0:0.355 fs:0:0.355 ff:0:0.355; do
    IFS=: read -r corner temp vth <<< "$point"
    sed -e "s|{kit}|$PDK_ROOT|; s|{corner}|$corner|; s|{temp}|$temp|; s|{vth}|$vth|" "$here/threshold_decap.sp" > "$work/deck.sp"
    result=$(cd "$work" && ngspice -b deck.sp 2>&1 | grep 'decap_pf =') || { echo "$corner: ngspice gave no decap_pf" >&2; exit 1; }
    echo "${corner}_${temp} at $vth V: $result"
done

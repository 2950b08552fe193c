#!/usr/bin/env bash
# Runs core_startup.sp on build/spice/rosc_core.spice (make views) at the cold corners with
# 1.62 V and at tt_27 with 1.8 V, and prints PBIAS over time.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
netlist=$(cd "$here/../.." && pwd)/build/spice/rosc_core.spice
[ -f "$netlist" ] || { echo "no $netlist: run make views" >&2; exit 1; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
for point in tt:27:1.8 ss:0:1.62 sf:0:1.62 fs:0:1.62 ff:0:1.62; do
    IFS=: read -r corner temp vdd <<< "$point"
    sed -e "s|{kit}|$PDK_ROOT|; s|{corner}|$corner|; s|{temp}|$temp|; s|{netlist}|$netlist|; s|{vdd}|$vdd|g" "$here/core_startup.sp" > "$work/deck.sp"
    result=$(cd "$work" && ngspice -b deck.sp 2>&1 | grep -E '^pbias_[0-9]+ms' | awk '{printf "%s=%.3f ", $1, $3}')
    [ -n "$result" ] || { echo "$corner: ngspice gave no PBIAS" >&2; exit 1; }
    echo "${corner}_${temp} ${vdd} V: $result"
done

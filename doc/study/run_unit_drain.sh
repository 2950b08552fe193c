#!/usr/bin/env bash
# Runs unit_drain.sp at the five corners of the primitive library and prints change_pct.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
for point in tt:27 ss:0 ff:60 sf:27 fs:27; do
    corner=${point%%:*}
    temp=${point##*:}
    sed -e "s|{kit}|$PDK_ROOT|; s|{corner}|$corner|; s|{temp}|$temp|" "$here/unit_drain.sp" > "$work/deck.sp"
    result=$(cd "$work" && ngspice -b deck.sp 2>&1 | grep 'change_pct =') || { echo "$corner: ngspice gave no change_pct" >&2; exit 1; }
    echo "${corner}_${temp} $result"
done

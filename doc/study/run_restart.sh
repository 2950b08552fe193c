#!/bin/bash
# The tile restarted from 116 starts at every bound corner and both passive extremes at 1.8 V,
# and after EN low at ss_0 and ff_60 with 1.62 and 1.98 V; the tables of its edges.
# Usage: run_restart.sh "the run's name" [jobs]
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/restart
rm -rf "$out"
mkdir -p "$out"
corners=(tt_27 tt_0 tt_60 ss_0 ss_60 ff_0 ff_60 sf_0 sf_60 fs_0 fs_60 rc_low_27 rc_high_27)
supplies=(ss_0@1.62 ss_0@1.98 ff_60@1.62 ff_60@1.98)
jobs=${2:-8}
signoff sim doc/study/restart.toml restart --corner "$(IFS=,; echo "${corners[*]}")" --at start="$(seq -s, 1 116)" -j "$jobs" --out "$out/corners" > "$out/corners.txt"
signoff sim doc/study/restart.toml restart --corner ss_0,ff_60 --at start="$(seq -s, 97 116)" --at vdd=1.62,1.98 -j "$jobs" --out "$out/supplies" > "$out/supplies.txt"
python3 doc/study/restart_table.py "$1" "$out/corners/spec/restart" 1-116 "${corners[@]}"
echo
echo "## At 1.62 and 1.98 V"
echo
python3 doc/study/restart_table.py "$1" "$out/supplies/spec/restart" 97-116 "${supplies[@]}" | tail -n +3

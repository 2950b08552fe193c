#!/bin/bash
# The tile restarted at 1.8 V after EN low at every bound corner and both passive extremes, from
# every set state at tt_27, tt_0, tt_60 and ss_0, and after EN low at ss_0 and ff_60 with 1.62
# and 1.98 V; the tables of its edges.
# Usage: run_restart.sh "the run's name" [jobs]
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/restart
rm -rf "$out"
mkdir -p "$out"
corners=(tt_27 tt_0 tt_60 ss_0 ss_60 ff_0 ff_60 sf_0 sf_60 fs_0 fs_60 rc_low_27 rc_high_27)
states=(tt_27 tt_0 tt_60 ss_0)
supplies=(ss_0@1.62 ss_0@1.98 ff_60@1.62 ff_60@1.98)
jobs=${2:-8}
join() { local IFS=,; echo "$*"; }
signoff sim doc/study/restart.toml restart --corner "$(join "${corners[@]}")" --at start="$(seq -s, 97 116)" -j "$jobs" --out "$out/enable" > "$out/enable.txt"
signoff sim doc/study/restart.toml restart --corner "$(join "${states[@]}")" --at start="$(seq -s, 1 96)" -j "$jobs" --out "$out/states" > "$out/states.txt"
signoff sim doc/study/restart.toml restart --corner ss_0,ff_60 --at start="$(seq -s, 97 116)" --at vdd=1.62,1.98 -j "$jobs" --out "$out/supplies" > "$out/supplies.txt"
python3 doc/study/restart_table.py "$1" "$out/enable/spec/restart" 97-116 "${corners[@]}"
echo
python3 doc/study/restart_table.py "$1" "$out/states/spec/restart" 1-96 "${states[@]}" | tail -n +3
echo
python3 doc/study/restart_table.py "$1" "$out/supplies/spec/restart" 97-116 "${supplies[@]}" | tail -n +3 | sed 's/^## After EN low$/## After EN low at 1.62 and 1.98 V/'

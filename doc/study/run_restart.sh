#!/bin/bash
# The tile restarted from 26 starting states at tt_27 and ss_0, and the table of its edges.
# Usage: run_restart.sh "the run's name" [jobs]
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/restart
rm -rf "$out"
mkdir -p "$out"
starts=$(seq -s, 1 26)
signoff sim doc/study/restart.toml restart --corner tt_27,ss_0 --at start="$starts" -j "${2:-8}" --out "$out/sim" > "$out/sim.txt"
python3 doc/study/restart_table.py "$1" "$out/sim/spec/restart" tt_27 ss_0

#!/bin/bash
# The restarts that failed before the start hold and the two-phase toggle, and design review
# finding 20's case, run as make restart runs them and held to its check.
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/restart_check
rm -rf "$out"
mkdir -p "$out"
# EN low for 3 us and for 1 ms in the first ramp, at ss_0
signoff sim doc/study/restart.toml restart --corner ss_0 --at start=101,109 -j 2 --out "$out/ss_0" > "$out/ss_0.txt"
# EN low for 1 us in a ramp and in a reset with OUT high, at ss_0 with 1.62 V
signoff sim doc/study/restart.toml restart --corner ss_0 --at start=98,100 --at vdd=1.62 -j 2 --out "$out/ss_0_1.62" > "$out/ss_0_1.62.txt"
python3 doc/study/restart_table.py --check "make test" "$out/ss_0/spec/restart" 101,109 ss_0
python3 doc/study/restart_table.py --check "make test" "$out/ss_0_1.62/spec/restart" 98,100 ss_0@1.62

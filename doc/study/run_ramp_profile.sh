#!/bin/bash
# Profile of the codes bench at tt_27 as sign-off runs it: Newton iterations by event of a ramp.
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/ramp_profile
rm -rf "$out"
signoff sim signoff/rosc.toml codes --corner tt_27 -j 1 --out "$out/sim" > "$out.sim.txt"
python3 doc/study/ramp_profile.py "$out/sim/spec/codes/tt_27/run.sp" "$out/sim/spice/.spiceinit" "$out/work"

#!/bin/bash
# Eight copies each of the tt_27 codes deck and of Monte Carlo sample 1, started at once.
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/repeatability
rm -rf "$out"
mkdir -p "$out"
signoff sim signoff/rosc.toml codes --corner tt_27 -j 1 --out "$out/codes" > "$out/codes.txt"
signoff sim signoff/rosc.toml mc --corner tt_27 --samples 2 -j 2 --out "$out/mc" > "$out/mc.txt"
python3 doc/study/repeatability.py "$out/codes/spice/.spiceinit" 8 "$out/work" "$out/codes/spec/codes/tt_27" "$out/mc/spec/mc/tt_27_sample_1"

#!/bin/bash
# The reset switch's time constant on C_T (30.15 pF) and its off leakage at four corners.
set -euo pipefail
cd "$(dirname "$0")"
lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
dir=$(mktemp -d)
for corner in "ss 0 1.62" "ss 0 1.8" "tt 27 1.8" "ff 60 1.98"; do
    set -- $corner
    sed "s|SECTION_LINE|$lib $1|; s|TEMPERATURE|$2|; s|GATE_VOLTAGE|$3|; s|\.\./\.\./views|$PWD/../../views|" reset_switch.sp > "$dir/deck.sp"
    echo "$1 $2 C, gate at $3 V: $(cd "$dir" && ngspice -b deck.sp 2>&1 | grep -E '^(r_on|tau_us|leak_pa) =' | tr '\n' ' ')"
done
rm -rf "$dir"

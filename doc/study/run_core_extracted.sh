#!/bin/bash
# The psrr bench at every corner and the core's operating point at tt_27, with bias_core and
# threshold extracted and as schematics, and the extracted coupling of VTH and IDIV.
# Usage: run_core_extracted.sh "the run's name" [jobs]
set -euo pipefail
cd "$(dirname "$0")/../.."
out=build/core_extracted
rm -rf "$out"
mkdir -p "$out"
jobs="${2:-8}"
signoff sim signoff/rosc.toml psrr -j "$jobs" --out "$out/psrr_layout" > "$out/psrr_layout.txt"
signoff sim doc/study/blocks_schematic.toml psrr -j "$jobs" --out "$out/psrr_schematic" > "$out/psrr_schematic.txt"
signoff sim doc/study/bias_blocks.toml bias_blocks --corner tt_27 --out "$out/bias_layout" > "$out/bias_layout.txt"
signoff sim doc/study/blocks_schematic.toml bias_blocks --corner tt_27 --out "$out/bias_schematic" > "$out/bias_schematic.txt"
followers=(VDD PGATE "pt*" "pd*" "pv*")
cat <<TEXT
# The core with bias_core and threshold extracted

Written by \`doc/study/run_core_extracted.sh\` in the run named $1. In the layout
columns \`bias_core\`, \`threshold\` and \`charge_mirror\` run as their extractions
(capacitance only, as sign-off extracts them), while \`quiet_rail\` and \`charge_bias\` run as
schematics. In the schematic columns only \`charge_mirror\` is extracted.

## Supply rejection

Code 0 is the first printing of each figure and code 7 the second.

TEXT
python3 doc/study/figure_table.py schematic,layout "$out/psrr_schematic" "$out/psrr_layout" psrr_db rail_ripple_db
cat <<TEXT

## Operating point at tt_27

TEXT
python3 doc/study/figure_table.py schematic,layout "$out/bias_schematic" "$out/bias_layout" bias_current_na threshold_v threshold_branch_na rail_v supply_current_na code0_current_na code7_current_na code7_supply_current_na
cat <<TEXT

## Extracted coupling

From the extracted \`threshold\` of the layout's psrr run, VTH and IDIV to VDD and the nets
that follow it (PGATE and the inner nodes of the three copies' stacks), and from the extracted
\`bias_core\`, NBIAS to VDD and the nets that follow it:

TEXT
echo '```'
python3 doc/study/coupling.py "$out/psrr_layout/netlists/threshold.spice" VTH "${followers[@]}"
python3 doc/study/coupling.py "$out/psrr_layout/netlists/threshold.spice" IDIV "${followers[@]}"
python3 doc/study/coupling.py "$out/psrr_layout/netlists/bias_core.spice" NBIAS VDD PBIAS EN
echo '```'

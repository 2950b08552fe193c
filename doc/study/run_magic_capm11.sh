#!/usr/bin/env bash
# Runs Magic's full DRC of the last sign-off run under gdb and counts reads past the maxwidth
# list (magic_capm11.gdb). Run `signoff run signoff/prims.toml --only drc` first, from the
# project's root; it leaves the flattened layout and Magic's script in build/signoff/prims/drc.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
drc=build/signoff/prims/drc
[ -f "$drc/magic_drc.tcl" ] || { echo "no $drc/magic_drc.tcl: run the drc check first" >&2; exit 1; }
command -v gdb >/dev/null || { echo "gdb is not on PATH" >&2; exit 1; }
log=$(mktemp)
(cd "$drc" && gdb -q -batch -x "$here/magic_capm11.gdb" --args /usr/local/lib/magic/tcl/magicdnull \
    -nowrapper -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" \
    "$(pwd)/magic_drc.tcl") > "$log" 2>&1
grep -q "exited normally" "$log" || { echo "Magic did not finish under gdb; see $log" >&2; exit 1; }
echo "reads past the list: $(grep -c '^past the list' "$log" || true)"

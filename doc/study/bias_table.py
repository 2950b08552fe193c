"""Writes the table of the bias study from the output of `signoff sim signoff/rosc.toml bias`.

usage: python3 doc/study/bias_table.py COMMIT LOG...
Each LOG holds lines of the form `bias CORNER[ vdd=V]: name=value, ...`.
"""
import re
import sys

COLUMNS = [
    ("bias_current_na", "I_b (nA)", 2),
    ("threshold_v", "V_th (V)", 3),
    ("rail_v", "VDDA (V)", 3),
    ("follower_gate_v", "follower gate (V)", 3),
    ("gate_headroom_v", "headroom of the gate copy (V)", 3),
    ("mirror_gate_v", "REF (V)", 3),
    ("cascode_bias_v", "VCAS (V)", 3),
    ("code0_current_na", "I_c code 0 (nA)", 4),
    ("code7_current_na", "I_c code 7 (nA)", 4),
    ("startup_leak_pa", "start-up leak (pA)", 2),
    ("supply_current_na", "supply (nA)", 1),
    ("disabled_supply_current_na", "supply, EN low (nA)", 4),
]

LINE = re.compile(r"^bias (\S+?)(?: vdd=([0-9.]+))?: (.*)$")


def parse(paths):
    rows = []
    for path in paths:
        with open(path) as f:
            for line in f:
                m = LINE.match(line.strip())
                if not m:
                    continue
                figures = {}
                for item in m.group(3).split(", "):
                    name, value = item.split("=")
                    figures[name] = float(value)
                missing = [c for c, _, _ in COLUMNS if c not in figures]
                if missing:
                    raise ValueError(f"{path}: {m.group(1)} lacks {', '.join(missing)}")
                rows.append((m.group(1), m.group(2) or "1.8", figures))
    if not rows:
        raise ValueError("no bias lines in " + ", ".join(paths))
    return rows


def table(commit, rows):
    out = [
        "# Bias study of rosc_core",
        "",
        f"Written by `make bias-study` from `signoff sim signoff/rosc.toml bias` on commit {commit}, with",
        "`--at vdd=1.62` and `--at vdd=1.98` for the other supplies. The core runs as its schematic,",
        "the timing node held at 0.2 V, code 0 unless the column says code 7.",
        "",
        "| corner | VDD | " + " | ".join(h for _, h, _ in COLUMNS) + " |",
        "|---|---|" + "---|" * len(COLUMNS),
    ]
    for corner, vdd, figures in sorted(rows, key=lambda r: (r[0], float(r[1]))):
        cells = [f"{figures[c]:.{d}f}" for c, _, d in COLUMNS]
        out.append(f"| {corner} | {vdd} | " + " | ".join(cells) + " |")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    try:
        sys.stdout.write(table(sys.argv[1], parse(sys.argv[2:])))
    except (OSError, ValueError) as e:
        sys.exit(f"bias_table: {e}")

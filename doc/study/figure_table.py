"""Chosen figures of two sets of sign-off runs side by side, run by run.

Each folder is one `signoff sim ... --out FOLDER`. For every run present in both, each named
figure is given as often as the run prints it (a bench that prints psrr_db for code 0 and then
for code 7 gives two rows), before and after, with the change in the unit of compare_runs.py,
except that a figure in dB changes in dB.
A run on one side only, a named figure that a run does not print, or printed a different
number of times on the two sides, fails.

Usage: figure_table.py TITLE BEFORE AFTER NAME [NAME ...]
"""

import sys

import compare_runs
from compare_runs import CompareError


def table(title, before_folder, after_folder, names):
    before, after = compare_runs.runs(before_folder), compare_runs.runs(after_folder)
    if set(before) != set(after):
        raise CompareError(f"runs on one side only: {sorted(set(before) ^ set(after))}")
    rows = [f"| bench | run | figure | {title[0]} | {title[1]} | change |", "|---|---|---|---|---|---|"]
    for key in sorted(before, key=lambda k: (k[0], corner_order(k[1]))):
        b = compare_runs.figures(before[key])
        a = compare_runs.figures(after[key])
        for name in names:
            vb = [v for n, v in b if n == name]
            va = [v for n, v in a if n == name]
            if not vb or not va:
                raise CompareError(f"{key[0]} {key[1]}: no figure {name}")
            if len(vb) != len(va):
                raise CompareError(f"{key[0]} {key[1]}: {name} printed {len(vb)} times before and {len(va)} after")
            for k, (x, y) in enumerate(zip(vb, va)):
                label = name if len(vb) == 1 else f"{name} ({k + 1})"
                if name.endswith("_db"):
                    c, unit = y - x, "dB"
                else:
                    c = compare_runs.change(name, x, y)
                    unit = "points" if name.endswith("_pct") else "%"
                rows.append(f"| {key[0]} | {key[1]} | {label} | {x:.4g} | {y:.4g} | {c:+.2f} {unit} |")
    return "\n".join(rows) + "\n"


# the corners as the specification lists them, the rest after them by name
ORDER = ["tt_27", "tt_0", "tt_60", "ss_0", "ss_60", "ff_0", "ff_60", "sf_0", "sf_60", "fs_0", "fs_60", "rc_low_27", "rc_high_27"]


def corner_order(run):
    return (ORDER.index(run), run) if run in ORDER else (len(ORDER), run)


if __name__ == "__main__":
    if len(sys.argv) < 5 or "," not in sys.argv[1]:
        sys.exit(__doc__ + "\nTITLE names the two columns, as 'schematic,layout'.")
    try:
        sys.stdout.write(table(sys.argv[1].split(",", 1), sys.argv[2], sys.argv[3], sys.argv[4:]))
    except CompareError as e:
        sys.exit(f"figure_table: {e}")

"""Before and after: the figures of two sets of sign-off runs, run by run.

Each folder is one `signoff sim ... --out FOLDER`; runs are paired by bench and run name, and
figures by name and the order in which a run prints them. Figures named *_pct are already a
percentage of a rate, so their change is given in points; every other figure's change is
given as a percentage of its value before. A run or a figure present on one side only, and a
garbled value, fail.

Usage: compare_runs.py BEFORE AFTER
"""

import os
import sys

import run_log

# figures that only steer the bench, and the check's own figure
SKIPPED = {"largest_v"}


class CompareError(Exception):
    pass


def figures(path):
    try:
        found = [(n, float(v)) for n, v in run_log.figure_lines(run_log.read(path), path) if n not in SKIPPED]
    except run_log.LogError as e:
        raise CompareError(str(e))
    if not found:
        raise CompareError(f"{path}: no figure")
    return found


def runs(folder):
    spec = os.path.join(folder, "spec")
    found = {}
    if not os.path.isdir(spec):
        raise CompareError(f"{folder} holds no spec folder")
    for bench in sorted(os.listdir(spec)):
        if not os.path.isdir(os.path.join(spec, bench)):
            continue
        for run in sorted(os.listdir(os.path.join(spec, bench))):
            log = os.path.join(spec, bench, run, "run.log")
            if os.path.isfile(log):
                found[(bench, run)] = log
    if not found:
        raise CompareError(f"{folder} holds no run")
    return found


def change(name, before, after):
    """The change of one figure: points for a percentage, else percent of the value before."""
    if name.endswith("_pct"):
        return after - before
    if before == after:
        return 0.0
    if before == 0:
        return float("inf")
    return 100 * (after / before - 1)


def compare_run(before, after):
    """Figures, identical ones, and the largest change of the percentages and of the rest."""
    if [n for n, _ in before] != [n for n, _ in after]:
        raise CompareError("the runs print different figures")
    largest = {True: (0.0, ""), False: (0.0, "")}
    identical = 0
    for (name, b), (_, a) in zip(before, after):
        identical += a == b
        points = name.endswith("_pct")
        c = change(name, b, a)
        if abs(c) > abs(largest[points][0]) or not largest[points][1]:
            largest[points] = (c, name)
    return len(before), identical, largest[True], largest[False]


def cell(change_and_name, unit):
    value, name = change_and_name
    return f"{value:+.3f} {unit} ({name})" if name else "none"


def table(before_folder, after_folder):
    before, after = runs(before_folder), runs(after_folder)
    if set(before) != set(after):
        raise CompareError(f"runs on one side only: {sorted(set(before) ^ set(after))}")
    rows = ["| bench | run | figures | identical | largest change of a percentage | largest change of another figure |",
            "|---|---|---|---|---|---|"]
    for key in sorted(before):
        try:
            count, identical, points, percent = compare_run(figures(before[key]), figures(after[key]))
        except CompareError as e:
            raise CompareError(f"{key[0]} {key[1]}: {e}")
        rows.append(f"| {key[0]} | {key[1]} | {count} | {identical} | {cell(points, 'points')} | {cell(percent, '%')} |")
    return "\n".join(rows) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    try:
        sys.stdout.write(table(sys.argv[1], sys.argv[2]))
    except CompareError as e:
        sys.exit(f"compare_runs: {e}")

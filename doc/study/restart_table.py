"""The restart study's table: OUT's first two full-swing edges from each starting state.

Reads the run logs that `signoff sim doc/study/restart.toml restart` leaves, one folder for each
corner and start, and writes a Markdown table. A start recovers when its first full-swing edge
of OUT comes within two periods of code 0. A missing run or figure fails.

Usage: restart_table.py RUN_NAME SPEC_DIR CORNER...
"""

import os
import sys

import run_log

STARTS = 26
LIMIT = 2.0


class TableError(Exception):
    pass


def describe(start):
    if start == 25:
        return "EN low for 1 ms from 20 ms, in the first ramp"
    if start == 26:
        return "EN low for 3 us from 10 ms, in the first ramp"
    index = start - 1
    ramp = ["0 V", "0.43 V (V_th)", "1.0 V"][index // 8]
    state = ["low", "high"][(index // 4) % 2]
    timer = ["full", "empty"][(index // 2) % 2]
    fire = ["low", "high"][index % 2]
    return f"ramp {ramp}, toggle {state}, timer {timer}, comparator {fire}"


def read_figures(path):
    try:
        found = {n: float(v) for n, v in run_log.figure_lines(run_log.read(path), path)}
    except run_log.LogError as e:
        raise TableError(str(e))
    for name in ("first_edge_periods", "second_edge_periods"):
        if name not in found:
            raise TableError(f"{path}: no {name}")
    return found


def recovered(first):
    return 0 < first < LIMIT


def table(run_name, spec_dir, corners):
    lines = ["# Restarts of the oscillator", "",
             f"Written by `doc/study/restart_table.py` from {run_name}: the tile at code 0 from each starting state",
             "of `doc/study/restart.sp`, set by `.ic` or by `EN`, as `signoff sim doc/study/restart.toml restart` runs it.", "",
             f"| start | state | " + " | ".join(f"{c} first | {c} second" for c in corners) + " | recovers |",
             "|---|---|" + "---|---|" * len(corners) + "---|"]
    misses = []
    for start in range(1, STARTS + 1):
        cells = []
        ok = True
        for corner in corners:
            figures = read_figures(os.path.join(spec_dir, f"{corner}_start_{start}.0", "run.log"))
            first, second = figures["first_edge_periods"], figures["second_edge_periods"]
            cells += [f"{first:.3f}" if first > 0 else "none", f"{second:.3f}" if second > 0 else "none"]
            if not recovered(first):
                ok = False
                misses.append(f"start {start} at {corner}")
        lines.append(f"| {start} | {describe(start)} | " + " | ".join(cells) + f" | {'yes' if ok else 'no'} |")
    lines.append("")
    lines.append(f"Edges in periods of code 0 from the start, from {run_name}. " +
                 ("Every start recovers." if not misses else "Not recovered: " + ", ".join(misses) + "."))
    return "\n".join(lines) + "\n", misses


def main(argv):
    if len(argv) < 4:
        raise TableError("usage: restart_table.py RUN_NAME SPEC_DIR CORNER...")
    text, _ = table(argv[1], argv[2], argv[3:])
    sys.stdout.write(text)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except TableError as e:
        sys.exit(f"restart_table: {e}")

"""The restart study's check and tables: OUT's edges from each start of doc/study/restart.sp.

Reads the run logs that `signoff sim doc/study/restart.toml restart` leaves, one folder for each
corner, supply and start. Every run needs four edges of OUT after its start; the last interval
between them is the run's steady half-period. A run fails when any earlier interval is shorter
than 0.7 of it. A start after EN low (97 to 116) also fails when its first edge is not the end of
the comparator's first firing after EN rises, when that edge comes earlier than 0.7 of the
steady half-period after EN rises, when the start hold never ends, or when V_th where the hold
ends is more than 2% from its value at the end of the run. A rise of the comparator's output
before the start hold ends is no firing, since the hold holds the comparator off. A missing
run or figure fails.

Usage: restart_table.py [--check] RUN_NAME SPEC_DIR STARTS CORNER[@VDD]...
STARTS is a range such as 1-116 or a list such as 98,101,109. With --check it prints the misses
alone and exits with status 1 if there are any.
"""

import os
import sys

import run_log

STATES = 96
STARTS = 116
SHORTEST = 0.7
VTH_TOLERANCE = 0.02
FIGURES = ["first_ms", "second_ms", "third_ms", "fourth_ms", "fire1_ms", "fire2_ms", "hold_end_ms", "vth_hold_v", "vth_end_v"]
DURATIONS = ["1 us", "3 us", "30 us", "1 ms", "10 ms"]


class TableError(Exception):
    pass


def describe(start):
    if not 1 <= start <= STARTS:
        raise TableError(f"no start {start}")
    index = start - 1 if start <= STATES else start - STATES - 1
    if start > STATES:
        where = ["in a ramp", "in a reset"][(index // 2) % 2]
        out = ["low", "high"][index % 2]
        return f"EN low for {DURATIONS[index // 4]} {where}, OUT {out}"
    ramp = ["0 V", "0.43 V", "1.0 V"][index // 32]
    level = lambda k: ["low", "high"][(index // k) % 2]
    timer = ["full", "empty"][(index // 4) % 2]
    hold = ["ended", "running"][(index // 2) % 2]
    return f"ramp {ramp}, MASTER {level(16)}, STATE {level(8)}, timer {timer}, hold {hold}, comparator {level(1)}"


def parse_starts(text):
    try:
        if "-" in text:
            low, high = (int(v) for v in text.split("-"))
            starts = list(range(low, high + 1))
        else:
            starts = [int(v) for v in text.split(",")]
    except ValueError:
        raise TableError(f"cannot read the starts {text!r}")
    if not starts:
        raise TableError(f"no starts in {text!r}")
    for s in starts:
        describe(s)
    return starts


def folder(spec_dir, corner, start):
    name, _, vdd = corner.partition("@")
    suffix = f"_vdd_{vdd}" if vdd else ""
    return os.path.join(spec_dir, f"{name}_start_{start}.0{suffix}", "run.log")


def read_figures(path):
    try:
        found = {n: float(v) for n, v in run_log.figure_lines(run_log.read(path), path)}
    except run_log.LogError as e:
        raise TableError(str(e))
    except ValueError as e:
        raise TableError(f"{path}: {e}")
    for name in FIGURES:
        if name not in found:
            raise TableError(f"{path}: no {name}")
    return found


def judge(start, f):
    """(misses, shortest interval over the steady half-period, first edge over it, V_th error)."""
    edges = [f["first_ms"], f["second_ms"], f["third_ms"], f["fourth_ms"]]
    if any(e <= 0 for e in edges):
        return [f"{sum(e > 0 for e in edges)} edges of OUT, not four"], None, None, None
    steady = edges[3] - edges[2]
    if steady <= 0:
        return ["edges out of order"], None, None, None
    intervals = [b - a for a, b in zip(edges, edges[1:])]
    shortest = min(intervals[:2]) / steady
    misses = []
    if shortest < SHORTEST:
        misses.append(f"an interval of {shortest:.3f} of the steady half-period")
    first = vth = None
    if start > STATES:
        first = edges[0] / steady
        fire1, fire2 = f["fire1_ms"], f["fire2_ms"]
        # The comparator is held off until the start hold ends, so a rise of its output before
        # then is no firing; the first firing is then the next rise, a ramp or more later.
        if 0 < fire1 < f["hold_end_ms"]:
            fire1, fire2 = fire2, -1
        if fire1 <= 0 or edges[0] < fire1 or (fire2 > 0 and edges[0] > fire2):
            misses.append("the first edge is not the first firing's")
        if first < SHORTEST:
            misses.append(f"the first edge at {first:.3f} of the steady half-period")
        if f["hold_end_ms"] <= 0:
            misses.append("the start hold never ends")
        elif f["vth_end_v"] <= 0:
            misses.append("no settled V_th")
        else:
            vth = f["vth_hold_v"] / f["vth_end_v"] - 1
            if abs(vth) > VTH_TOLERANCE:
                misses.append(f"V_th {100 * vth:+.2f}% from its value where the hold ends")
    return misses, shortest, first, vth


def collect(spec_dir, starts, corners):
    results = {}
    for start in starts:
        for corner in corners:
            f = read_figures(folder(spec_dir, corner, start))
            results[(start, corner)] = (f,) + tuple(judge(start, f))
    return results


def worst(values, pick):
    """The (value, corner) that pick chooses among (value, corner) pairs with a value."""
    present = [(v, c) for v, c in values if v is not None]
    return pick(present, key=lambda p: p[0]) if present else None


def tables(run_name, results, starts, corners):
    lines = ["# Restarts of the oscillator", "",
             f"Written by `doc/study/restart_table.py` from {run_name}. Each run is `doc/study/restart.sp` at code 0,",
             "as `signoff sim doc/study/restart.toml restart` runs it, at " + ", ".join(c.replace("@", " with VDD at ") + (" V" if "@" in c else "") for c in corners) + ".", ""]
    en = [s for s in starts if s > STATES]
    if en:
        lines += ["## After EN low", "",
                  "The first edge and the shortest interval are in steady half-periods of the same run, the least over the corners, and",
                  "V_th is its largest difference where the start hold ends from its value at the end of the run.", "",
                  "| start | case | first edge (corner) | shortest interval (corner) | V_th where the hold ends (corner) | passes |",
                  "|---|---|---|---|---|---|"]
        for s in en:
            rows = [results[(s, c)] for c in corners]
            first = worst([(r[3], c) for r, c in zip(rows, corners)], min)
            short = worst([(r[2], c) for r, c in zip(rows, corners)], min)
            vth = worst([(abs(r[4]) if r[4] is not None else None, c) for r, c in zip(rows, corners)], max)
            ok = all(not r[1] for r in rows)
            cell = lambda p, fmt: f"{fmt(p[0])} ({p[1]})" if p else "none"
            lines.append(f"| {s} | {describe(s)} | {cell(first, lambda v: f'{v:.3f}')} | {cell(short, lambda v: f'{v:.3f}')} | "
                         f"{cell(vth, lambda v: f'{100 * v:.2f}%')} | {'yes' if ok else 'no'} |")
        lines.append("")
    states = [s for s in starts if s <= STATES]
    if states:
        lines += ["## From a set state", "",
                  "EN is high throughout. The shortest interval between OUT's edges is in steady half-periods, the least over the corners.", "",
                  "| start | state | shortest interval (corner) | passes |", "|---|---|---|---|"]
        for s in states:
            rows = [results[(s, c)] for c in corners]
            short = worst([(r[2], c) for r, c in zip(rows, corners)], min)
            ok = all(not r[1] for r in rows)
            lines.append(f"| {s} | {describe(s)} | " + (f"{short[0]:.3f} ({short[1]})" if short else "none") + f" | {'yes' if ok else 'no'} |")
        lines.append("")
    lines += ["## By corner", "", "| corner | runs | passed | shortest interval | earliest first edge | V_th where the hold ends |", "|---|---|---|---|---|---|"]
    for c in corners:
        rows = [results[(s, c)] for s in starts]
        short = [r[2] for r in rows if r[2] is not None]
        first = [r[3] for r in rows if r[3] is not None]
        vth = [abs(r[4]) for r in rows if r[4] is not None]
        lines.append(f"| {c.replace('@', ' ')} | {len(rows)} | {sum(not r[1] for r in rows)} | "
                     + (f"{min(short):.3f}" if short else "none") + " | " + (f"{min(first):.3f}" if first else "none") + " | "
                     + (f"{100 * max(vth):.2f}%" if vth else "none") + " |")
    lines.append("")
    return lines


def misses_of(results):
    return [f"start {s} at {c}: {'; '.join(r[1])}" for (s, c), r in sorted(results.items()) if r[1]]


def main(argv):
    check = "--check" in argv
    args = [a for a in argv[1:] if a != "--check"]
    if len(args) < 4:
        raise TableError("usage: restart_table.py [--check] RUN_NAME SPEC_DIR STARTS CORNER[@VDD]...")
    run_name, spec_dir, starts, corners = args[0], args[1], parse_starts(args[2]), args[3:]
    results = collect(spec_dir, starts, corners)
    misses = misses_of(results)
    if check:
        for m in misses:
            print(m)
        print(f"restart check: {len(results) - len({m.split(':')[0] for m in misses})} of {len(results)} runs pass")
        return 1 if misses else 0
    lines = tables(run_name, results, starts, corners)
    lines.append("Every run passes." if not misses else "Misses: " + "; ".join(misses) + ".")
    sys.stdout.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except TableError as e:
        sys.exit(f"restart_table: {e}")

"""Newton iterations of one loop bench run, split by the events of each ramp.

ngspice loads every device once per Newton iteration, and a voltage source with the value
`external` calls back into its host at each load. The deck gets such a source on a node of its
own, libngspice runs it with sign-off's start-up lines, and every callback is one iteration at
the time of the point being tried. Consecutive calls at one time are one attempt; an attempt
whose next attempt starts earlier was rejected, and one of more than 100 iterations failed to
converge (ngspice never gives up on a time point in fewer). The probe changes no node of the
circuit, so the run is the one sign-off makes, and its total is held to ngspice's own count.

Usage: ramp_profile.py RUN_SP SPICEINIT WORK [TOGGLE_NODE]
TOGGLE_NODE is the node whose changes mark the toggle's window, xdut.xtog.state by default
(xdut.next for decks of the toggle with a delay node).
"""

import ctypes
import os
import shutil
import sys

import numpy as np

# nodes read to place the events; the tile's top-level nets, then the toggle's node
WATCHED = ["xdut.ramp", "xdut.vth", "xdut.fire", "xdut.done", "out"]
TOGGLE_NODE = "xdut.xtog.state"
EVENTS = ["approach", "fire", "release", "done", "toggle", "ramp"]
FAILED = 100


class ProfileError(Exception):
    pass


def attempts(times):
    """(time, iterations) of each attempt, from the time of every iteration in order."""
    result = []
    for t in times:
        if result and t == result[-1][0]:
            result[-1][1] += 1
        else:
            result.append([t, 1])
    return [(t, n) for t, n in result]


def edges(t, signal, level, rising):
    above = signal > level
    change = np.diff(above.astype(int))
    return t[np.where(change == (1 if rising else -1))[0] + 1]


def windows(t, v):
    """The event windows of every ramp, from the accepted points of the watched nodes.

    approach: from 50 us before the ramp passes V_th to the comparator's firing
    fire: from the firing to 0.5 us before the comparator falls again
    release: from there to 0.5 us before the timer ends the reset
    done: 20 us from the end of the reset
    toggle: 50 us either side of the toggle's node changing, where no window above holds it

    Also gives, for each firing, the time up to which its iterations are counted: the end of
    its done window.
    """
    ramp, vth, fire, done, _, nxt = (v[:, k] for k in range(6))
    high = 0.5 * (np.max(fire) + np.min(fire))
    fires = edges(t, fire, high, True)
    falls = edges(t, fire, high, False)
    dones = edges(t, done, high, True)
    crossings = edges(t, ramp - vth, 0.0, True)
    nexts = np.sort(np.concatenate([edges(t, nxt, high, True), edges(t, nxt, high, False)]))
    found = []
    for tf in fires:
        cross = crossings[crossings < tf]
        fall = falls[falls > tf]
        end = dones[dones > tf]
        if len(cross) == 0 or len(fall) == 0 or len(end) == 0:
            raise ProfileError(f"the ramp that fires at {tf:.6f} s has no crossing, fall or end of reset")
        change = nexts[nexts > end[0]]
        found += [("approach", cross[-1] - 50e-6, tf - 0.05e-6), ("fire", tf - 0.05e-6, fall[0] - 0.5e-6),
                  ("release", fall[0] - 0.5e-6, end[0] - 0.5e-6), ("done", end[0] - 0.5e-6, end[0] + 20e-6)]
        if len(change):
            found.append(("toggle", change[0] - 50e-6, change[0] + 50e-6))
    return len(fires), found


def per_firing(attempt_list, found):
    """(end of window, attempts, failed, iterations) for each firing, the attempts since the
    previous firing's done window up to the end of its own; the operating point and anything
    after the last firing are left out."""
    ends = sorted(hi for name, lo, hi in found if name == "done")
    rows = [[end, 0, 0, 0] for end in ends]
    for time, count in attempt_list:
        if time <= 0.0:
            continue
        k = next((j for j, end in enumerate(ends) if time < end), None)
        if k is None:
            continue
        rows[k][1] += 1
        rows[k][3] += count
        if count > FAILED:
            rows[k][2] += 1
    return [tuple(r) for r in rows]


def table(attempt_list, event_windows):
    """attempts, accepted, failed and iterations for each event; time 0 is the operating point."""
    stats = {name: [0, 0, 0, 0] for name in ["operating point"] + EVENTS}
    for k, (time, count) in enumerate(attempt_list):
        if time <= 0.0:
            name = "operating point"
        else:
            name = next((w for w, lo, hi in event_windows if lo <= time < hi), "ramp")
        row = stats[name]
        row[0] += 1
        row[3] += count
        if count > FAILED:
            row[2] += 1
        if k + 1 < len(attempt_list) and attempt_list[k + 1][0] > time:
            row[1] += 1
    return stats


def read_raw(path):
    with open(path, "rb") as f:
        data = f.read()
    marker = b"Binary:\n"
    if marker not in data:
        raise ProfileError(f"{path} is not a binary raw file")
    start = data.index(marker) + len(marker)
    head = data[:start].decode(errors="replace").splitlines()
    count = int(next(h for h in head if h.startswith("No. Variables:")).split(":")[1])
    points = int(next(h for h in head if h.startswith("No. Points:")).split(":")[1])
    first = head.index("Variables:")
    names = [head[first + 1 + j].split()[1].lower() for j in range(count)]
    body = np.frombuffer(data[start:start + 8 * count * points], dtype=np.float64)
    if body.size != count * points:
        raise ProfileError(f"{path} holds {body.size} values, not {count * points}")
    return names, body.reshape(points, count)


def prepare(run_sp, work, watched):
    with open(run_sp) as f:
        deck = f.read()
    if ".include cells.spice" not in deck or "\ntran " not in deck:
        raise ProfileError(f"{run_sp} has no cells include or no tran line")
    deck = deck.replace(".include cells.spice", ".include cells.spice\nVprofile profile 0 dc 0 external\nRprofile profile 0 1k", 1)
    lines = deck.split("\n")
    # at the end of the control section, after any resumed transient
    at = next((k for k, line in enumerate(lines) if line.strip() == ".endc"), None)
    if at is None:
        raise ProfileError(f"{run_sp} has no end of its control section")
    saved = " ".join(f"v({n})" for n in watched)
    lines[at:at] = ["rusage traniter", "set filetype=binary", f"write profile.raw {saved}"]
    os.makedirs(work, exist_ok=True)
    shutil.copy(os.path.join(os.path.dirname(run_sp), "cells.spice"), work)
    with open(os.path.join(work, "run.sp"), "w") as f:
        f.write("\n".join(lines))


def simulate(work, spiceinit):
    lib = ctypes.CDLL("libngspice.so.0")
    text = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    leave = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)
    source = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    times, output = [], []

    def on_text(line, ident, user):
        output.append(line.decode(errors="replace"))
        return 0

    def on_source(value, time, name, ident, user):
        value[0] = 0.0
        times.append(time)
        return 0

    def on_exit(status, unload, quit, ident, user):
        return 0

    keep = [text(on_text), text(lambda *a: 0), leave(on_exit), source(on_source), source(lambda v, *a: 0)]
    lib.ngSpice_Init(keep[0], keep[1], keep[2], None, None, None, None)
    ident = ctypes.c_int(0)
    lib.ngSpice_Init_Sync(keep[3], keep[4], None, ctypes.byref(ident), None)
    here = os.getcwd()
    os.chdir(work)
    try:
        for line in open(spiceinit):
            line = line.strip()
            # the source path is for code models of the project, which the loop benches do not load
            if line and not line.startswith("setcs"):
                lib.ngSpice_Command(line.encode())
        lib.ngSpice_Command(b"source run.sp")
    finally:
        os.chdir(here)
    counted = [line for line in output if "Transient iterations =" in line]
    if not counted:
        raise ProfileError("ngspice printed no transient iteration count")
    return times, int(counted[0].split("=")[1]), "\n".join(output)


def main(argv):
    if len(argv) not in (4, 5):
        raise ProfileError("usage: ramp_profile.py RUN_SP SPICEINIT WORK [TOGGLE_NODE]")
    run_sp, spiceinit, work = (os.path.abspath(a) for a in argv[1:4])
    watched = WATCHED + [argv[4] if len(argv) == 5 else TOGGLE_NODE]
    for path in (run_sp, spiceinit):
        if not os.path.isfile(path):
            raise ProfileError(f"no file {path}")
    prepare(run_sp, work, watched)
    times, ngspice_count, log = simulate(work, spiceinit)
    with open(os.path.join(work, "profile.log"), "w") as f:
        f.write(log)
    names, values = read_raw(os.path.join(work, "profile.raw"))
    t = values[:, names.index("time")]
    missing = [n for n in watched if f"v({n})" not in names]
    if missing:
        raise ProfileError(f"the run wrote no {', '.join(missing)}")
    v = np.stack([values[:, names.index(f"v({n})")] for n in watched], axis=1)
    ramps, found = windows(t, v)
    attempt_list = attempts(times)
    transient = sum(n for time, n in attempt_list if time > 0.0)
    if transient != ngspice_count:
        raise ProfileError(f"the probe counted {transient} transient iterations and ngspice {ngspice_count}")
    stats = table(attempt_list, found)
    total = sum(row[3] for row in stats.values())
    print(f"| event | attempts | accepted | failed | iterations | share | a ramp |")
    print(f"|---|---|---|---|---|---|---|")
    for name, (tries, accepted, failed, count) in stats.items():
        print(f"| {name} | {tries} | {accepted} | {failed} | {count} | {100 * count / total:.1f}% | {count / ramps:.0f} |")
    print(f"| all | {len(attempt_list)} | {sum(r[1] for r in stats.values())} | {sum(r[2] for r in stats.values())} | {total} | 100% | {total / ramps:.0f} |")
    print(f"\n{ramps} ramps; ngspice counted {ngspice_count} transient iterations, the probe {transient}")
    print("\n| firing | up to, ms | attempts | failed | iterations |")
    print("|---|---|---|---|---|")
    for k, (end, tries, failed, count) in enumerate(per_firing(attempt_list, found), 1):
        print(f"| {k} | {end * 1e3:.2f} | {tries} | {failed} | {count} |")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except ProfileError as e:
        sys.exit(f"ramp_profile: {e}")

"""Runs of one deck started together: do their figures agree to every printed digit?

Each deck of a sign-off run folder is copied COPIES times, each copy into a folder of its own
with the run's cells, and all copies of a deck start at once under sign-off's start-up file.
Every "name = value" line that each copy prints is read in order, and the copies must agree
on every name and on every value as printed (ten digits under numdgt=10).

Usage: repeatability.py SPICEINIT COPIES WORK RUN_DIR...
"""

import os
import shutil
import subprocess
import sys

import run_log


class RepeatError(Exception):
    pass


def figures(log):
    """(name, value as printed) of every figure line of a log, in order."""
    try:
        found = run_log.figure_lines(log, "a run")
    except run_log.LogError as e:
        raise RepeatError(str(e))
    if not found:
        raise RepeatError("a run printed no figure")
    return found


def compare(logs):
    """None where every log gives the same figures, else the first difference."""
    runs = [figures(log) for log in logs]
    first = runs[0]
    for k, other in enumerate(runs[1:], start=2):
        if len(other) != len(first):
            return f"run 1 prints {len(first)} figures and run {k} prints {len(other)}"
        for (name, value), (other_name, other_value) in zip(first, other):
            if (name, value) != (other_name, other_value):
                return f"run 1 gives {name} = {value} and run {k} gives {other_name} = {other_value}"
    return None


def run_copies(run_dir, spiceinit, copies, work):
    deck = os.path.join(run_dir, "run.sp")
    cells = os.path.join(run_dir, "cells.spice")
    for path in (deck, cells, spiceinit):
        if not os.path.isfile(path):
            raise RepeatError(f"no file {path}")
    folders = []
    for k in range(copies):
        folder = os.path.join(work, str(k + 1))
        os.makedirs(folder, exist_ok=True)
        shutil.copy(deck, folder)
        shutil.copy(cells, folder)
        shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
        folders.append(folder)
    env = dict(os.environ)
    started = []
    for folder in folders:
        env["SPICE_USERINIT_DIR"] = folder
        log = open(os.path.join(folder, "run.log"), "w")
        started.append((subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=dict(env), stdout=log, stderr=subprocess.STDOUT), log))
    logs = []
    for process, log in started:
        code = process.wait()
        log.close()
        with open(log.name) as f:
            text = f.read()
        if code != 0:
            raise RepeatError(f"ngspice ended with {code} in {os.path.dirname(log.name)}")
        logs.append(text)
    return logs


def main(argv):
    if len(argv) < 5:
        raise RepeatError("usage: repeatability.py SPICEINIT COPIES WORK RUN_DIR...")
    spiceinit, copies, work = os.path.abspath(argv[1]), int(argv[2]), os.path.abspath(argv[3])
    if copies < 2:
        raise RepeatError("at least two copies are needed")
    print("| deck | copies | figures each | agree |")
    print("|---|---|---|---|")
    failed = False
    for run_dir in argv[4:]:
        name = os.path.basename(os.path.normpath(run_dir))
        logs = run_copies(os.path.abspath(run_dir), spiceinit, copies, os.path.join(work, name))
        difference = compare(logs)
        print(f"| {name} | {copies} | {len(figures(logs[0]))} | {'yes' if difference is None else 'no: ' + difference} |")
        failed = failed or difference is not None
    if failed:
        raise RepeatError("copies of a deck disagree")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except RepeatError as e:
        sys.exit(f"repeatability: {e}")

"""Writes the summary of a Monte Carlo run of the mc bench.

usage: python3 doc/study/mc_summary.py COMMIT FOLDER COUNT COMMAND
FOLDER holds one run folder per sample, CORNER_sample_N for N from 1 to COUNT, each with the
run.log in which the bench printed freq0_hz and freq7_hz and the run.sp whose option line gives
the sample's seed. COMMAND is the one that made the run.
"""
import math
import os
import re
import sys

FIGURES = [("freq0_hz", "code 0"), ("freq7_hz", "code 7")]
LIMIT = 0.03
VALUE = re.compile(r"^(freq[07]_hz)\s*=\s*(\S+)\s*$")
SEED = re.compile(r"^\.option\b.*\bseed=(\d+)", re.IGNORECASE)
EXTREMES = 5
BIN_PCT = 0.5


def read_sample(path):
    figures = {}
    with open(path) as f:
        for line in f:
            m = VALUE.match(line.strip())
            if not m:
                continue
            name = m.group(1)
            if name in figures:
                raise ValueError(f"{path}: {name} printed twice")
            try:
                value = float(m.group(2))
            except ValueError:
                raise ValueError(f"{path}: {name} reads '{m.group(2)}'") from None
            if not value > 0:
                raise ValueError(f"{path}: {name} reads {value}, not a rate")
            figures[name] = value
    missing = [n for n, _ in FIGURES if n not in figures]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    figures["seed"] = read_seed(os.path.join(os.path.dirname(path), "run.sp"))
    return figures


def read_seed(path):
    with open(path) as f:
        seeds = [int(m.group(1)) for m in (SEED.match(line.strip()) for line in f) if m]
    if len(seeds) != 1:
        raise ValueError(f"{path}: {len(seeds)} seeds on option lines, not one")
    return seeds[0]


def read_samples(folder, count):
    runs = {}
    for entry in os.listdir(folder):
        m = re.match(r"^(\S+)_sample_(\d+)$", entry)
        if m:
            runs[int(m.group(2))] = os.path.join(folder, entry, "run.log")
    missing = [n for n in range(1, count + 1) if n not in runs]
    if missing:
        raise ValueError(f"{folder}: {len(missing)} of {count} samples missing, the first {missing[0]}")
    return [read_sample(runs[n]) for n in range(1, count + 1)]


def statistics(values):
    if len(values) < 2:
        raise ValueError("a spread needs two samples or more")
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))
    # the worst sample lies farthest from the mean, on either side; the first of equals
    worst = max(range(len(values)), key=lambda k: (abs(values[k] - mean), -k))
    return {"mean": mean, "sigma": sigma, "ratio": sigma / mean, "worst": worst + 1, "worst_value": values[worst]}


def summary(commit, command, samples):
    out = [
        "# Monte Carlo run of the oscillator",
        "",
        f"Written by `doc/study/mc_summary.py` from the run of `{command}` on commit {commit},",
        f"{len(samples)} samples of the mc bench on the schematic of `rosc` at tt_27 with the kit's mismatch.",
        f"The specification holds sigma/mean of each rate at {LIMIT} at most.",
        "",
        "| rate | samples | mean (Hz) | sigma (Hz) | sigma/mean | 3 sigma (%) | worst sample | its rate (Hz) | its distance (sigma) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, label in FIGURES:
        s = statistics([sample[name] for sample in samples])
        distance = (s["worst_value"] - s["mean"]) / s["sigma"] if s["sigma"] > 0 else 0.0
        out.append(
            f"| {label} | {len(samples)} | {s['mean']:.4f} | {s['sigma']:.4f} | {s['ratio']:.4f} | {300 * s['ratio']:.2f} | "
            f"{s['worst']} | {s['worst_value']:.4f} | {distance:+.2f} |"
        )
    for name, label in FIGURES:
        out += ["", f"## {label.capitalize()}", ""] + extremes(samples, name) + [""] + histogram([x[name] for x in samples])
    return "\n".join(out) + "\n"


def extremes(samples, name):
    """The slowest and the fastest samples, each with its seed; ties keep the lower sample."""
    mean = sum(x[name] for x in samples) / len(samples)
    order = sorted(range(len(samples)), key=lambda k: (samples[k][name], k))
    rows = ["| | sample | seed | rate (Hz) | from the mean (%) |", "|---|---|---|---|---|"]
    for side, picked in (("slowest", order[:EXTREMES]), ("fastest", order[::-1][:EXTREMES])):
        for k in picked:
            rows.append(f"| {side} | {k + 1} | {samples[k]['seed']} | {samples[k][name]:.4f} | {100 * (samples[k][name] / mean - 1):+.2f} |")
    return rows


def histogram(values):
    """Counts in bins of BIN_PCT of the mean, from the mean outwards, with a bar of one # a sample."""
    mean = sum(values) / len(values)
    bins = {}
    for v in values:
        k = math.floor(100 * (v / mean - 1) / BIN_PCT)
        bins[k] = bins.get(k, 0) + 1
    rows = ["| from the mean (%) | samples | |", "|---|---|---|"]
    for k in range(min(bins), max(bins) + 1):
        count = bins.get(k, 0)
        rows.append(f"| {k * BIN_PCT:+.1f} to {(k + 1) * BIN_PCT:+.1f} | {count} | {'#' * count} |")
    return rows


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    try:
        count = int(sys.argv[3])
        sys.stdout.write(summary(sys.argv[1], sys.argv[4], read_samples(sys.argv[2], count)))
    except (OSError, ValueError) as e:
        sys.exit(f"mc_summary: {e}")

"""Writes the results table of the oscillator from a sign-off run's values.

usage: python3 doc/study/results_table.py RUN LIMITS VALUES
RUN names the run in the table's first line. LIMITS is the specification's limits file, VALUES
the spec/values.csv that the run left, with the columns row, where, value, unit and netlist.
Each row of LIMITS gets its worst figure at every corner, the corner of its least margin and
that margin, which is negative where the limit is missed.
"""
import csv
import sys
import tomllib


def read_limits(path):
    with open(path, "rb") as f:
        limits = tomllib.load(f)
    corners = [c["name"] for c in limits.get("corner", [])]
    rows = limits.get("spec", [])
    if not corners or not rows:
        raise ValueError(f"{path}: no corners or no rows")
    for row in rows:
        if "min" not in row and "max" not in row:
            raise ValueError(f"{path}: row {row.get('name')} has no limit")
    return corners, rows


def read_values(path, corners):
    values = {}
    with open(path, newline="") as f:
        reader = csv.DictReader(f)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values table")
        for line in reader:
            # "tt_27", "tt_27 vdd=1.98" or "tt_27, sigma/mean of 30 samples"
            corner = line["where"].replace(",", " ").split()[0] if line["where"] else ""
            if corner not in corners:
                raise ValueError(f"{path}: row {line['row']} at unknown corner '{line['where']}'")
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}: row {line['row']} reads '{line['value']}'") from None
            values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def margin(row, value):
    """Distance to the nearer limit, negative outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def worst(row, values):
    """The value of least margin; the first of equals."""
    return min(values, key=lambda v: margin(row, v))


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return " and ".join(parts)


def table(run, corners, rows, values):
    out = [
        "# Results of the oscillator",
        "",
        f"Written by `doc/study/results_table.py` from {run}. The loop's rows run the tile as",
        "its schematic. The psrr rows run the core's blocks one by one, each laid-out block as its",
        "extraction. Each cell is the worst figure at that corner, the one nearest its limit or",
        "furthest past it. The margin is the distance of the worst corner's figure to the limit,",
        "negative where the limit is missed. Stretch rows gate nothing.",
        "",
        "| row | limit | unit | " + " | ".join(corners) + " | worst corner | margin |",
        "|---|---|---|" + "---|" * len(corners) + "---|---|",
    ]
    for row in rows:
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        measured = values.get(row["name"], {})
        cells = []
        least = None
        for corner in corners:
            if corner not in measured:
                cells.append("")
                continue
            value = worst(row, measured[corner])
            cells.append(f"{value:.4g}")
            if least is None or margin(row, value) < least[1]:
                least = (corner, margin(row, value))
        tail = f"{least[0]} | {least[1]:.4g}" if least else "not measured | "
        out.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {tail} |")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    try:
        corners, rows = read_limits(sys.argv[2])
        sys.stdout.write(table(sys.argv[1], corners, rows, read_values(sys.argv[3], corners)))
    except (OSError, ValueError, tomllib.TOMLDecodeError) as e:
        sys.exit(f"results_table: {e}")

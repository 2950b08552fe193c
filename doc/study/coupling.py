"""Extracted capacitance from one net to a set of others, from a netlist that Magic extracted.

Every capacitor line (C name a b value) between NET and a net that matches one of the
patterns is summed; a pattern ending in * matches by prefix, and names compare without case.
Prints the sum and the largest three in fF. A netlist with no capacitor, a capacitor line that
does not read, or a NET that no capacitor touches fails.

Usage: coupling.py NETLIST NET PATTERN [PATTERN ...]
"""

import sys
from collections import defaultdict


class CouplingError(Exception):
    pass


def farads(text):
    units = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
    t = text.lower()
    try:
        if t[-1] in units:
            return float(t[:-1]) * units[t[-1]]
        return float(t)
    except (ValueError, IndexError):
        raise CouplingError(f"'{text}' is no capacitance")


def capacitors(path):
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise CouplingError(f"{path}: {e.strerror}")
    found = []
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "cC":
            continue
        if len(words) < 4:
            raise CouplingError(f"{path}: '{line}' does not read as a capacitor")
        found.append((words[1], words[2], farads(words[3])))
    if not found:
        raise CouplingError(f"{path}: no capacitor")
    return found


def matches(name, patterns):
    n = name.lower()
    return any(n.startswith(p[:-1].lower()) if p.endswith("*") else n == p.lower() for p in patterns)


def coupling(path, net, patterns):
    by_net = defaultdict(float)
    touched = False
    for a, b, value in capacitors(path):
        if net.lower() not in (a.lower(), b.lower()):
            continue
        touched = True
        other = b if a.lower() == net.lower() else a
        if matches(other, patterns):
            by_net[other] += value
    if not touched:
        raise CouplingError(f"{path}: no capacitor touches {net}")
    largest = sorted(by_net.items(), key=lambda kv: (-kv[1], kv[0]))[:3]
    return sum(by_net.values()), largest


if __name__ == "__main__":
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    try:
        total, largest = coupling(sys.argv[1], sys.argv[2], sys.argv[3:])
    except CouplingError as e:
        sys.exit(f"coupling: {e}")
    shown = ", ".join(f"{n} {v * 1e15:.2f}" for n, v in largest)
    print(f"{sys.argv[2]}: {total * 1e15:.2f} fF in all; largest {shown}")

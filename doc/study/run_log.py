"""The figures that a bench prints as "name = value", read from a run's log."""

import re

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")


class LogError(Exception):
    pass


def read(path):
    try:
        with open(path) as f:
            return f.read()
    except OSError as e:
        raise LogError(f"{path}: {e.strerror}")


def figure_lines(text, where):
    """(name, value as printed) of every figure line, in order; a value that is no number fails."""
    found = []
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            float(value)
        except ValueError:
            raise LogError(f"{where}: '{line.strip()}' gives {name} no number")
        found.append((name, value))
    return found

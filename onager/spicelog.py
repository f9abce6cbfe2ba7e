# ============================================================================
# spicelog.py              figures printed by ngspice runs
# ============================================================================
import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text):
    """Every 'name = number' line of a log, the last value of each name."""
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        values[match.group(1)] = value
    return values


def require(values, names, source="the log"):
    """The named figures, each finite; a missing or bad one is an error."""
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{source} has no figure {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise ValueError(f"{source} gives a non-finite {', '.join(bad)}")
    return [values[name] for name in names]

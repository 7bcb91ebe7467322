"""Command benches of the macro, one module each; each searches its own trim code."""

import math
import sys

NAMES = ("trim", "conv", "typ", "dnl", "handover", "release_running")


def report(figures, bench):
    """Print each figure as signoff reads it; 1 once a figure is not a number."""
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{bench}: {name} is not a number: {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0

"""Command benches of the macro, one module each; each searches its own trim code."""

NAMES = ("trim", "conv", "typ", "dnl", "release")

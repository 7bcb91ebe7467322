import importlib
import math
import sys

from bulwark.benches import NAMES


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in NAMES:
        print(f"usage: python -m bulwark.benches {{{','.join(NAMES)}}}", file=sys.stderr)
        return 2
    figures = importlib.import_module(f"bulwark.benches.{arguments[0]}").figures()
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"{name} is not a number: {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


sys.exit(main(sys.argv[1:]))

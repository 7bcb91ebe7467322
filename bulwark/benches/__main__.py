import importlib
import sys

from bulwark.benches import NAMES, report


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in NAMES:
        print(f"usage: python -m bulwark.benches {{{','.join(NAMES)}}}", file=sys.stderr)
        return 2
    return report(importlib.import_module(f"bulwark.benches.{arguments[0]}").figures(), arguments[0])


sys.exit(main(sys.argv[1:]))

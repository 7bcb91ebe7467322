"""Fine-phase DNL of the drawn ring alone, from the waveforms that benches/ring_dnl.sp writes:
the last period's 30 crossings of adjacent node pairs, at least 20 ns after START."""

import os
import sys
from pathlib import Path

from bulwark import decode, measure
from bulwark.benches import report
from bulwark.benches.dnl import STAGES, ring_crossings
from bulwark.spice import SimulationError, read

WAVES = "ring_dnl.txt"
SETTLED = 20e-9


def figures(path, vdd):
    time, values = read(path)
    if values.shape[1] != 1 + STAGES:
        raise SimulationError(f"{path}: {values.shape[1]} vectors, RUN and {STAGES} nodes expected")
    starts = measure.level_crossings(time, values[:, 0], vdd / 2)
    if len(starts) != 1:
        raise SimulationError(f"{path}: RUN rose {len(starts)} times, once expected")

    later = time >= starts[0] + SETTLED
    window = ring_crossings(time[later], [values[later, 1 + k] for k in range(STAGES)], vdd)
    times = [row[0] for row in window]
    period = times[-1] - times[0]
    return {"dnl_lsb": measure.dnl(times[:-1], period), "lsb_ps": 1e12 * period / decode.PHASES}


def main(environment=os.environ):
    folder, vdd = environment.get("SIGNOFF_DIR"), environment.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("ring_dnl: not run by signoff (SIGNOFF_DIR or SIGNOFF_VDD unset)", file=sys.stderr)
        return 2
    try:
        found = figures(Path(folder) / WAVES, float(vdd))
    except (SimulationError, measure.MeasureError) as error:
        print(f"ring_dnl: {error}", file=sys.stderr)
        return 1
    return report(found, "ring_dnl")


if __name__ == "__main__":
    sys.exit(main())

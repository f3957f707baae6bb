"""Settling, overshoot and output common-mode error of the second integrator on the settle bench."""

import sys

import numpy as np

from . import PERIOD, MeasurementError
from .waveform import crossings, overshoot_pct, post_script, settling_time

TABLE = "settle.txt"
COLUMNS = ["v(y2p)", "v(y2n)", "v(vmid)", "v(ph2)", "v(ph2e)"]

# 0.1% of the 0.4 V step
TOLERANCE = 0.4e-3
STEP = (0.3, 0.5)

# A transfer that moves y2 by more than this is the step; every other one should hold it.
STEP_THRESHOLD = 0.2

# Samples are taken this long before an edge, so that no edge's own glitch is read.
GUARD = 0.5e-9

# The output common mode is judged from this many clocks after the start of the record.
POWER_UP_CLOCKS = 26


def phases(time, ph2, ph2e):
    """(start, end) of each whole phase 2, from the first of ph2 and ph2e rising to the first falling.

    The transfer starts with whichever switch closes first, so an output read just before ph2
    rises can already carry the transfer's own transient when ph2e leads it.
    """
    if ph2.max() - ph2.min() < 1.0 or ph2e.max() - ph2e.min() < 1.0:
        raise MeasurementError("ph2 or ph2e never switches")
    high = 0.5 * (ph2.max() + ph2.min())
    either = np.maximum(ph2, ph2e)
    both = np.minimum(ph2, ph2e)
    starts = crossings(time, either, high, rising=True)
    ends = crossings(time, both, high, rising=False)
    found = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            found.append((float(start), float(later[0])))
    if not found:
        raise MeasurementError("no whole phase 2 in the record")
    return found


def measure(table):
    """{settle_ns, overshoot_pct, cm_error_mv, step_mv} from the columns of the settle bench."""
    time = table["time"]
    y2 = table["v(y2p)"] - table["v(y2n)"]
    common = 0.5 * (table["v(y2p)"] + table["v(y2n)"]) - table["v(vmid)"]

    windows = phases(time, table["v(ph2)"], table["v(ph2e)"])
    moves = []
    for start, end in windows:
        before = float(np.interp(start - GUARD, time, y2))
        after = float(np.interp(end - GUARD, time, y2))
        if abs(after - before) > STEP_THRESHOLD:
            moves.append((start, end, before, after))
    if len(moves) != 1:
        raise MeasurementError(f"{len(moves)} transfers moved y2 by more than {STEP_THRESHOLD} V; the bench makes one")
    start, end, before, after = moves[0]
    step = after - before
    if not STEP[0] <= abs(step) <= STEP[1]:
        raise MeasurementError(f"the step is {step * 1e3:.1f} mV, not near 0.4 V")

    stop = end - GUARD
    settle = settling_time(time, y2, start, stop, after, TOLERANCE)
    overshoot = overshoot_pct(time, y2, start, stop, before, after)

    # Common mode at the end of each phase, where the comparator and Cs read the outputs
    instants = [instant - GUARD for window in windows for instant in window]
    instants = [instant for instant in instants if instant >= POWER_UP_CLOCKS * PERIOD]
    if len(instants) < 4:
        raise MeasurementError(f"fewer than four phase ends after {POWER_UP_CLOCKS} clocks")
    error = max(abs(float(np.interp(instant, time, common))) for instant in instants)

    return {"settle_ns": settle * 1e9, "overshoot_pct": overshoot, "cm_error_mv": error * 1e3, "step_mv": step * 1e3}


def main():
    return post_script("settle", measure, TABLE, COLUMNS)


if __name__ == "__main__":
    sys.exit(main())

"""Where the DAC's filtered bias lines settle, from the lines bench's release and held runs."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .noise import read_values
from .waveform import crossings, read_table

LINES = ("p", "n", "c")
NAMES = {"p": "vbp", "n": "vbn", "c": "vbnc"}
FILTERED = {"p": "v(xdac.vbp_filtered)", "n": "v(xdac.vbn_filtered)", "c": "v(xdac.vbnc_filtered)"}
DIODES = {"p": "v(ibdac)", "n": "v(xdac.vbn)", "c": "v(xdac.vbnc)"}
RELEASE_P = "v(xdac.release_p)"
RELEASE_N = "v(xdac.release_n)"
RESET = "v(rst_n)"

# A bypass gate within this much of its rail holds its bypass off by several decades
GATE_MARGIN = 0.2

# the capture is read as the mean of the last microsecond of the release run
CAPTURE_WINDOW = 1e-6


def release(table):
    """Release time in us from rst_n at half supply to both bypass gates near their rails, and
    each line's offset from its diode node in mV at the end of the run."""
    for column in (RESET, RELEASE_P, RELEASE_N) + tuple(FILTERED.values()) + tuple(DIODES.values()):
        if column not in table:
            raise MeasurementError(f"the release table has no column {column}")
    time = table["time"]
    supply = float(np.max(table[RESET]))
    if supply <= 0:
        raise MeasurementError("rst_n never rises in the release run")
    start = crossings(time, table[RESET], supply / 2, rising=True)
    if len(start) == 0:
        raise MeasurementError("rst_n never crosses half the supply")
    ends = []
    for column, level, rising in ((RELEASE_P, supply - GATE_MARGIN, True), (RELEASE_N, GATE_MARGIN, False)):
        found = crossings(time, table[column], level, rising=rising)
        found = found[found > start[0]]
        if len(found) == 0:
            raise MeasurementError(f"{column} does not reach {level:.2f} V by the end of the release run")
        ends.append(found[0])
    figures = {"release_us": (max(ends) - start[0]) * 1e6}

    window = time >= time[-1] - CAPTURE_WINDOW
    if np.count_nonzero(window) < 2:
        raise MeasurementError("too few points in the last microsecond of the release run")
    for line in LINES:
        offset = np.mean(table[FILTERED[line]][window] - table[DIODES[line]][window])
        figures[f"{NAMES[line]}_capture_mv"] = float(offset) * 1e3
    return figures


def settled_offset(offsets, conduction):
    """Offset in mV at which the line's conduction current averages zero, by linear
    interpolation between the held voltages that bracket it (extrapolated past the ends)."""
    offsets = np.asarray(offsets, dtype=float)
    conduction = np.asarray(conduction, dtype=float)
    order = np.argsort(offsets)
    offsets, conduction = offsets[order], conduction[order]
    if len(offsets) < 2 or np.any(np.diff(offsets) <= 0):
        raise MeasurementError("the held runs need two different voltages or more")
    if conduction[-1] <= conduction[0]:
        raise MeasurementError("the conduction current does not rise with the line's voltage, so a sign is wrong")
    below = np.flatnonzero(conduction <= 0)
    above = np.flatnonzero(conduction > 0)
    if len(below) and len(above) and below[-1] + 1 == above[0]:
        low = below[-1]
    elif not len(below):
        low = 0
    elif not len(above):
        low = len(offsets) - 2
    else:
        raise MeasurementError("the conduction current crosses zero more than once")
    x1, x2 = offsets[low], offsets[low + 1]
    y1, y2 = conduction[low], conduction[low + 1]
    if y2 == y1:
        raise MeasurementError("two held runs gave the same conduction current")
    return float(x1 - y1 * (x2 - x1) / (y2 - y1))


def held(table, sensitivity, capture):
    """Settled offsets, currents pumped by the switching and Idac shifts from the held runs."""
    for column in ["offset_mv"] + [f"{kind}_{line}" for kind in ("static", "conduction", "source") for line in LINES]:
        if column not in table:
            raise MeasurementError(f"the held table has no column {column}")
    offsets = table["offset_mv"]
    zero = np.flatnonzero(offsets == 0)
    if len(zero) != 1:
        raise MeasurementError("the held runs must include the lines at their diode nodes")
    figures = {}
    settled_shift = capture_shift = 0.0
    for line in LINES:
        name = NAMES[line]
        try:
            slope = sensitivity[f"idac_per_mv_{line}"]
        except KeyError:
            raise MeasurementError(f"no idac_per_mv_{line} in the sensitivities") from None
        static = table[f"static_{line}"]
        conduction = table[f"conduction_{line}"]
        settled = settled_offset(offsets, conduction)
        figures[f"{name}_settled_mv"] = settled
        figures[f"{name}_pumped_fa"] = float(conduction[zero[0]] - static[zero[0]]) * 1e15
        figures[f"{name}_residual_pa"] = float(-table[f"source_{line}"][zero[0]] - conduction[zero[0]]) * 1e12
        figures[f"{name}_idac_per_mv_pct"] = slope
        settled_shift += slope * settled
        capture_shift += slope * capture[f"{name}_capture_mv"]
    figures["idac_settled_pct"] = settled_shift
    figures["idac_capture_pct"] = capture_shift
    return figures


def measure(folder):
    folder = Path(folder)
    capture = release(read_table(folder / "lines_release.txt"))
    figures = dict(capture)
    figures.update(held(read_table(folder / "lines_held.txt"), read_values(folder / "lines_sensitivity.txt"), capture))
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set")
        figures = measure(folder)
    except MeasurementError as error:
        print(f"lines: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

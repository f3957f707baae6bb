"""Recovery of the whole loop from an input burst beyond full scale."""

import sys

import numpy as np

from . import PERIOD, MeasurementError
from .bitstream import OUTPUTS, sample_bits
from .waveform import post_script, supply_voltage

TABLE = "loop.txt"

# Clock numbers of the overload bench: start-up, quiet reference, burst, recovery
SKIP = 64
BURST = (128, 192)
END = 320

# A clock has recovered once every later window of this many clocks holds the quiet density
WINDOW = 32
DENSITY_TOLERANCE = 0.05


def window_densities(bits, window=WINDOW):
    """Ones density of each run of window clocks, by its first clock."""
    sums = np.convolve(bits, np.ones(window), mode="valid")
    return sums / window


def recovery_clocks(bits, burst_end, reference, window=WINDOW, tolerance=DENSITY_TOLERANCE):
    """Clocks after burst_end until every later window's density stays within tolerance of reference."""
    densities = window_densities(bits, window)
    after = densities[burst_end:]
    if after.size == 0:
        raise MeasurementError("no whole window after the burst")
    outside = np.flatnonzero(np.abs(after - reference) > tolerance)
    if outside.size and outside[-1] == after.size - 1:
        raise MeasurementError("the loop had not recovered by the end of the record")
    return 0 if outside.size == 0 else int(outside[-1] + 1)


def integrator_range_pct(table, start, stop, supply):
    """Lowest and highest of each integrator's two outputs between start and stop, in % of the supply."""
    window = (table["time"] >= start) & (table["time"] <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("no samples in the window")
    ranges = {}
    for stage, names in (("y1", OUTPUTS[:2]), ("y2", OUTPUTS[2:])):
        ranges[stage] = (100 * min(float(table[name][window].min()) for name in names) / supply,
                         100 * max(float(table[name][window].max()) for name in names) / supply)
    return ranges


def measure(table, supply):
    bits, first, _ = sample_bits(table["time"], table["v(clk)"], table["v(dout)"], supply / 2, SKIP, END - SKIP)
    burst = (BURST[0] - SKIP, BURST[1] - SKIP)
    reference = float(np.mean(bits[:burst[0]]))
    figures = {
        "density_before": reference,
        "density_burst": float(np.mean(bits[burst[0]:burst[1]])),
        "density_after": float(np.mean(bits[-64:])),
        "recovery_clocks": recovery_clocks(bits, burst[1], reference),
    }
    start = first + burst[0] * PERIOD
    stop = first + (burst[1] + 16) * PERIOD
    for stage, (low, high) in integrator_range_pct(table, start, stop, supply).items():
        figures[f"{stage}_low_pct"] = low
        figures[f"{stage}_high_pct"] = high
    return figures


def main():
    return post_script("overload", lambda table: measure(table, supply_voltage()), TABLE,
                       ["time", "v(clk)", "v(dout)", *OUTPUTS])


if __name__ == "__main__":
    sys.exit(main())

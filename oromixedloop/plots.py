"""Plots of the datasheet: the loop's swings against input level, and a sine run.

Run as `python -m oromixedloop.plots [LOOP_TABLE]`; it writes doc/loop_swings.png
and, given the loop.txt table of a sine run, doc/sine_tt.png.
"""

import sys
from pathlib import Path

import numpy as np

from .bitstream import OUTPUTS
from .loop import A1_SPREAD, DAC_EDGE_SPIKE_V, POINTS, SUPPLIES, overload, swing_pct, sweep
from .waveform import crossings, read_table

DOC = Path(__file__).resolve().parent.parent / "doc"


def loop_swings(path, a1=0.24, a2=0.25, ratio=0.6, points=POINTS):
    import matplotlib.pyplot as plt

    amplitudes = np.round(np.arange(0.3, 1.0, 0.02), 4)
    rows = sweep(1.0, a2, ratio, amplitudes, points)
    largest = a1 * A1_SPREAD
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    left.plot(amplitudes, [row["sqnr_db"] for row in rows], "k.-")
    left.axvline(overload(rows), color="gray", linestyle=":")
    left.set_xlabel("input, full scale")
    left.set_ylabel("ideal SQNR, dB")
    for name, style, spike in (("y1_peak", "b.-", DAC_EDGE_SPIKE_V), ("y2_peak", "r.-", 0.0)):
        low = [swing_pct(largest * row[name] + spike, min(SUPPLIES))[0] for row in rows]
        right.plot(amplitudes, low, style, label=name.split("_")[0])
    right.axhline(20, color="gray", linestyle=":")
    right.set_xlabel("input, full scale")
    right.set_ylabel(f"lowest output at {min(SUPPLIES)} V, %")
    right.legend()
    figure.suptitle(f"a1 = {largest:.3f} (largest), a2 = {a2}, b1/b2 = {ratio}, {points} clocks a point", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def sine_run(table_path, path, supply=1.8):
    import matplotlib.pyplot as plt

    table = read_table(table_path, ["time", "v(clk)", "v(dout)", *OUTPUTS])
    time = table["time"]
    edges = crossings(time, table["v(clk)"], supply / 2, rising=False)
    bits = np.interp(edges, time, table["v(dout)"]) > supply / 2
    # a moving average of 32 bits shows the tone under the quantization noise
    average = np.convolve(2 * bits - 1.0, np.ones(32) / 32, mode="same")
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(8, 4.5), sharex=True)
    for name in OUTPUTS:
        top.plot(time * 1e6, table[name], linewidth=0.5, label=name[7:-1])
    top.set_ylabel("V")
    top.legend(ncol=4, fontsize=8)
    bottom.plot(edges * 1e6, average, "k", linewidth=0.8)
    bottom.set_ylabel("DOUT, 32-bit average")
    bottom.set_xlabel("us")
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    loop_swings(DOC / "loop_swings.png")
    if argv:
        sine_run(argv[0], DOC / "sine_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())

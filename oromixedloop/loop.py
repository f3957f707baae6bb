"""Discrete-time design of the loop: coefficients, swings and component values.

With the DAC pulse wholly inside each period the loop is exactly

    y1[n+1] = y1[n] + a1 (u[n] - v[n])
    y2[n+1] = y2[n] + a2 y1[n]
    v[n]    = sign(b1 y1[n] + b2 y2[n])

with u, v and the differential states in volts of the 1 V full scale. The
states scale with a1 and y2 with a2, while the bit stream depends only on
b1/b2 over a2, so we pick a2 for the swing of y2 and b1/b2 for the noise
shaping. Between samples y1 also moves: the input current flows all period
and the DAC current, twice its average, only during its half-period window, so
y1 peaks at the ends of the window. Run as `python -m oromixedloop.loop`.
"""

import argparse
import math
from dataclasses import dataclass

import numpy as np

from . import FCLK, PERIOD

BAND_HZ = (20.0, 10e3)
OSR = 128
# a1 = T/(Rs Ci) at the resistors-and-capacitors-low corner, over its typical value
A1_SPREAD = 0.41 / 0.3
SUPPLIES = (1.7, 1.9)
SWING_LIMITS_PCT = (20.0, 80.0)
# kept free below 20 % for the output common-mode error and OTA offsets
SWING_MARGIN_PCT = 2.0
# Largest jump of y1 (differential) at a DAC window edge on transistors, against the
# integration direction, while OTA1 slews the new current step
DAC_EDGE_SPIKE_V = 0.15
# Fewer clocks than this pick a1 = 0.30 and b1/b2 = 0.5, because the overload estimate
# of a short run lands one amplitude step lower
POINTS = 2**17
RS_OHM = 16e3
RS_UNIT_OHM = 8e3
R1_OHM = 1e6
DAC_START = 15e-9 / PERIOD


@dataclass
class Run:
    bits: np.ndarray
    y1: np.ndarray
    y2: np.ndarray
    y1_window_low: float
    y1_window_high: float


def simulate(u, a1, a2, b1, b2, y1=0.0, y2=0.0, window_start=DAC_START):
    """Run the loop on the input sequence u; the states start at y1, y2."""
    u = np.asarray(u, dtype=float)
    bits = np.empty(u.size, dtype=np.int8)
    states1 = np.empty(u.size)
    states2 = np.empty(u.size)
    low = high = y1
    for n, un in enumerate(u):
        v = 1 if b1 * y1 + b2 * y2 >= 0 else -1
        bits[n], states1[n], states2[n] = v, y1, y2
        # y1 at the start and at the end of the DAC window
        opening = y1 + a1 * un * window_start
        closing = y1 + a1 * (un * (window_start + 0.5) - v)
        low, high = min(low, opening, closing), max(high, opening, closing)
        y1, y2 = y1 + a1 * (un - v), y2 + a2 * y1
    return Run(bits, states1, states2, low, high)


def coherent_frequency(frequency, points, fclk=FCLK):
    """The nearest frequency with an odd number of cycles in the record."""
    cycles = max(1, round(frequency * points / fclk))
    cycles += 1 - cycles % 2
    return cycles * fclk / points


def sndr_db(bits, frequency, fclk=FCLK, band=BAND_HZ, leak_bins=3):
    """SNDR of a coherent tone in the bit stream, Hann window, mean removed."""
    levels = np.asarray(bits, dtype=float)
    levels = levels - levels.mean()
    points = levels.size
    power = np.abs(np.fft.rfft(levels * np.hanning(points))) ** 2
    bin_hz = fclk / points
    tone = round(frequency / bin_hz)
    first, last = max(1, math.ceil(band[0] / bin_hz)), math.floor(band[1] / bin_hz)
    signal = power[tone - leak_bins:tone + leak_bins + 1].sum()
    inband = power[first:last + 1].sum() - signal
    return 10 * math.log10(signal / inband)


def sweep(a1, a2, ratio, amplitudes, points=POINTS, tone_hz=3.35e3):
    """SQNR and swings at each amplitude; ratio is b1/b2."""
    frequency = coherent_frequency(tone_hz, points)
    phase = 2 * np.pi * frequency / FCLK * np.arange(points)
    rows = []
    for amplitude in amplitudes:
        run = simulate(amplitude * np.sin(phase), a1, a2, ratio, 1.0)
        rows.append({
            "amplitude": amplitude,
            "sqnr_db": sndr_db(run.bits, frequency),
            "y1_peak": max(abs(run.y1_window_low), abs(run.y1_window_high), float(np.abs(run.y1).max())),
            "y2_peak": float(np.abs(run.y2).max()),
        })
    return rows


def overload(rows, drop_db=3.0):
    """Largest amplitude, above the SQNR peak, before the SQNR falls drop_db below that peak."""
    best = max(range(len(rows)), key=lambda index: rows[index]["sqnr_db"])
    peak = rows[best]["sqnr_db"]
    last = rows[best]
    for row in rows[best + 1:]:
        if row["sqnr_db"] < peak - drop_db:
            break
        last = row
    return last["amplitude"]


def swing_pct(peak, supply):
    """Lowest and highest single-ended output, in % of the supply, for a differential peak."""
    half = supply / 2
    return 100 * (half - peak / 2) / supply, 100 * (half + peak / 2) / supply


def components(a1=0.24, a2=0.25, ratio=0.6, rs=RS_OHM, r1=R1_OHM, cs=0.4e-12):
    """Component values that give the coefficients at typical."""
    return {
        "Rs_ohm": rs,
        "Ci_F": 1 / (a1 * FCLK * rs),
        "Idac_A": 1.0 / rs,
        "Rref_ohm": rs / 4,
        "Iref_A": 0.5 / (rs / 4),
        "Cs_F": cs,
        "Ci2_F": cs / a2,
        "R1_ohm": r1,
        "R2_ohm": r1 * ratio,
    }


def lowest_output_pct(peak, supplies=SUPPLIES):
    """The lowest single-ended output over the supplies, in % of each supply."""
    return min(swing_pct(peak, supply)[0] for supply in supplies)


def choose(amplitudes, a1_candidates=(0.30, 0.27, 0.24), a2_candidates=(0.25, 0.2), ratios=(0.5, 0.6, 0.7),
           points=POINTS, settle_input=1.6, settle_step=0.4, supplies=SUPPLIES, run=sweep):
    """Coefficients whose swings fit at the largest a1 and both supply ends up to overload.

    The bit stream does not depend on a1, so each (a2, b1/b2) is simulated once at
    a1 = 1 and its states are scaled; y1 also carries the DAC-edge spike. a2 must give
    the settling test's 0.4 V step from a 1.6 V input, the largest the sampling switches
    pass at 1.7 V. Among the candidates that fit we take the largest a1 (the smallest
    Ci), then the best SQNR.
    """
    report = []
    for a2 in a2_candidates:
        for ratio in ratios:
            rows = run(1.0, a2, ratio, amplitudes, points)
            limit = overload(rows)
            below = [row for row in rows if row["amplitude"] <= limit]
            peak = max(row["sqnr_db"] for row in rows)
            for a1 in a1_candidates:
                largest = a1 * A1_SPREAD
                y1 = largest * max(row["y1_peak"] for row in below) + DAC_EDGE_SPIKE_V
                y2 = largest * max(row["y2_peak"] for row in below)
                worst = lowest_output_pct(max(y1, y2), supplies)
                fits = worst >= SWING_LIMITS_PCT[0] + SWING_MARGIN_PCT and a2 * settle_input >= settle_step - 1e-9
                report.append({"a1": a1, "a1_largest": largest, "a2": a2, "ratio": ratio, "overload": limit,
                               "peak_sqnr_db": peak, "y1_peak": y1, "y2_peak": y2, "low_pct": worst, "fits": fits})
    fitting = [row for row in report if row["fits"]]
    if not fitting:
        return None, report
    best_a1 = max(row["a1"] for row in fitting)
    chosen = max((row for row in fitting if row["a1"] == best_a1), key=lambda row: row["peak_sqnr_db"])
    return chosen, report


def main(argv=None):
    parser = argparse.ArgumentParser(description="Choose the loop coefficients and print the component values.")
    parser.add_argument("--points", type=int, default=POINTS, help="clocks of each run")
    parser.add_argument("--step", type=float, default=0.02, help="amplitude step, full scale")
    args = parser.parse_args(argv)
    amplitudes = np.round(np.arange(0.5, 1.0, args.step), 4)
    chosen, report = choose(amplitudes, points=args.points)
    print(f"largest a1 = {A1_SPREAD:.3f} x typical (resistors and capacitors low), supplies {SUPPLIES} V, {args.points} clocks a run")
    print(f"y1 includes a DAC-edge spike of {DAC_EDGE_SPIKE_V} V")
    print(" a1    (largest)  a2    b1/b2  overload  peak SQNR  y1 peak  y2 peak  lowest output")
    for row in report:
        print(f" {row['a1']:.2f}  ({row['a1_largest']:.3f})    {row['a2']:.2f}  {row['ratio']:.2f}   {row['overload']:.2f}      {row['peak_sqnr_db']:.1f} dB   "
              f"{row['y1_peak']:.3f} V  {row['y2_peak']:.3f} V  {row['low_pct']:.1f} %{'' if row['fits'] else '  (misses)'}")
    if chosen is None:
        print(f"no candidate keeps both integrators {SWING_MARGIN_PCT} % inside 20 to 80 % of the supply")
        return 1
    values = components(a1=chosen["a1"], a2=chosen["a2"], ratio=chosen["ratio"])
    print(f"chosen: a1 = {chosen['a1']} at typical, a2 = {chosen['a2']}, b1/b2 = {chosen['ratio']}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

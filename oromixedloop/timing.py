"""Clock-path margins on the timing bench: decision before retiming, DOUT before the DAC window,
non-overlap of the two phases and bottom plate first."""

import sys

import numpy as np

from . import MeasurementError
from .waveform import crossings, post_script

TABLE = "timing.txt"
COLUMNS = [
    "v(clk)", "v(clkc)", "v(qp)", "v(qn)", "v(decision)", "v(xclk.retime)", "v(dout)", "v(xclk.doutb)",
    "v(dz)", "v(dp)", "v(dn)", "v(ph1)", "v(ph1b)", "v(ph1e)", "v(ph1eb)", "v(ph2)", "v(ph2b)", "v(ph2e)", "v(ph2eb)",
]

# The first clocks take the latches and the flop out of their power-up states and are not counted.
SKIP = 2

# Every event must follow the CLK edge that causes it within this time.
LIMIT = 20e-9

# The comparator's input must be at least this far from zero for its decision to be checked.
SMALLEST_INPUT = 0.5e-3

# Each phase's lines as (column, rising) for turning its switches off and on, early phase first.
# The true lines gate NMOS switches and the complements PMOS ones.
PHASE_OFF = {
    1: [("v(ph1e)", False), ("v(ph1eb)", True), ("v(ph1)", False), ("v(ph1b)", True)],
    2: [("v(ph2e)", False), ("v(ph2eb)", True), ("v(ph2)", False), ("v(ph2b)", True)],
}
PHASE_ON = {
    1: [("v(ph1e)", True), ("v(ph1eb)", False), ("v(ph1)", True), ("v(ph1b)", False)],
    2: [("v(ph2e)", True), ("v(ph2eb)", False), ("v(ph2)", True), ("v(ph2b)", False)],
}


def first_after(time, signal, level, rising, edge, what):
    """The first crossing in the given direction within LIMIT of the edge."""
    found = crossings(time, signal, level, rising)
    found = found[(found > edge) & (found <= edge + LIMIT)]
    if not found.size:
        direction = "rise" if rising else "fall"
        raise MeasurementError(f"{what} does not {direction} within {LIMIT * 1e9:g} ns of the CLK edge at {edge * 1e9:.2f} ns")
    return float(found[0])


def settled(time, signal, level, start, stop, high, what):
    """Last crossing of the level between start and stop, after checking that the signal ends there
    on the expected side; None when it never crossed."""
    if (np.interp(stop, time, signal) > level) != high:
        raise MeasurementError(f"{what} is {'low' if high else 'high'} at {stop * 1e9:.2f} ns, where it should be {'high' if high else 'low'}")
    both = np.concatenate([crossings(time, signal, level, True), crossings(time, signal, level, False)])
    both = both[(both > start) & (both < stop)]
    return float(both.max()) if both.size else None


def phase_change(time, table, level, edge, closing, opening):
    """Instants at one CLK edge, where phase closing ends and phase opening starts:
    (non-overlap, bottom plate first, late off, late on, early off, early on).

    Non-overlap runs from the last line of the closing phase to go off to the first line of the
    opening phase to come on, over all eight lines. Bottom plate first runs from the early phase
    going off to the first of the late pair going off. The early complements gate no switch,
    because the bottom-plate switches are NMOS, so they do not count there.
    """
    off = [first_after(time, table[name], level, rising, edge, name) for name, rising in PHASE_OFF[closing]]
    on = [first_after(time, table[name], level, rising, edge, name) for name, rising in PHASE_ON[opening]]
    early_off, late_off = off[0], min(off[2:])
    return min(on) - max(off), late_off - early_off, max(off[2:]), min(on[2:]), early_off, on[0]


def measure(table):
    """Worst margins over the counted clocks, with the latest time of each event after its CLK edge."""
    time = table["time"]
    clk = table["v(clk)"]
    if clk.max() - clk.min() < 1.0:
        raise MeasurementError("CLK never switches")
    level = 0.5 * (clk.max() + clk.min())

    rises = crossings(time, clk, level, True)
    falls = crossings(time, clk, level, False)
    if rises.size < SKIP + 2:
        raise MeasurementError(f"{rises.size} CLK rising edges; the bench needs at least {SKIP + 2}")
    period = float(np.median(np.diff(rises)))

    rows = []
    for rise, following in zip(rises[SKIP:-1], rises[SKIP + 1:]):
        fall = falls[(falls > rise) & (falls < following)]
        if fall.size != 1:
            raise MeasurementError(f"no single CLK fall between the rising edges at {rise * 1e9:.2f} and {following * 1e9:.2f} ns")
        fall = float(fall[0])

        # comparator, retiming flop and its complement
        fired = first_after(time, table["v(clkc)"], level, True, rise, "clkc")
        difference = float(np.interp(fired, time, table["v(qp)"] - table["v(qn)"]))
        if abs(difference) < SMALLEST_INPUT:
            raise MeasurementError(f"the comparator's input is {difference * 1e3:.3f} mV at {fired * 1e9:.2f} ns, too small to check its decision")
        high = difference > 0
        decision = settled(time, table["v(decision)"], level, rise, following, high, "the decision")
        decision = fired if decision is None else decision
        retime = first_after(time, table["v(xclk.retime)"], level, True, rise, "the retiming clock")
        outputs = []
        for name, expected in (("v(dout)", high), ("v(xclk.doutb)", not high)):
            changed = settled(time, table[name], level, rise, following, expected, name)
            if changed is not None and changed < retime:
                raise MeasurementError(f"{name} moves at {changed * 1e9:.2f} ns, before the retiming clock at {retime * 1e9:.2f} ns")
            outputs.append(retime if changed is None else changed)
        valid = max(outputs)

        # DAC window and the side that it steers
        opens = first_after(time, table["v(dz)"], level, False, rise, "dz")
        closes = first_after(time, table["v(dz)"], level, True, fall, "dz")
        middle = 0.5 * (opens + closes)
        for name, expected in (("v(dp)", high), ("v(dn)", not high)):
            if (np.interp(middle, time, table[name]) > level) != expected:
                raise MeasurementError(f"{name} is {'low' if expected else 'high'} in the DAC window at {middle * 1e9:.2f} ns for a decision {'1' if high else '0'}")

        # phase 1 to phase 2 at CLK rising, back at CLK falling
        gap_rise, bottom_rise, ph1_off, ph2_on, ph1e_off, ph2e_on = phase_change(time, table, level, rise, 1, 2)
        gap_fall, bottom_fall, ph2_off, ph1_on, ph2e_off, ph1e_on = phase_change(time, table, level, fall, 2, 1)

        rows.append({
            "decision_margin_ns": retime - decision,
            "dout_margin_ns": opens - valid,
            "nonoverlap_ns": min(gap_rise, gap_fall),
            "bottom_plate_ns": min(bottom_rise, bottom_fall),
            "clkc_ns": fired - rise,
            "decision_ns": decision - rise,
            "retime_ns": retime - rise,
            "dout_ns": valid - rise,
            "window_open_ns": opens - rise,
            "window_close_ns": closes - fall,
            "window_ns": closes - opens,
            "ph1e_off_ns": ph1e_off - rise,
            "ph1_off_ns": ph1_off - rise,
            "ph2e_on_ns": ph2e_on - rise,
            "ph2_on_ns": ph2_on - rise,
            "ph2e_off_ns": ph2e_off - fall,
            "ph2_off_ns": ph2_off - fall,
            "ph1e_on_ns": ph1e_on - fall,
            "ph1_on_ns": ph1_on - fall,
        })

    figures = {}
    for name in rows[0]:
        values = [row[name] * 1e9 for row in rows]
        # margins and the window are worst at their smallest, delays at their largest
        worst = min if name.endswith("margin_ns") or name in ("nonoverlap_ns", "bottom_plate_ns", "window_ns") else max
        figures[name] = worst(values)
    figures["clocks"] = len(rows)
    figures["period_ns"] = period * 1e9
    return figures


def main():
    return post_script("timing", measure, TABLE, COLUMNS)


if __name__ == "__main__":
    sys.exit(main())

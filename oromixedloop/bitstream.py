"""Figures of a whole-loop run: the bit stream, its tone, the integrator swings and the decisions.

The loop benches write one table (loop.txt) with the clock, DOUT, the four
integrator outputs, the comparator's clock and its two inputs. DOUT is retimed
a few nanoseconds after the rising clock edge, so we read it at each falling
edge, and check it against the sign of the adder's difference at the
comparator's own rising edge just before, and count any change of DOUT away from
the retiming edge.
"""

import math
import sys

import numpy as np

from . import FCLK, FULL_SCALE, PERIOD, MeasurementError
from .waveform import crossings, post_script, supply_voltage

# Clocks of each loop bench: the first ones hold the supply ramp and start-up
RUNS = {
    "sine": {"skip": 64, "clocks": 448, "tone_hz": 3.35e3},
    "dc": {"skip": 64, "clocks": 256, "dac_step": True},
    "selftest": {"skip": 64, "clocks": 300, "decisions_only": True},
}
OUTPUTS = ("v(xdut.y1p)", "v(xdut.y1n)", "v(xdut.y2p)", "v(xdut.y2n)")
COMPARATOR = ("v(xdut.clkc)", "v(xdut.qp)", "v(xdut.qn)")

# A decision against an adder difference below this is left to the comparator's offset and noise
DECISION_MARGIN = 1e-3
# The difference is read where the comparator clock starts to rise, before any kickback
CLOCK_START = 0.1
# DOUT changes only when the retiming flop's clock, tap 6 of the delay line, rises: 1.8 to 3.3 ns
# after CLK over the corners. A change outside this window after a rising CLK is a glitch, which
# the self-test logic, sampling DOUT at the rising CLK, and the DAC window would take.
RETIME_WINDOW = (0.5e-9, 12e-9)


def sample_bits(time, clock, dout, threshold, skip, clocks):
    """DOUT at the falling clock edges from clock number skip on, as 0 and 1."""
    edges = crossings(time, clock, threshold, rising=False)
    if edges.size < skip + clocks:
        raise MeasurementError(f"the record holds {edges.size} clocks, {skip + clocks} needed")
    levels = np.interp(edges[skip:skip + clocks], time, dout)
    undecided = np.abs(levels - threshold) < 0.25 * threshold
    if np.any(undecided):
        raise MeasurementError(f"DOUT is between levels at {np.count_nonzero(undecided)} edges")
    return (levels > threshold).astype(int), edges[skip], edges[skip + clocks - 1]


def comparator_offset(levels, bits, span=0.05, step=0.1e-3):
    """The decision threshold that the fewest decisions contradict, searched over +-span.

    Mismatch gives the StrongARM an offset of several mV, which decides every input inside
    it the same way. A wrong step of the simulator instead flips decisions of either sign
    far from any single threshold, so it is not absorbed.
    """
    thresholds = np.arange(-span, span + step / 2, step)
    against = [np.count_nonzero((levels > threshold) != (bits == 1)) for threshold in thresholds]
    best = np.flatnonzero(np.asarray(against) == min(against))
    return float(thresholds[best].mean())


def wrong_decisions(time, clock, comparator_clock, difference, dout, supply, skip, clocks, margin=DECISION_MARGIN):
    """Decisions against the adder difference by more than margin, the comparator's offset and the smallest difference.

    Each bit is DOUT at a falling clock edge; its decision was taken at the comparator
    clock's last rising edge before that, where we read qp - qn. DOUT high means that
    qp - qn was above the comparator's threshold, which is fitted to the run.
    """
    bits, _, _ = sample_bits(time, clock, dout, supply / 2, skip, clocks)
    edges = comparator_edges(time, clock, comparator_clock, supply, skip, clocks)
    levels = np.interp(edges, time, difference)
    offset = comparator_offset(levels, bits)
    relative = levels - offset
    wrong = (np.abs(relative) > margin) & ((relative > 0) != (bits == 1))
    return int(np.count_nonzero(wrong)), offset, float(np.min(np.abs(levels)))


def comparator_edges(time, clock, comparator_clock, supply, skip, clocks):
    """The comparator clock's start before each counted falling edge of CLK."""
    falling = crossings(time, clock, supply / 2, rising=False)[skip:skip + clocks]
    starts = crossings(time, comparator_clock, CLOCK_START * supply, rising=True)
    index = np.searchsorted(starts, falling) - 1
    if falling.size < clocks or np.any(index < 0) or np.any(falling - starts[np.maximum(index, 0)] > 0.75 * PERIOD):
        raise MeasurementError("a counted clock has no comparator clock edge in the period before it")
    return starts[index]


def dac_step(states, bits):
    """DAC step of the first integrator, fitted clock by clock, and the fit's rms residual.

    With a constant input the loop's first equation reads y1[n+1] - y1[n] = c - k v[n], with
    v = +1 for a one, so k is a1 times the full scale. states holds y1 at each decision.
    """
    states = np.asarray(states, dtype=float)
    levels = 2.0 * np.asarray(bits, dtype=float) - 1.0
    if states.size != levels.size or states.size < 8:
        raise MeasurementError("too few or unequal states and decisions for the DAC step fit")
    if np.all(levels == levels[0]):
        raise MeasurementError("every decision is the same, so the DAC step cannot be told from the input")
    steps = np.diff(states)
    basis = np.column_stack([levels[:-1], np.ones(steps.size)])
    coefficients, *_ = np.linalg.lstsq(basis, steps, rcond=None)
    residual = steps - basis @ coefficients
    slope = coefficients[0]
    return float(-slope), float(np.sqrt(np.mean(residual ** 2)))


def dout_glitches(time, clock, dout, threshold, start, stop, window=RETIME_WINDOW):
    """DOUT crossings between start and stop that fall outside the retiming window after a rising CLK."""
    rising = crossings(time, clock, threshold, rising=True)
    changes = np.sort(np.concatenate([crossings(time, dout, threshold, rising=True),
                                      crossings(time, dout, threshold, rising=False)]))
    changes = changes[(changes >= start) & (changes <= stop)]
    index = np.searchsorted(rising, changes, side="right") - 1
    if np.any(index < 0):
        raise MeasurementError("DOUT changes in the counted clocks before any rising clock edge")
    delay = changes - rising[index]
    return int(np.count_nonzero((delay < window[0]) | (delay > window[1])))


def ones_density(bits):
    if len(bits) == 0:
        raise MeasurementError("no bits")
    return float(np.mean(bits))


def tone_amplitude(bits, frequency, fclk=FCLK):
    """Amplitude, in full scale, of a tone of known frequency in a bit stream.

    The bits map to -1 and +1 and are fitted by least squares with a sine, a
    cosine and an offset, so the phase and the offset are free.
    """
    bits = np.asarray(bits, dtype=float)
    if bits.size < 16:
        raise MeasurementError("too few bits for a tone fit")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasurementError("the bit stream holds values other than 0 and 1")
    levels = 2 * bits - 1
    phase = 2 * np.pi * frequency / fclk * np.arange(bits.size)
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(bits.size)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, levels, rcond=None)
    return float(math.hypot(sine, cosine))


def swings_pct(table, start, stop, supply):
    """Lowest and highest integrator output between start and stop, in % of the supply."""
    window = (table["time"] >= start) & (table["time"] <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("no samples in the swing window")
    low = min(float(table[name][window].min()) for name in OUTPUTS)
    high = max(float(table[name][window].max()) for name in OUTPUTS)
    return 100 * low / supply, 100 * high / supply


def decisions(kind, table, supply):
    run = RUNS[kind]
    clock, qp, qn = (table[name] for name in COMPARATOR)
    wrong, offset, smallest = wrong_decisions(table["time"], table["v(clk)"], clock, qp - qn, table["v(dout)"], supply,
                                              run["skip"], run["clocks"])
    # from the rising edge before the first counted bit to the one after the last
    falling = crossings(table["time"], table["v(clk)"], supply / 2, rising=False)
    start = falling[run["skip"]] - 0.75 * PERIOD
    stop = falling[run["skip"] + run["clocks"] - 1] + 0.25 * PERIOD
    glitches = dout_glitches(table["time"], table["v(clk)"], table["v(dout)"], supply / 2, start, stop)
    return {"wrong_decisions": wrong, "comparator_offset_mv": 1e3 * offset, "smallest_difference_mv": 1e3 * smallest,
            "dout_glitches": glitches}


def measure(kind, table, supply):
    run = RUNS[kind]
    if run.get("decisions_only"):
        return decisions(kind, table, supply)
    bits, start, stop = sample_bits(table["time"], table["v(clk)"], table["v(dout)"], supply / 2, run["skip"], run["clocks"])
    figures = {"ones_density": ones_density(bits)}
    low, high = swings_pct(table, start, stop, supply)
    figures |= {"swing_low_pct": low, "swing_high_pct": high}
    window = (table["time"] >= start) & (table["time"] <= stop)
    figures["y1_mean_mv"] = 1e3 * float(np.mean(table[OUTPUTS[0]][window] - table[OUTPUTS[1]][window]))
    if "tone_hz" in run:
        figures["tone_dbfs"] = 20 * math.log10(tone_amplitude(bits, run["tone_hz"]))
    if run.get("dac_step"):
        edges = comparator_edges(table["time"], table["v(clk)"], table[COMPARATOR[0]], supply, run["skip"], run["clocks"])
        y1 = table[OUTPUTS[0]] - table[OUTPUTS[1]]
        step, residual = dac_step(np.interp(edges, table["time"], y1), bits)
        figures |= {"a1_dac": step / FULL_SCALE, "a1_dac_residual_mv": 1e3 * residual}
    return figures | decisions(kind, table, supply)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in RUNS:
        print(f"usage: python -m oromixedloop.bitstream {{{','.join(RUNS)}}}", file=sys.stderr)
        return 2
    return post_script("bitstream", lambda table: measure(argv[0], table, supply_voltage()),
                       "loop.txt", ["time", "v(clk)", "v(dout)", *COMPARATOR]
                       + ([] if RUNS[argv[0]].get("decisions_only") else list(OUTPUTS)))


if __name__ == "__main__":
    sys.exit(main())

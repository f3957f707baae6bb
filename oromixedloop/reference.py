"""Start-up, loop overshoot and vcm load regulation of the V-to-I reference on the vref bench."""

import sys

import numpy as np

from . import MeasurementError
from .waveform import overshoot_pct, post_script, settling_time

TABLE = "vref.txt"
COLUMNS = ["i(visource)", "i(visink)", "source_op", "sink_op", "v(rref_a)", "v(vcm)"]
# name: (transient, operating point)
CURRENTS = {"source": ("i(visource)", "source_op"), "sink": ("i(visink)", "sink_op")}

# Instants of the bench's stimulus
RAMP_END = 10e-6
STARTUP_END = 30e-6
QUIET = (31e-6, 35e-6)
HELD = (40e-6, 44e-6)
LOAD_ON = 46e-6
SOURCE_END = 56e-6
SINK_ON = 60e-6
SINK_END = 70e-6
STEP = 74e-6
STEP_END = 90e-6

# Read a level this long before the edge that ends it
GUARD = 0.1e-6

# 1% of the final current
TOLERANCE = 0.01

# The current must not move by more than this between the end of the start-up window and the
# quiet window. A larger drift means that start-up had not finished, so the final value is not final.
DRIFT = 0.0025

# A 10 mV step on 0.5 V moves the current by 2%
STEP_RANGE = (0.01, 0.03)


def level(time, signal, when):
    return float(np.interp(when, time, signal))


def mean_over(time, signal, window, what):
    inside = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points in the {what} ({window[0] * 1e6:g} to {window[1] * 1e6:g} us)")
    return float(np.mean(signal[inside])), float(np.max(np.abs(signal[inside] - np.mean(signal[inside]))))


def final_value(time, current, expected, name):
    """Mean of the quiet window, after checking that the DAC current flows the right way, holds still
    and agrees with the operating point, which has no start-up to go wrong."""
    final, wander = mean_over(time, current, QUIET, "quiet window")
    if final < 1e-6:
        raise MeasurementError(f"the {name} current is {final * 1e6:.3g} uA in the quiet window; the reference never started or the meter is reversed")
    if wander > DRIFT * final:
        raise MeasurementError(f"the {name} current wanders by {wander / final * 100:.2f}% within the quiet window")
    if abs(final - expected) > TOLERANCE * expected:
        raise MeasurementError(
            f"the {name} current settled at {final * 1e6:.4g} uA against {expected * 1e6:.4g} uA at the operating point; "
            "start-up ended in a wrong state"
        )
    return final


def startup(time, current, final, name):
    """Time from the end of the supply ramp until the current stays within 1% of its final value."""
    end = level(time, current, STARTUP_END)
    if abs(end - final) > DRIFT * final:
        raise MeasurementError(
            f"the {name} current is {(end - final) / final * 100:+.2f}% from the quiet window's value at "
            f"{STARTUP_END * 1e6:g} us; start-up has not finished"
        )
    return settling_time(time, current, RAMP_END, STARTUP_END, final, TOLERANCE * final)


def power_up_overshoot(time, current, final):
    """Largest excursion above the final value up to the end of the start-up window, in % of the final value."""
    window = time <= STARTUP_END
    return max(0.0, (float(current[window].max()) - final) / final * 100)


def step_overshoot(time, forced):
    """Overshoot of Iref on the vref step, in % of the step, after checking the step's size and sign.

    Iref is read as the voltage that the loop forces across Rref, which is linear. The DAC current
    cannot show this step, because its gate lines are held through the filters once rst_n is high.
    """
    initial = level(time, forced, STEP - GUARD)
    final = level(time, forced, STEP_END)
    relative = (final - initial) / initial
    if not STEP_RANGE[0] <= relative <= STEP_RANGE[1]:
        raise MeasurementError(f"Iref moved by {relative * 100:.2f}% on the vref step, not about +2%")
    return overshoot_pct(time, forced, STEP, STEP_END, initial, final)


def measure(table):
    """{startup_us, idac_overshoot_pct, release_shift_pct, overshoot_pct, vcm_shift_mv, vcm_peak_mv} from the vref bench."""
    time = table["time"]
    if time[-1] < STEP_END:
        raise MeasurementError(f"the record ends at {time[-1] * 1e6:.3g} us, before the vref step has settled")

    # Both meters read positive when the DAC sources into vgn and sinks from vgp.
    start, power_up, release = [], [], []
    for name, (column, operating_point) in CURRENTS.items():
        current = table[column]
        final = final_value(time, current, float(table[operating_point][0]), name)
        start.append(startup(time, current, final, name))
        power_up.append(power_up_overshoot(time, current, final))
        # rst_n rises after the quiet window; the filtered gate lines then hold the current
        held, _ = mean_over(time, current, HELD, "window after the release of rst_n")
        release.append((held - final) / final * 100)
    overshoot = step_overshoot(time, table["v(rref_a)"])

    vcm = table["v(vcm)"]
    unloaded = level(time, vcm, LOAD_ON - GUARD)
    settled = [level(time, vcm, SOURCE_END - GUARD), level(time, vcm, SINK_END - GUARD)]
    shift = max(abs(value - unloaded) for value in settled)
    window = (time >= LOAD_ON) & (time <= STEP)
    peak = float(np.max(np.abs(vcm[window] - unloaded)))

    return {
        "startup_us": max(start) * 1e6,
        "idac_overshoot_pct": max(power_up),
        "release_shift_pct": max(release, key=abs),
        "overshoot_pct": overshoot,
        "vcm_shift_mv": shift * 1e3,
        "vcm_peak_mv": peak * 1e3,
    }


def main():
    return post_script("reference", measure, TABLE, COLUMNS)


if __name__ == "__main__":
    sys.exit(main())

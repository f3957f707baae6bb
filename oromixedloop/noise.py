"""Input-referred noise of the first integrator and its DAC, from the noise bench's .noise runs."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import MeasurementError
from .waveform import read_table

# ngspice has no periodic noise analysis, so every figure here is an estimate from .noise.
# The DAC is held steered in for its run, which keeps its flicker in band where the bit
# stream would move much of it out, so its share errs high.

BAND = (20.0, 10e3)
VIRTUAL_GROUND = 0.6
VIRTUAL_GROUND_TOLERANCE = 10e-3
OUTPUT_TOLERANCE = 50e-3
DAC_DUTY = 0.5
TOTAL_TOLERANCE = 0.02
FILTER_OFFSET_LIMIT_UV = 300.0
BOLTZMANN = 1.380649e-23

# The filtered lines' conductance is mostly drain junctions and gmin, which carry no noise in
# .noise; the bench reads each line's conductance and gain to the DAC's output, and 4kTG is added
# here as its own share. The channels of the pseudo-resistors and bypasses, which .noise does
# count, are below a thousandth of that conductance at ss_hot, so counting all of it errs high
# by as little there.
LINES = ("p", "n", "c")
LINE_NAMES = {"p": "vbp", "n": "vbn", "c": "vbnc"}

# Vds of the units and cascodes, from nets because an extracted netlist renumbers its devices;
# their saturation margins (Vds - Vdsat) come from the schematic runs in runs/noise.md
SATURATED = ("dac_source_unit_vds_mv", "dac_source_cascode_vds_mv",
             "dac_sink_unit_vds_mv", "dac_sink_cascode_vds_mv")
SWITCHES = ("dac_source_switch_vds_mv", "dac_sink_switch_vds_mv")
FILTER_OFFSETS = ("dac_vbp_filter_offset_uv", "dac_vbn_filter_offset_uv", "dac_vbnc_filter_offset_uv")

# ngspice names a device's noise sources after the device with these endings
COMPONENTS = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(thermal|1overf))$")
DEVICE = re.compile(r"^onoise[._](.+)$")

# shares, by instance path in the bench; the first match wins
# An extracted integrator1 names its devices x0, x1 and so on, so there its resistors count as
# Rs (its two Rref units add about 0.01 uV) and its MOSFETs as the OTA, but for the input
# switches, which are found in the run's netlist by their gates.
GROUPS = [
    ("switch", re.compile(r"^xint\.xm[iskt][pn]\.")),
    ("rs", re.compile(r"^xint\.(xrs|x\d+\.x0\.r)")),
    ("ota", re.compile(r"^xint\.(xota\.|x\d+\.m)")),
    ("dac", re.compile(r"^xdac2\.")),
    ("ref", re.compile(r"^(xref2?\.|xrref2|xint\.xrr|rrefsrc)")),
    ("source", re.compile(r"^rin[pn]$")),
    ("load", re.compile(r"^(xint2|xadd)\.")),
]


SWITCH_GATES = ("test_mode", "test_mode_b")


def switch_instances(netlist):
    """Bench paths (xint.x12) of integrator1's MOSFETs whose gate is a test-mode net."""
    lines = re.sub(r"\n\+", " ", netlist).lower().splitlines()
    starts = [number for number, line in enumerate(lines) if re.match(r"\s*\.subckt\s+integrator1\s", line + " ")]
    if not starts:
        raise MeasurementError("the netlist has no integrator1")
    found = set()
    for line in lines[starts[0] + 1:]:
        words = line.split()
        if words and words[0] == ".ends":
            break
        if not words or not words[0].startswith("x"):
            continue
        terminals = [word for word in words if "=" not in word]
        if "fet" in terminals[-1] and len(terminals) != 6:
            raise MeasurementError(f"a MOSFET without four terminals: {line.strip()!r}")
        if "fet" in terminals[-1] and terminals[2] in SWITCH_GATES:
            found.add(f"xint.{words[0]}")
    return frozenset(found)


def read_values(path):
    """{name: value} from a file of 'name = number' lines, as ngspice's print writes them."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.match(r"^\s*(\S+)\s*=\s*(\S+)\s*$", line)
        if not match:
            raise MeasurementError(f"{path}:{number}: not a 'name = number' line: {line.strip()!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: {match.group(1)} is not finite")
        values[match.group(1).lower()] = value
    if not values:
        raise MeasurementError(f"{path}: empty")
    return values


def check_operating_point(values):
    """Fails unless the integrator and the steered DAC sit where the figure assumes.

    Returns the DAC's headroom and filter offsets, to be printed.
    """
    try:
        vgp, vgn = values["v(vgp)"], values["v(vgn)"]
        outp, outn, vmid = values["v(outp)"], values["v(outn)"], values["v(vmid)"]
        dac = {name: values[name] for name in SATURATED + SWITCHES + FILTER_OFFSETS}
    except KeyError as missing:
        raise MeasurementError(f"operating point lacks {missing}") from None
    for name, value in (("vgp", vgp), ("vgn", vgn)):
        if abs(value - VIRTUAL_GROUND) > VIRTUAL_GROUND_TOLERANCE:
            raise MeasurementError(f"{name} at {value:.4f} V, more than 10 mV from 0.6 V: no valid operating point")
    for name, value in (("outp", outp), ("outn", outn)):
        if abs(value - vmid) > OUTPUT_TOLERANCE:
            raise MeasurementError(f"{name} at {value:.4f} V, more than 50 mV from vmid ({vmid:.4f} V)")
    for name in SATURATED:
        if dac[name] <= 0:
            raise MeasurementError(f"{name} is {dac[name]:.1f} mV: the device carries no current that way")
    for name in FILTER_OFFSETS:
        if abs(dac[name]) > FILTER_OFFSET_LIMIT_UV:
            raise MeasurementError(f"{name} is {dac[name]:.1f} uV, beyond {FILTER_OFFSET_LIMIT_UV:.0f} uV")
    return dac


def band_power(frequency, density, band=BAND):
    """Integral of density^2 over exactly the band, density in V/rtHz on an increasing grid.

    Each interval is taken as a power law, which is exact for white, 1/f and 1/f^2 noise;
    the band edges are interpolated the same way.
    """
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    low, high = band
    if frequency.ndim != 1 or frequency.shape != power.shape or len(frequency) < 2:
        raise MeasurementError("a spectrum needs matching frequency and density columns of two points or more")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequency grid is not positive and increasing")
    if frequency[0] > low or frequency[-1] < high:
        raise MeasurementError(f"the grid spans {frequency[0]:g} to {frequency[-1]:g} Hz, not the whole band "
                               f"{low:g} to {high:g} Hz")

    edges = np.clip(np.searchsorted(frequency, [low, high]) - 1, 0, len(frequency) - 2)
    edge_power = _power_law(frequency[edges], frequency[edges + 1], power[edges], power[edges + 1], np.array([low, high]))
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([edge_power[0]], power[inside], [edge_power[1]]))
    return float(np.sum(_segments(points[:-1], points[1:], values[:-1], values[1:])))


def _slopes(f1, f2, p1, p2):
    """Power-law exponents of each interval, and where both ends are positive."""
    positive = (p1 > 0) & (p2 > 0)
    ratio = np.where(positive, p2, 1.0) / np.where(positive, p1, 1.0)
    return np.log(ratio) / np.log(f2 / f1), positive


def _power_law(f1, f2, p1, p2, f):
    slope, positive = _slopes(f1, f2, p1, p2)
    linear = p1 + (p2 - p1) * (f - f1) / (f2 - f1)
    return np.where(positive, np.where(positive, p1, 1.0) * (f / f1) ** slope, linear)


def _segments(f1, f2, p1, p2):
    slope, positive = _slopes(f1, f2, p1, p2)
    ratio = f2 / f1
    exponent = np.where(np.abs(slope + 1) < 1e-9, 1.0, slope + 1)
    power_law = np.where(np.abs(slope + 1) < 1e-9, p1 * f1 * np.log(ratio), p1 * f1 / exponent * (ratio ** exponent - 1))
    return np.where(positive, power_law, (p1 + p2) / 2 * (f2 - f1))


def device_spectra(table):
    """{device path: output density in V/rtHz} from a noise table, checked against its total."""
    for column in ("frequency", "onoise_spectrum"):
        if column not in table:
            raise MeasurementError(f"no {column} column in the noise table")
    devices = {}
    for name, values in table.items():
        match = DEVICE.match(name)
        if not match or name == "onoise_spectrum" or COMPONENTS.search(name):
            continue
        # drop ngspice's element letter (m., r.) before a subcircuit path
        devices[re.sub(r"^[a-z]\.", "", match.group(1))] = values
    if not devices:
        raise MeasurementError("no device densities in the noise table; was the run given points per summary?")
    total = table["onoise_spectrum"]
    if np.any(total <= 0):
        raise MeasurementError("the total output density is not positive everywhere")
    power = sum(values ** 2 for values in devices.values())
    error = np.max(np.abs(np.sqrt(power) / total - 1))
    if error > TOTAL_TOLERANCE:
        raise MeasurementError(f"device densities miss the total by up to {error:.1%}")
    return devices


def shares(frequency, devices, gain_squared, switches=frozenset()):
    """Band power in V^2 of each group (and 'rest'), each density divided by gain_squared."""
    power = {name: 0.0 for name, _ in GROUPS}
    power["rest"] = 0.0
    for device, density in devices.items():
        group = next((name for name, pattern in GROUPS if pattern.search(device)), "rest")
        if ".".join(device.split(".")[:2]) in switches:
            group = "switch"
        power[group] += band_power(frequency, density / np.sqrt(gain_squared))
    return power


def line_power(frequency, gain, conductance, temperature, referral):
    """Input-referred band power in V^2 of the thermal noise 4kTG of one filtered line's
    conductance, through its gain in V at the sense per A into the line."""
    if not conductance > 0:
        raise MeasurementError(f"a filtered line's conductance of {conductance:g} S")
    if temperature is None or not temperature > 0:
        raise MeasurementError(f"a temperature of {temperature} K")
    gain = np.asarray(gain, dtype=float)
    if np.any(gain <= 0):
        raise MeasurementError("a line's gain to the sense is not positive everywhere")
    current = math.sqrt(4 * BOLTZMANN * temperature * conductance)
    return band_power(frequency, current * gain * referral)


def input_referred(operating_point, integrator, dac, input_resistance, lines=None, temperature=None,
                   switches=frozenset()):
    """Figures: the total and each group's share in uV, and the DAC's operating point.

    lines maps each filtered line to its (conductance, {frequency, gain}); temperature is in K.
    switches holds the instance paths of an extracted integrator's input switches.
    """
    figures = check_operating_point(operating_point)
    if not input_resistance > 0:
        raise MeasurementError(f"input resistance of {input_resistance:g} Ohm")
    if "inoise_spectrum" not in integrator:
        raise MeasurementError("no inoise_spectrum column in the integrator's noise table")
    if np.any(integrator["inoise_spectrum"] <= 0):
        raise MeasurementError("the integrator's input density is not positive everywhere")

    # the integrator's devices are referred through its own gain
    gain_squared = (integrator["onoise_spectrum"] / integrator["inoise_spectrum"]) ** 2
    power = shares(integrator["frequency"], device_spectra(integrator), gain_squared, switches)

    # A current i into one virtual ground equals a differential input of i times half the
    # differential input resistance (Rs plus one 500 Ohm leg); the DAC flows half the time.
    referral = input_resistance / 2 * math.sqrt(DAC_DUTY)
    dac_power = shares(dac["frequency"], device_spectra(dac), np.full(len(dac["frequency"]), referral ** -2))
    for group, value in dac_power.items():
        power[group] += value

    if lines is None or set(lines) != set(LINES):
        raise MeasurementError("the filtered lines' conductances and gains are missing")
    power["lines"] = 0.0
    for line in LINES:
        conductance, table = lines[line]
        for column in ("frequency", "gain"):
            if column not in table:
                raise MeasurementError(f"no {column} column in the gain table of line {line}")
        power["lines"] += line_power(table["frequency"], table["gain"], conductance, temperature, referral)
        figures[f"dac_{LINE_NAMES[line]}_line_gohm"] = 1e-9 / conductance

    figures.update({f"noise_{group}_uv": math.sqrt(value) * 1e6 for group, value in power.items()})
    figures["noise_uv"] = math.sqrt(sum(power.values())) * 1e6
    return figures


def temperature_kelvin():
    """The corner's temperature, which signoff gives its scripts as SIGNOFF_TEMP in C."""
    try:
        return float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except (KeyError, ValueError):
        raise MeasurementError("SIGNOFF_TEMP is not set to a number") from None


def read_lines(folder):
    conductances = read_values(folder / "noise_lines.txt")
    lines = {}
    for line in LINES:
        if f"line_conductance_{line}" not in conductances:
            raise MeasurementError(f"noise_lines.txt lacks line_conductance_{line}")
        lines[line] = (conductances[f"line_conductance_{line}"],
                       read_table(folder / f"noise_line_{line}.txt", ["frequency", "gain"]))
    return lines


def run_figures(folder, netlist):
    """The figures of a noise run's tables in folder, with the input switches found in the netlist file."""
    switches = switch_instances(netlist.read_text()) if netlist.is_file() else frozenset()
    return input_referred(
        read_values(folder / "noise_op.txt"),
        read_table(folder / "noise_integrator.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"]),
        read_table(folder / "noise_dac.txt", ["frequency", "onoise_spectrum"]),
        read_values(folder / "noise_input.txt").get("input_resistance", float("nan")),
        read_lines(folder),
        temperature_kelvin(),
        switches,
    )


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = run_figures(folder, folder / "cells.spice")
    except MeasurementError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("note: input-referred noise, 20 Hz to 10 kHz, an estimate from .noise")
    for name in sorted(figures):
        print(f"{name} = {figures[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

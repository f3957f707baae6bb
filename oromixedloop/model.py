"""Behavioural model of the modulator, with block parameters from transistor runs at a corner."""

import argparse
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import FCLK, PERIOD, MeasurementError
from . import bitstream, noise, settle, timing
from .decimator import OUTPUT_RATE, PASSBAND_HZ, Decimator
from .loop import BAND_HZ, DAC_EDGE_SPIKE_V, coherent_frequency, overload, sndr_db, swing_pct
from .waveform import crossings, read_table

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path("sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
CELLS = ["integrator1", "ota_miller", "dac_rtz", "integrator2", "ota_folded", "adder", "comparator", "vref_vi", "clockgen"]

POINTS = 2**20
SWEEP_POINTS = 2**18
TONE_HZ = 3.35e3
LOW_TONE_HZ = 1e3
TONE_DBFS = -3.0
SWEEP_DBFS = (-60, -40, -20, -12, -9, -6, -4, -3, -2, -1.5, -1, -0.5, 0, 0.5, 1)
JITTER_S = 10e-12
SOURCE_LEG_OHM = 500.0
RESONATOR_OHM = 5e6
BOLTZMANN = 1.380649e-23
SEED = 1
# At a slow corner, where the SNDR rows are judged, the -3 dBFS tones run with eight noise
# sequences and the rows take the least: one seed's figure at ss_hot spans 85.8 to 86.2 dB.
SLOW_SEEDS = tuple(range(1, 9))

# Fit range of the OTA's DC transfer, differential y1 in volts
TRANSFER_SPAN_V = 1.0
TRANSFER_LEAST_SPAN_V = 0.5

# Both OTAs' outputs are taken to clip 0.15 V inside either rail; no block run measures it yet.
OUTPUT_HEADROOM_V = 0.15

# 0.1% settling of the settle bench's step, in time constants. The settling time holds any slewing
# too, so the time constant taken from it errs long.
SETTLE_CONSTANTS = math.log(1000)

# Decisions on a comparator ramp that may contradict its fitted threshold
COMPARATOR_STRAY_DECISIONS = 4

# Overload burst of the recovery run
BURST_DBFS = 2.0
BURST_CLOCKS = 2000
RECOVERY_DBFS = -6.0
RECOVERY_MARGIN = 1.05

DC_INPUT_V = 0.25
DC_SKIP = bitstream.RUNS["dc"]["skip"]
DC_CLOCKS = bitstream.RUNS["dc"]["clocks"]


@dataclass
class Blocks:
    """Loop coefficients and circuit terms at one corner; y1, y2 and the input in differential volts."""
    source: str
    corner: str
    supply: float
    temperature_c: float
    input_coefficient: float
    dac_coefficient: tuple
    a2: float
    ratio: float
    adder_gain: float = 0.625
    transfer: tuple = (0.0, 1.0, 0.0, 0.0)
    dac_slope: tuple = (0.0, 0.0)
    bandwidth_hz: float = math.inf
    window_s: float = PERIOD / 2
    window_open_s: float = 15e-9
    settle_tau_s: float = 0.0
    transfer_s: float = PERIOD / 2
    comparator_offset_v: float = 0.0
    comparator_hysteresis_v: float = 0.0
    jitter_s: float = 0.0
    cs_f: float = math.inf
    leg_ohm: float = 16e3 + SOURCE_LEG_OHM
    noise_frequency: np.ndarray = field(default_factory=lambda: np.zeros(0))
    noise_density: np.ndarray = field(default_factory=lambda: np.zeros(0))
    noise_uv: float = 0.0
    y1_limit: float = math.inf
    y2_limit: float = math.inf
    notes: dict = field(default_factory=dict)


def ideal(a1=0.24, a2=0.25, ratio=0.6, supply=1.7):
    """The loop of the architecture with every circuit term zero, its outputs clipped as in the circuit."""
    limit = supply - 2 * OUTPUT_HEADROOM_V
    return Blocks(source="ideal loop", corner="none", supply=supply, temperature_c=27.0, input_coefficient=a1,
                  dac_coefficient=(a1, a1), a2=a2, ratio=ratio, transfer=(0.0, 0.0, 0.0, 0.0),
                  y1_limit=limit, y2_limit=limit)


@dataclass
class Run:
    bits: np.ndarray
    y1: np.ndarray
    y2: np.ndarray
    y1_low: float
    y1_high: float


def noise_sequence(frequency, density, points, rng, fclk=FCLK):
    """A seeded sequence at fclk whose one-sided spectrum follows density (V/rtHz).

    Between the points of the .noise grid the density is interpolated as a power law; below
    the grid it continues the first interval's slope, and above it stays at the last value.
    """
    bins = np.fft.rfftfreq(points, 1 / fclk)[1:]
    logf, logd = np.log(frequency), np.log(density)
    inside = np.interp(np.log(bins), logf, logd)
    slope = (logd[1] - logd[0]) / (logf[1] - logf[0])
    below = logd[0] + slope * (np.log(bins) - logf[0])
    psd = np.exp(2 * np.where(bins < frequency[0], below, inside))
    scale = np.sqrt(psd * fclk * points / 4)
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[1:] = scale * (rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size))
    spectrum[-1] = spectrum[-1].real * math.sqrt(2)
    return np.fft.irfft(spectrum, points)


def simulate(blocks, u, seed=SEED, y1=0.0, y2=0.0, previous=1, resonator_ohm=None):
    """Run the loop with the circuit terms of blocks on the input u (differential volts at the source)."""
    u = np.asarray(u, dtype=float)
    points = u.size
    rng = np.random.default_rng(seed)

    # input-referred circuit noise, from .noise
    if blocks.noise_frequency.size:
        u = u + noise_sequence(blocks.noise_frequency, blocks.noise_density, points, rng)

    # clock jitter on both window edges, as a relative error of the DAC charge
    jitter = rng.standard_normal(points) * (math.sqrt(2) * blocks.jitter_s / blocks.window_s)

    # kT/C of Cs, sampled and transferred on both sides
    ktc_v = math.sqrt(4 * BOLTZMANN * (blocks.temperature_c + 273.15) / blocks.cs_f) if math.isfinite(blocks.cs_f) else 0.0
    sampling = rng.standard_normal(points) * ktc_v

    # OTA1 bandwidth: the part of the last DAC ramp that y1 has not followed when the comparator fires.
    # The OTA's own unity-gain frequency stands in for the integrator's loop crossover, which is lower
    # by the feedback factor of Ci against the virtual ground's capacitance.
    close = blocks.window_open_s + blocks.window_s
    if math.isfinite(blocks.bandwidth_hz):
        tau = 1 / (2 * math.pi * blocks.bandwidth_hz)
        lag = tau / blocks.window_s * math.exp(-(PERIOD - close) / tau)
    else:
        lag = 0.0

    # second integrator: incomplete transfer in its phase
    transferred = 1.0 - (math.exp(-blocks.transfer_s / blocks.settle_tau_s) if blocks.settle_tau_s > 0 else 0.0)
    a2 = blocks.a2 * transferred

    a_in = blocks.input_coefficient
    plus, minus = blocks.dac_coefficient
    slope_plus, slope_minus = blocks.dac_slope
    c0, c1, c2, c3 = blocks.transfer
    b1, b2 = blocks.ratio * blocks.adder_gain, blocks.adder_gain
    offset = blocks.comparator_offset_v
    half_hysteresis = blocks.comparator_hysteresis_v / 2
    resonator = a_in * blocks.leg_ohm / resonator_ohm if resonator_ohm else 0.0
    limit1, limit2 = blocks.y1_limit, blocks.y2_limit
    opening, closing = blocks.window_open_s / PERIOD, close / PERIOD

    bits = np.empty(points, dtype=np.int8)
    states1 = np.empty(points)
    states2 = np.empty(points)
    low = high = y1
    step = 0.0
    v = previous
    for n, (un, error, noise_v) in enumerate(zip(u.tolist(), jitter.tolist(), sampling.tolist())):
        seen = y1 - lag * step

        # comparator, with hysteresis towards its last decision
        v = 1 if b1 * seen + b2 * y2 > offset - half_hysteresis * v else -1
        bits[n], states1[n], states2[n] = v, seen, y2

        # virtual-ground voltage that OTA1 needs for this output
        vd = c0 + y1 * (c1 + y1 * (c2 + y1 * c3))

        # DAC charge of this decision
        if v > 0:
            step = plus * (1 + slope_plus * vd) * (1 + error)
        else:
            step = -minus * (1 + slope_minus * vd) * (1 + error)

        # y1 where the window opens and closes
        current = a_in * (un - vd) - resonator * y2
        at_open = y1 + current * opening
        at_close = y1 + current * closing - step
        low = min(low, at_open, at_close)
        high = max(high, at_open, at_close)

        y1, y2 = y1 + current - step, y2 + a2 * (seen + noise_v)
        if y1 > limit1:
            y1 = limit1
        elif y1 < -limit1:
            y1 = -limit1
        if y2 > limit2:
            y2 = limit2
        elif y2 < -limit2:
            y2 = -limit2
    return Run(bits, states1, states2, low, high)


def tone(amplitude, frequency, points):
    return amplitude * np.sin(2 * np.pi * frequency / FCLK * np.arange(points))


def decimated_sndr_db(bits, frequency, decimator, leak_bins=3):
    """SNDR of the decimator's output from 20 Hz to 9 kHz.

    The output record is short (8192 samples for 2^20 clocks), so it takes the periodic Hann
    window: the symmetric one of sndr_db leaks about -70 dB around a tone at 1024 samples.
    """
    output = decimator.run(np.asarray(bits, dtype=float), periodic=True)
    output = output - output.mean()
    power = np.abs(np.fft.rfft(output * np.hanning(output.size + 1)[:-1])) ** 2
    bin_hz = OUTPUT_RATE / output.size
    tone = round(frequency / bin_hz)
    first, last = max(1, math.ceil(BAND_HZ[0] / bin_hz)), math.floor(PASSBAND_HZ / bin_hz)
    signal = power[tone - leak_bins:tone + leak_bins + 1].sum()
    rest = max(power[first:last + 1].sum() - signal, 1e-20 * signal)
    return 10 * math.log10(signal / rest)


def spectrum_dbfs(bits, top_hz=100e3):
    """Hann-windowed spectrum of the bit stream in dBFS a bin (a full-scale sine reads 0 dBFS)."""
    levels = np.asarray(bits, dtype=float)
    window = np.hanning(levels.size)
    magnitude = np.abs(np.fft.rfft((levels - levels.mean()) * window)) * 2 / window.sum()
    frequency = np.fft.rfftfreq(levels.size, 1 / FCLK)
    keep = (frequency > 0) & (frequency <= top_hz)
    return frequency[keep], 20 * np.log10(np.maximum(magnitude[keep], 1e-12))


def swings(blocks, run):
    """Lowest and highest single-ended output of y1 (with the DAC-edge spike) and y2, % of the supply."""
    peak1 = max(abs(run.y1_low), abs(run.y1_high), float(np.abs(run.y1).max())) + DAC_EDGE_SPIKE_V
    peak2 = float(np.abs(run.y2).max())
    return swing_pct(peak1, blocks.supply) + swing_pct(peak2, blocks.supply)


def sweep(blocks, decimator, points=SWEEP_POINTS, levels=SWEEP_DBFS, seed=SEED):
    frequency = coherent_frequency(TONE_HZ, points)
    rows = []
    for level in levels:
        amplitude = 10 ** (level / 20)
        run = simulate(blocks, tone(amplitude, frequency, points), seed=seed)
        y1_low, y1_high, y2_low, y2_high = swings(blocks, run)
        rows.append({"level_dbfs": level, "amplitude": amplitude, "sqnr_db": sndr_db(run.bits, frequency),
                     "sndr_decimated_db": decimated_sndr_db(run.bits, frequency, decimator),
                     "y1_low_pct": y1_low, "y1_high_pct": y1_high, "y2_low_pct": y2_low, "y2_high_pct": y2_high})
    return rows


def recovery_s(blocks, points=SWEEP_POINTS, seed=SEED):
    """Time after an overload burst until both states stay within the burst-free run's peaks."""
    frequency = coherent_frequency(TONE_HZ, points)
    calm = tone(10 ** (RECOVERY_DBFS / 20), frequency, points)
    reference = simulate(blocks, calm, seed=seed)
    start = points // 4
    burst = calm.copy()
    burst[start:start + BURST_CLOCKS] *= 10 ** ((BURST_DBFS - RECOVERY_DBFS) / 20)
    run = simulate(blocks, burst, seed=seed)
    after = start + BURST_CLOCKS
    outside = (np.abs(run.y2[after:]) > RECOVERY_MARGIN * np.abs(reference.y2).max()) | \
              (np.abs(run.y1[after:]) > RECOVERY_MARGIN * np.abs(reference.y1).max())
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if last > outside.size - points // 8:
        raise MeasurementError("the loop had not recovered from the overload burst by the end of the record")
    return (last + 1) * PERIOD


def worst(*sndr):
    return min(sndr)


def swing_extremes(rows):
    """Lowest and highest output of either integrator over the rows, % of the supply."""
    if not rows:
        raise MeasurementError("no sweep level lies below overload")
    low = min(min(row["y1_low_pct"], row["y2_low_pct"]) for row in rows)
    high = max(max(row["y1_high_pct"], row["y2_high_pct"]) for row in rows)
    return low, high


def tone_frequencies(points):
    """The two -3 dBFS test tones, each on a coherent bin, with the low one's third harmonic in band."""
    frequencies = {name: coherent_frequency(wanted, points) for name, wanted in (("3k35", TONE_HZ), ("1k", LOW_TONE_HZ))}
    if 3 * frequencies["1k"] > BAND_HZ[1]:
        raise MeasurementError(f"the third harmonic of {frequencies['1k']:.1f} Hz leaves the band")
    return frequencies


def seed_sndr_db(blocks, points, seed):
    """SNDR at -3 dBFS with one noise sequence, the worse of the two tones."""
    amplitude = 10 ** (TONE_DBFS / 20)
    return worst(*(sndr_db(simulate(blocks, tone(amplitude, frequency, points), seed=seed).bits, frequency)
                   for frequency in tone_frequencies(points).values()))


def evaluate(blocks, points=POINTS, sweep_points=SWEEP_POINTS, seed=SEED, stretch=True, seeds=()):
    """Every figure of the model: SNDR at both tones, decimated SNDR, sweep, overload, swings, recovery.

    With seeds, sndr_db is the least over those noise sequences and seed, and sndr_mean_db their mean.
    """
    decimator = Decimator()
    amplitude = 10 ** (TONE_DBFS / 20)
    figures = {}
    runs = {}
    for name, frequency in tone_frequencies(points).items():
        run = simulate(blocks, tone(amplitude, frequency, points), seed=seed)
        runs[name] = (frequency, run)
        figures[f"sndr_{name}_db"] = sndr_db(run.bits, frequency)
        figures[f"sndr_{name}_9k_db"] = sndr_db(run.bits, frequency, band=(BAND_HZ[0], PASSBAND_HZ))
        figures[f"sndr_decimated_{name}_db"] = decimated_sndr_db(run.bits, frequency, decimator)
    by_seed = {seed: worst(figures["sndr_3k35_db"], figures["sndr_1k_db"])}
    for other in seeds:
        if other not in by_seed:
            by_seed[other] = seed_sndr_db(blocks, points, other)
    figures["sndr_by_seed_db"] = by_seed
    figures["sndr_db"] = min(by_seed.values())
    figures["sndr_mean_db"] = float(np.mean(list(by_seed.values())))
    figures["sndr_decimated_db"] = worst(figures["sndr_decimated_3k35_db"], figures["sndr_decimated_1k_db"])

    rows = sweep(blocks, decimator, sweep_points, seed=seed)
    limit = overload(rows)
    below = [row for row in rows if row["amplitude"] <= limit]
    figures["overload_dbfs"] = 20 * math.log10(limit)
    figures["peak_sndr_db"] = max(row["sqnr_db"] for row in rows)
    figures["swing_low_pct"], figures["swing_high_pct"] = swing_extremes(below)
    figures["recovery_us"] = 1e6 * recovery_s(blocks, sweep_points, seed=seed)

    if stretch:
        frequency = coherent_frequency(TONE_HZ, points)
        run = simulate(blocks, tone(amplitude, frequency, points), seed=seed, resonator_ohm=RESONATOR_OHM)
        figures["sndr_resonator_db"] = sndr_db(run.bits, frequency)

    figures["decimator_ripple_db"] = decimator.passband_ripple_db()
    figures["decimator_alias_rejection_db"] = decimator.alias_rejection_db()
    return figures, rows, runs


# Block runs

def kit_header(corner, pdk_root=None):
    """The models, temperature and supply of a corner of signoff/corners.toml, as the bench header has them."""
    pdk_root = Path(pdk_root or os.environ.get("PDK_ROOT", ""))
    corners = tomllib.loads((ROOT / "signoff/corners.toml").read_text())["corner"]
    found = [entry for entry in corners if entry["name"] == corner]
    if not found:
        raise MeasurementError(f"no corner {corner} in signoff/corners.toml")
    entry = found[0]
    combined = pdk_root / "sky130A/libs.tech/combined"
    if not combined.is_dir():
        raise MeasurementError(f"no SKY130 model library under {combined}; is PDK_ROOT set?")
    process = entry["process"]
    res, cap = entry.get("res", "nom"), entry.get("cap", "nom")
    rescap = f"res_{'typical' if res == 'nom' else res}__cap_{'typical' if cap == 'nom' else cap}"
    lines = [f"* {corner}", ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    files += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    for name in files:
        if not (combined / name).is_file():
            raise MeasurementError(f"the model library has no {name}")
        lines.append(f".include {combined / name}")
    lines += [".option seed=1", f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    return "\n".join(lines) + "\n", entry


def block_netlist(cells=CELLS):
    """The blocks' schematics, as one netlist."""
    return "".join((ROOT / "blocks" / f"{cell}.spice").read_text() + "\n" for cell in cells)


def standard_cells(text, defined, pdk_root=None):
    """Subcircuits of the kit's standard cells that text uses and defined lacks."""
    wanted = sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", text)) - set(re.findall(r"(?im)^\.subckt\s+(\S+)", defined)))
    if not wanted:
        return ""
    library = Path(pdk_root or os.environ.get("PDK_ROOT", "")) / KIT_CELLS
    if not library.is_file():
        raise MeasurementError(f"no standard-cell netlist at {library}")
    source = library.read_text()
    found = []
    for name in wanted:
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b.*?$", source)
        if not match:
            raise MeasurementError(f"the kit has no standard cell {name}")
        found.append(match.group(0))
    return "\n".join(found) + "\n"


def compose(deck, folder, header_path, netlist_path):
    """A runnable deck in folder from a bench deck: its body behind the corner's header and the netlist."""
    deck = Path(deck)
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f".include {(deck.parent / words[1].strip(chr(34))).resolve()}"
        body.append(line)
    text = "\n".join(body)
    netlist = Path(netlist_path).read_text()
    included = ""
    for word in re.findall(r"(?im)^\.include\s+(\S+)", text):
        if not Path(word).is_file():
            raise MeasurementError(f"{deck} includes {word}, which is missing")
        included += Path(word).read_text()
    cells = standard_cells(text + included + netlist, netlist)
    path = Path(folder) / f"{deck.stem}.sp"
    path.write_text(f"{lines[0]}\n.include {header_path}\n.include {netlist_path}\n{cells}{text}\n")
    return path


SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                    r"no such command|Unable to open input file|^Too (few|many) parameters for subcircuit|"
                    r"measure .* failed|Undefined parameter", re.M)


def ngspice(deck, folder):
    """Run a deck in folder; fails on a non-zero exit, an error line or a failed measure.

    Returns the CPU seconds of this ngspice process alone, so that two runs at once are counted apart.
    No wall-clock limit is set here, because a loaded machine stretches every run; signoff's
    bench minutes bound the whole bench.
    """
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICE_INIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    log = folder / f"{Path(deck).stem}.log"
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=output, stderr=subprocess.STDOUT,
                                   env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise MeasurementError(f"{deck}: ngspice exited with {process.returncode}; see {log}")
    bad = ERRORS.search(text)
    if bad:
        raise MeasurementError(f"{deck}: {bad.group(0).strip()} (see {log})")
    return usage.ru_utime + usage.ru_stime


# Parameters from the block runs

def integrator_terms(folder):
    """OTA1 transfer (vd against y1), gain, bandwidth, and the input coefficient and leg resistance."""
    table = read_table(Path(folder) / "integrator_dc.txt", ["y1", "vd"])
    values = noise.read_values(Path(folder) / "integrator_ac.txt")
    for name in ("ota_dc_gain_db", "ota_gbw_hz", "input_gain_1k", "input_current_1k"):
        if name not in values:
            raise MeasurementError(f"integrator_ac.txt has no {name}")
    y1, vd = table["y1"], table["vd"]
    inside = np.abs(y1) <= TRANSFER_SPAN_V
    if np.count_nonzero(inside) < 7 or y1[inside].min() > -TRANSFER_LEAST_SPAN_V or y1[inside].max() < TRANSFER_LEAST_SPAN_V:
        raise MeasurementError(f"the DC sweep moves y1 only from {y1.min():.3f} to {y1.max():.3f} V")
    transfer = np.polynomial.polynomial.polyfit(y1[inside], vd[inside], 3)
    if transfer[1] <= 0:
        raise MeasurementError("the OTA's DC transfer has no positive gain from vd to y1")
    if not values["input_gain_1k"] > 0 or not values["input_current_1k"] > 0:
        raise MeasurementError("the integrator has no gain or no input current at 1 kHz")
    # a leg is Rs, the on series switch and the bench's 500 Ohm, all inside the measured current
    leg = 1 / values["input_current_1k"] / 2
    capacitance = 1 / (2 * math.pi * 1e3 * values["input_gain_1k"] * leg)
    return {
        "transfer": tuple(float(c) for c in transfer),
        "ota_dc_gain_db": values["ota_dc_gain_db"],
        "ota_gbw_hz": values["ota_gbw_hz"],
        "bandwidth_hz": values["ota_gbw_hz"],
        "input_coefficient": PERIOD * 2 * math.pi * 1e3 * values["input_gain_1k"],
        "leg_ohm": leg,
        "ci_f": capacitance,
    }


def dac_terms(folder):
    """DAC feedback current of each decision at vd = 0 and its relative slope against vd."""
    terms = {}
    for decision, name in ((1, "dac_plus.txt"), (-1, "dac_minus.txt")):
        table = read_table(Path(folder) / name, ["into_vgp", "into_vgn"])
        vd = next(iter(table.values()))
        # the columns are what the held sources feed in, which is what the DAC draws from each output
        feedback = decision * (table["into_vgp"] - table["into_vgn"]) / 2
        if vd.size < 5 or not vd.min() < 0 < vd.max():
            raise MeasurementError(f"{name}: the sweep does not cross vd = 0")
        at_zero = float(np.interp(0.0, vd, feedback))
        if not at_zero > 0:
            raise MeasurementError(f"{name}: the DAC drives {at_zero * 1e6:.2f} uA against its decision")
        slope = float(np.polyfit(vd, feedback, 1)[0]) / at_zero
        terms[decision] = (at_zero, slope)
    return terms


def comparator_terms(folder):
    """Offset and hysteresis of the comparator, from the ramp up and down of comparator.txt."""
    table = read_table(Path(folder) / "comparator.txt", ["v(clkc)", "v(qp)", "v(qn)", "v(decision)"])
    time_s = table["time"]
    high = 0.5 * (table["v(clkc)"].max() + table["v(clkc)"].min())
    edges = crossings(time_s, table["v(clkc)"], high, rising=True)
    edges = edges[edges + 0.45 * PERIOD < time_s[-1]]
    if edges.size < 100:
        raise MeasurementError(f"comparator.txt holds {edges.size} clocks")
    level = np.interp(edges, time_s, table["v(qp)"] - table["v(qn)"])
    decided = np.interp(edges + 0.4 * PERIOD, time_s, table["v(decision)"]) > high
    turn = int(np.argmax(level))
    thresholds = []
    for part, rising in ((slice(0, turn + 1), True), (slice(turn, None), False)):
        levels, decisions = level[part], decided[part]
        if decisions.all() or not decisions.any():
            raise MeasurementError(f"the comparator never changes its decision on the ramp {'up' if rising else 'down'}")
        # Near its threshold the comparator can decide either way for a few clocks, so the
        # threshold is the level that the fewest decisions contradict.
        candidates = np.sort(levels)
        candidates = 0.5 * (candidates[1:] + candidates[:-1])
        against = np.array([np.count_nonzero((levels > candidate) != decisions) for candidate in candidates])
        if against.min() > COMPARATOR_STRAY_DECISIONS:
            raise MeasurementError(f"{against.min()} decisions on the ramp {'up' if rising else 'down'} contradict "
                                   "every threshold")
        thresholds.append(float(candidates[against == against.min()].mean()))
    up, down = (float(value) for value in thresholds)
    return {"comparator_offset_v": 0.5 * (up + down), "comparator_hysteresis_v": up - down}


NUMBER = r"[+-]?\d+(?:\.\d*)?(?:[eE][+-]?\d+)?"


def capacitor_value(netlist, cell, instance, header):
    """A MIM capacitor of a cell in the netlist, from its w and l and the corner's capacitance parameters."""
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", netlist)
    if not body:
        raise MeasurementError(f"the netlist has no {cell}")
    line = re.search(rf"(?im)^{instance}\s.*cap_mim_m3_1.*$", body.group(0))
    if not line:
        raise MeasurementError(f"{cell} has no MIM capacitor {instance}")
    size = dict(re.findall(rf"\b(w|l|m)=({NUMBER})", line.group(0)))
    area, offset = mim_parameters(header)
    return area * (float(size["w"]) + offset) * (float(size["l"]) + offset) * float(size.get("m", 1))


def mim_parameters(header):
    """Capacitance per um2 (F) and width offset (um) of cap_mim_m3_1 from the corner's parameter file."""
    found = re.search(r"(?m)^\.include\s+(\S*parameters_cap_\w+\.spice)", header)
    if not found:
        raise MeasurementError("the header includes no capacitor parameters")
    text = Path(found.group(1)).read_text()
    factor = re.search(rf"(?m)^\.param\s+corner_factor\s*=\s*({NUMBER})", header)
    factor = float(factor.group(1)) if factor else 1.0
    values = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        # the kit writes each as {nominal+corner_factor*shift}
        match = re.search(rf"\.param\s+{name}\s*=\s*\{{?\s*({NUMBER})(?:\s*\+\s*corner_factor\s*\*\s*({NUMBER}))?", text)
        if not match:
            raise MeasurementError(f"no {name} in {found.group(1)}")
        values[name] = float(match.group(1)) + factor * float(match.group(2) or 0.0)
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def second_integrator_ratio(netlist, header):
    """a2 = Cs/Ci2, Cs, and the adder's b1/b2 and gain, from the netlist."""
    cs = capacitor_value(netlist, "integrator2", "XCSP", header)
    body = re.search(r"(?ims)^\.subckt\s+integrator2\s.*?^\.ends", netlist).group(0)
    integrating = sum(capacitor_value(netlist, "integrator2", name, header)
                      for name in re.findall(r"(?im)^(XCIP\d+)\s", body))
    if not integrating > 0:
        raise MeasurementError("integrator2 has no integrating capacitors XCIP*")
    adder = re.search(r"(?ims)^\.subckt\s+adder\s.*?^\.ends", netlist)
    if not adder:
        raise MeasurementError("the netlist has no adder")
    lengths = {branch: sum(float(l) for l in re.findall(rf"(?im)^XR{branch}P\d+\s.*\bl=([\d.]+)", adder.group(0)))
               for branch in ("1", "2")}
    if not lengths["1"] > 0 or not lengths["2"] > 0:
        raise MeasurementError("the adder's R1 or R2 units are not found")
    return {"cs_f": cs, "a2": cs / integrating, "ratio": lengths["2"] / lengths["1"],
            "adder_gain": lengths["1"] / (lengths["1"] + lengths["2"])}


def noise_terms(folder):
    """The noise bench's figure and its total input-referred density against frequency."""
    folder = Path(folder)
    integrator = read_table(folder / "noise_integrator.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"])
    dac = read_table(folder / "noise_dac.txt", ["frequency", "onoise_spectrum"])
    resistance = noise.read_values(folder / "noise_input.txt").get("input_resistance", float("nan"))
    figures = noise.run_figures(folder, folder.parent / "cells.spice")
    if integrator["frequency"].shape != dac["frequency"].shape or np.any(integrator["frequency"] != dac["frequency"]):
        raise MeasurementError("the integrator's and the DAC's noise grids differ")
    referral = resistance / 2 * math.sqrt(noise.DAC_DUTY)
    density = np.sqrt(integrator["inoise_spectrum"] ** 2 + (dac["onoise_spectrum"] * referral) ** 2)
    return {"noise_frequency": integrator["frequency"], "noise_density": density, "noise_uv": figures["noise_uv"]}


def timing_terms(folder):
    figures = timing.measure(read_table(Path(folder) / timing.TABLE, timing.COLUMNS))
    return {"window_s": figures["window_ns"] * 1e-9, "window_open_s": figures["window_open_ns"] * 1e-9,
            "window_close_ns": figures["window_close_ns"],
            "phase2_s": PERIOD / 2 + (figures["ph2_off_ns"] - figures["ph2_on_ns"]) * 1e-9}


def settle_terms(folder):
    figures = settle.measure(read_table(Path(folder) / settle.TABLE, settle.COLUMNS))
    return {"settle_ns": figures["settle_ns"]}


def assemble(corner, entry, source, header, netlist, terms):
    """Blocks from the terms of every block run."""
    integrator, dac = terms["integrator"], terms["dac"]
    window = terms["timing"]["window_s"]
    coefficient = {decision: 2 * current * window / integrator["ci_f"] for decision, (current, _) in dac.items()}
    return Blocks(
        source=source, corner=corner, supply=float(entry["vdd"]), temperature_c=float(entry["temp"]),
        input_coefficient=integrator["input_coefficient"], dac_coefficient=(coefficient[1], coefficient[-1]),
        transfer=integrator["transfer"], dac_slope=(dac[1][1], dac[-1][1]), bandwidth_hz=integrator["bandwidth_hz"],
        window_s=window, window_open_s=terms["timing"]["window_open_s"],
        settle_tau_s=terms["settle"]["settle_ns"] * 1e-9 / SETTLE_CONSTANTS, transfer_s=terms["timing"]["phase2_s"],
        jitter_s=JITTER_S, leg_ohm=integrator["leg_ohm"],
        y1_limit=float(entry["vdd"]) - 2 * OUTPUT_HEADROOM_V, y2_limit=float(entry["vdd"]) - 2 * OUTPUT_HEADROOM_V,
        **terms["comparator"], **terms["netlist"], **terms["noise"],
        notes={"ota_dc_gain_db": integrator["ota_dc_gain_db"], "ota_gbw_hz": integrator["ota_gbw_hz"], "ci_pf": integrator["ci_f"] * 1e12,
               "idac_plus_ua": dac[1][0] * 1e6, "idac_minus_ua": dac[-1][0] * 1e6,
               "window_close_ns": terms["timing"]["window_close_ns"], "settle_ns": terms["settle"]["settle_ns"]},
    )


BLOCK_DECKS = {
    "integrator": (ROOT / "benches/model/integrator.sp", integrator_terms),
    "dac": (ROOT / "benches/model/dac.sp", dac_terms),
    "comparator": (ROOT / "benches/model/comparator.sp", comparator_terms),
    "noise": (ROOT / "benches/noise.sp", noise_terms),
    "timing": (ROOT / "benches/timing.sp", timing_terms),
    "settle": (ROOT / "benches/settle.sp", settle_terms),
}


def block_runs(folder, header_path, netlist_path, report=print):
    """Run every block deck in its own subfolder and read its terms. Returns (terms, CPU seconds)."""
    terms, cpu = {}, 0.0
    for name, (deck, read) in BLOCK_DECKS.items():
        place = Path(folder) / name
        place.mkdir(parents=True, exist_ok=True)
        seconds = ngspice(compose(deck, place, header_path, netlist_path), place)
        cpu += seconds
        terms[name] = read(place)
        report(f"block run {name}: {seconds:.0f} s of CPU")
    return terms, cpu


# Model against the transistors

def transistor_dc(folder, header_path, netlist_path, supply):
    """The dc deck on transistors: its ones density, and y1, y2 and the last decision where it starts counting."""
    place = Path(folder) / "dc"
    place.mkdir(parents=True, exist_ok=True)
    seconds = ngspice(compose(ROOT / "benches/dc.sp", place, header_path, netlist_path), place)
    table = read_table(place / "loop.txt", ["time", "v(clk)", "v(dout)", *bitstream.OUTPUTS, *bitstream.COMPARATOR])
    figures = bitstream.measure("dc", table, supply)
    return figures, starting_state(table, supply), seconds


def starting_state(table, supply, skip=DC_SKIP):
    """y1, y2 at the comparator edge of the first counted clock, and the decision before it."""
    bits, _, _ = bitstream.sample_bits(table["time"], table["v(clk)"], table["v(dout)"], supply / 2, skip - 1, 2)
    falling = bitstream.crossings(table["time"], table["v(clk)"], supply / 2, rising=False)[skip]
    starts = crossings(table["time"], table["v(xdut.clkc)"], bitstream.CLOCK_START * supply, rising=True)
    before = starts[starts < falling]
    if before.size == 0 or falling - before[-1] > 0.75 * PERIOD:
        raise MeasurementError("no comparator edge before the first counted clock")
    instant = before[-1]
    y1p, y1n, y2p, y2n = (float(np.interp(instant, table["time"], table[name])) for name in bitstream.OUTPUTS)
    return {"y1": y1p - y1n, "y2": y2p - y2n, "previous": 1 if bits[0] else -1}


def model_density(blocks, state, seed=SEED):
    run = simulate(blocks, np.full(DC_CLOCKS, DC_INPUT_V), seed=seed, y1=state["y1"], y2=state["y2"],
                   previous=state["previous"])
    return float(np.mean(run.bits > 0))


# Report

def label(blocks):
    return f"model, block parameters from the {blocks.source}" if blocks.corner != "none" else "model, ideal loop"


def write_csv(folder, rows, frequency, psd):
    folder = Path(folder)
    names = ["level_dbfs", "sndr_db", "sndr_decimated_db", "y1_low_pct", "y1_high_pct", "y2_low_pct", "y2_high_pct"]
    lines = [",".join(names)]
    for row in rows:
        values = [row["level_dbfs"], row["sqnr_db"], row["sndr_decimated_db"], row["y1_low_pct"], row["y1_high_pct"],
                  row["y2_low_pct"], row["y2_high_pct"]]
        lines.append(",".join(f"{value:.4f}" for value in values))
    (folder / "model_sweep.csv").write_text("\n".join(lines) + "\n")
    spectrum = ["frequency_hz,psd_dbfs"] + [f"{f:.3f},{p:.3f}" for f, p in zip(frequency, psd)]
    (folder / "model_spectrum.csv").write_text("\n".join(spectrum) + "\n")


def report(blocks, figures, rows, out=print):
    where = label(blocks)
    out(f"corner {blocks.corner}: {where}")
    out("note: circuit noise is an estimate from .noise (devices are silent in a transient run)")
    if blocks.corner != "none":
        out(f"  [{blocks.source}] a1 input {blocks.input_coefficient:.4f}/V, DAC steps {blocks.dac_coefficient[0]:.4f} "
            f"and {blocks.dac_coefficient[1]:.4f}, a2 {blocks.a2:.4f}, b1/b2 {blocks.ratio:.3f}")
        out(f"  [{blocks.source}] OTA1 {blocks.notes['ota_dc_gain_db']:.1f} dB, unity gain {blocks.bandwidth_hz / 1e6:.0f} MHz loaded, "
            f"Ci {blocks.notes['ci_pf']:.1f} pF, Idac {blocks.notes['idac_plus_ua']:.2f} / {blocks.notes['idac_minus_ua']:.2f} uA")
        out(f"  [{blocks.source}] DAC window {blocks.window_s * 1e9:.2f} ns from {blocks.window_open_s * 1e9:.2f} ns, "
            f"second integrator {blocks.notes['settle_ns']:.1f} ns to 0.1%, comparator offset "
            f"{blocks.comparator_offset_v * 1e3:.3f} mV, hysteresis {blocks.comparator_hysteresis_v * 1e3:.3f} mV")
        out(f"  [{blocks.source}, .noise estimate] input-referred noise {blocks.noise_uv:.2f} uV; Cs {blocks.cs_f * 1e12:.3f} pF; "
            f"jitter {blocks.jitter_s * 1e12:.0f} ps rms")
    out(f"  [{where}] SNDR -3 dBFS {coherent_frequency(TONE_HZ, POINTS):.1f} Hz: {figures['sndr_3k35_db']:.2f} dB, "
        f"{coherent_frequency(LOW_TONE_HZ, POINTS):.1f} Hz: {figures['sndr_1k_db']:.2f} dB (bit stream, 20 Hz to 10 kHz)")
    by_seed = figures["sndr_by_seed_db"]
    if len(by_seed) > 1:
        least = min(by_seed, key=by_seed.get)
        out(f"  [{where}] SNDR -3 dBFS, worse of the two tones, over {len(by_seed)} noise seeds: mean "
            f"{figures['sndr_mean_db']:.2f} dB, least {by_seed[least]:.2f} dB (seed {least}); "
            + ", ".join(f"{value:.2f}" for value in by_seed.values()))
    else:
        out(f"  [{where}] SNDR -3 dBFS with noise seed {next(iter(by_seed))} alone (the SNDR rows judge the slow corners)")
    out(f"  [{where}] after the decimator, 20 Hz to 9 kHz: {figures['sndr_decimated_3k35_db']:.2f} and "
        f"{figures['sndr_decimated_1k_db']:.2f} dB (bit stream over the same band {figures['sndr_3k35_9k_db']:.2f} and "
        f"{figures['sndr_1k_9k_db']:.2f} dB)")
    out(f"  [decimator] passband ripple {figures['decimator_ripple_db']:.4f} dB to 9 kHz, alias rejection "
        f"{figures['decimator_alias_rejection_db']:.1f} dB")
    out(f"  [{where}] overload {figures['overload_dbfs']:.1f} dBFS, swings below it {figures['swing_low_pct']:.1f} to "
        f"{figures['swing_high_pct']:.1f} % with {DAC_EDGE_SPIKE_V * 1e3:.0f} mV DAC-edge spikes on y1, recovery "
        f"{figures['recovery_us']:.1f} us after a {BURST_CLOCKS}-clock burst at +{BURST_DBFS:.0f} dBFS")
    if "sndr_resonator_db" in figures:
        out(f"  [{where}, evaluation] with a {RESONATOR_OHM / 1e6:.0f} MOhm resonator resistor (not built): "
            f"{figures['sndr_resonator_db']:.2f} dB")
    out("  level_dbfs  sndr_db  decimated  y1_low  y1_high  y2_low  y2_high")
    for row in rows:
        out(f"  {row['level_dbfs']:9.1f}  {row['sqnr_db']:7.2f}  {row['sndr_decimated_db']:9.2f}  {row['y1_low_pct']:6.1f}  "
            f"{row['y1_high_pct']:7.1f}  {row['y2_low_pct']:6.1f}  {row['y2_high_pct']:7.1f}")


def run_corner(corner, folder, header_path, netlist_path, entry, source, transistors, points, out=print):
    header = Path(header_path).read_text()
    netlist = Path(netlist_path).read_text()
    started = time.time()
    # The transistor dc run is the longest deck; it runs beside the block decks and the model, two
    # ngspice processes of one thread each, so that the bench takes about half its serial time.
    pool = ThreadPoolExecutor(max_workers=1)
    try:
        dc_run = pool.submit(transistor_dc, folder, header_path, netlist_path, float(entry["vdd"])) if transistors else None
        return evaluate_corner(corner, folder, header, netlist, header_path, netlist_path, entry, source, dc_run,
                               points, started, out)
    finally:
        pool.shutdown(wait=True)


def evaluate_corner(corner, folder, header, netlist, header_path, netlist_path, entry, source, dc_run, points, started,
                    out=print):
    """Block runs, the model, and the density against the transistor dc run that dc_run gives (or None)."""
    terms, cpu = block_runs(folder, header_path, netlist_path, report=out)
    terms["netlist"] = second_integrator_ratio(netlist, header)
    blocks = assemble(corner, entry, source, header, netlist, terms)
    figures, rows, runs = evaluate(blocks, points=points, seeds=SLOW_SEEDS if entry["process"] == "ss" else ())
    report(blocks, figures, rows, out)
    frequency, psd = spectrum_dbfs(runs["3k35"][1].bits)
    write_csv(folder, rows, frequency, psd)

    results = {"sndr_db": figures["sndr_db"], "sndr_mean_db": figures["sndr_mean_db"],
               "sndr_seeds": len(figures["sndr_by_seed_db"]), "sndr_decimated_db": figures["sndr_decimated_db"],
               "sndr_resonator_db": figures["sndr_resonator_db"], "overload_dbfs": figures["overload_dbfs"],
               "model_swing_low_pct": figures["swing_low_pct"], "model_swing_high_pct": figures["swing_high_pct"],
               "recovery_us": figures["recovery_us"], "noise_uv": blocks.noise_uv,
               "decimator_ripple_db": figures["decimator_ripple_db"],
               "decimator_alias_rejection_db": figures["decimator_alias_rejection_db"]}
    if dc_run is not None:
        measured, state, seconds = dc_run.result()
        cpu += seconds
        density = model_density(blocks, state)
        out(f"  [transistors, {source}] dc run: ones density {measured['ones_density']:.4f}, "
            f"{measured['wrong_decisions']} decisions against the adder, {measured['dout_glitches']} DOUT glitches, "
            f"{seconds:.0f} s of CPU")
        out(f"  [{label(blocks)}] ones density from the same start (y1 {state['y1'] * 1e3:.1f} mV, "
            f"y2 {state['y2'] * 1e3:.1f} mV): {density:.4f}")
        results |= {"transistor_density": measured["ones_density"], "model_density": density,
                    "density_error": abs(density - measured["ones_density"])}
    else:
        out("  the transistor dc run was skipped, so density_error is not measured")
    out(f"  CPU: {cpu / 60:.1f} min of simulation, {(time.time() - started) / 60:.1f} min wall in all")
    results["simulation_cpu_min"] = cpu / 60
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="Behavioural model of the modulator at a corner.")
    parser.add_argument("--corner", default="ss", help="a corner of signoff/corners.toml, or ss for ss_cold and ss_hot")
    parser.add_argument("--skip-transistor-dc", action="store_true",
                        help="leave out the transistor dc run (about 4 minutes of one core at tt), so no density_error")
    parser.add_argument("--ideal", action="store_true", help="only the ideal loop, no block runs")
    parser.add_argument("--points", type=int, default=POINTS, help="clocks of each SNDR run")
    parser.add_argument("--out", default="build/model", help="run folder, standalone")
    args = parser.parse_args(argv)

    try:
        if args.ideal:
            figures, rows, _ = evaluate(ideal(), points=args.points)
            report(ideal(), figures, rows)
            print(f"sndr_db = {figures['sndr_db']:.3f}")
            return 0

        inside = os.environ.get("SIGNOFF_DIR") and os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_NETLIST")
        if inside:
            corner = os.environ.get("SIGNOFF_CORNER", "")
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist_path = Path(os.environ["SIGNOFF_NETLIST"])
            if not os.environ.get("SIGNOFF_PROCESS"):
                raise MeasurementError("SIGNOFF_PROCESS is not set, so the slow corners cannot be told")
            entry = {"vdd": float(os.environ["SIGNOFF_VDD"]), "temp": float(os.environ["SIGNOFF_TEMP"]),
                     "process": os.environ["SIGNOFF_PROCESS"]}
            netlist_text = netlist_path.read_text()
            source = "schematic" if re.search(r"(?im)^XRS1\s", netlist_text) else "extracted layout"
            results = run_corner(corner, Path(os.environ["SIGNOFF_DIR"]), header, netlist_path, entry, source,
                                 not args.skip_transistor_dc, args.points)
            print(f"figures: model with block parameters from the {source} at {corner}; transistor_density "
                  "from this bench's own dc run on the same netlist")
            for name, value in results.items():
                print(f"{name} = {value:.6g}")
            return 0

        corners = ["ss_cold", "ss_hot"] if args.corner == "ss" else [args.corner]
        for corner in corners:
            folder = (ROOT / args.out / corner).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            header, entry = kit_header(corner)
            (folder / "header.spice").write_text(header)
            (folder / "cells.spice").write_text(block_netlist())
            results = run_corner(corner, folder, folder / "header.spice", folder / "cells.spice", entry, "schematic",
                                 not args.skip_transistor_dc, args.points)
            for name, value in results.items():
                print(f"{corner}: {name} = {value:.6g}")
        return 0
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

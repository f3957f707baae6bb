"""Datasheet of the modulator, written from the tables and bench folders of one sign-off run."""

import argparse
import csv
import fnmatch
import io
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import MeasurementError
from .noise import BAND, DAC_DUTY, GROUPS, band_power, device_spectra
from .noise import read_values as read_printed_values
from .waveform import read_table

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = "datasheet.rst.in"
OUTPUT = "datasheet.rst"

CONFIGS = ("oromixedloop", "core")
SECTIONS = {
    "oromixedloop.limits.toml": "Specification rows",
    "oromixedloop.toml": "Rows of the modulator's own benches",
    "core.toml": "Drawn cells in the core configuration",
}
NETLISTS = {"layout": "extracted", "schematic": "schematic", "configured": "configured"}
HEADER = ["row", "where", "value", "unit", "netlist"]
LAYOUTS = ("integrator1_layout.png", "dac_rtz_layout.png")

MODEL_BENCH = "model"
MODEL_CORNER = "ss_hot"
NOISE_CORNER = "ss_hot"
CURVES = {
    "sndr": "sndr_level.png",
    "spectrum": "bitstream_spectrum.png",
    "noise": "noise_density.png",
    "swings": "model_swings.png",
}
SWEEP_COLUMNS = ["level_dbfs", "sndr_db", "sndr_decimated_db", "y1_low_pct", "y1_high_pct", "y2_low_pct", "y2_high_pct"]
SPECTRUM_COLUMNS = ["frequency_hz", "psd_dbfs"]
NOISE_NAMES = {"rs": "Rs", "ota": "OTA", "dac": "DAC", "ref": "reference", "source": "source",
               "load": "integrator2 and adder", "rest": "rest"}

# (event, figure of the timing bench, counted from CLK falling)
TIMING_EVENTS = [
    ("ph1e falls (bottom plates open)", "ph1e_off_ns", False),
    ("clkc rises (comparator fires)", "clkc_ns", False),
    ("ph1 and ph1b off", "ph1_off_ns", False),
    ("decision settled", "decision_ns", False),
    ("ph2e rises", "ph2e_on_ns", False),
    ("retiming flop clocked", "retime_ns", False),
    ("DOUT and its complement settled", "dout_ns", False),
    ("ph2 and ph2b on", "ph2_on_ns", False),
    ("DAC window opens (dz falls)", "window_open_ns", False),
    ("ph2e falls", "ph2e_off_ns", True),
    ("ph2 and ph2b off", "ph2_off_ns", True),
    ("ph1e rises", "ph1e_on_ns", True),
    ("DAC window closes (dz rises)", "window_close_ns", True),
    ("ph1 and ph1b on", "ph1_on_ns", True),
    ("window width", "window_ns", False),
]
TIMING_MARGINS = [
    ("timing_decision", "the decision before the retiming clock"),
    ("timing_dout", "DOUT before the window opens"),
    ("timing_nonoverlap", "the non-overlap of the phases"),
    ("timing_bottom_plate", "the bottom plate first"),
]
SELFTEST_ROWS = [
    ("selftest_count", "at the corners"),
    ("selftest_mismatch", "over the mismatch samples"),
    ("selftest_count_input_cm", "at both ends of the input common-mode range"),
    ("selftest_count_stiff_source", "with 50 Ohm a leg at both ends of that range"),
    ("selftest_count_undriven", "with the pins undriven"),
]


class DatasheetError(Exception):
    """An input of the run that is missing or cannot be read."""


@dataclass
class Value:
    where: str
    corner: str
    value: float
    netlist: str


@dataclass
class Row:
    name: str
    config: str
    origin: str
    figure: str = ""
    about: str = ""
    unit: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    values: list = field(default_factory=list)
    pending: str = None

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None], default=0)


# configuration

def read_toml(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except FileNotFoundError:
        raise DatasheetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_config(project, name):
    """Rows of one configuration in file order, each with the file that holds it, and its corners."""
    rows, corners = [], []

    def visit(path):
        settings = read_toml(path)
        included = settings.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            visit(project / other)
        corners.extend(settings.get("corner", []))
        for entry in settings.get("spec", []):
            known = {key: entry[key] for key in ("figure", "about", "unit", "min", "max", "stretch") if key in entry}
            rows.append(Row(entry["name"], name, path.name, **known))

    visit(project / "signoff" / f"{name}.toml")
    return rows, corners


def finite_number(text, name, where=""):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}{text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}{name} is {text}")
    return value


def read_pending(path):
    """{(configuration, check, item pattern): reason} of the signoff keys."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    keys = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3:
            keys[tuple(parts)] = reason.strip()
    return keys


def pending_reason(keys, row):
    for (config, check, pattern), reason in keys.items():
        if config == row.config and check == "spec" and fnmatch.fnmatchcase(row.name, pattern):
            return reason
    return None


# values of the run

def corner_of(where, corners):
    """The corner that a where entry starts with ('tt', 'tt sample 2', 'tt vicm=0.57'), '' for a drawn size."""
    if where.startswith("the bounding box of "):
        return ""
    first = where.split()[0].rstrip(",") if where.split() else ""
    if first not in corners:
        raise DatasheetError(f"'{where}' names no corner of the run ({', '.join(corners)})")
    return first


def read_run_values(path, rows, corners):
    """Fills each row's values from a values.csv that signoff wrote."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file, so the run has no table of values for this configuration")
    by_name = {row.name: row for row in rows}
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}:1: the header is not {','.join(HEADER)}")
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        try:
            if len(fields) != len(HEADER):
                raise DatasheetError(f"{len(fields)} fields where the header has {len(HEADER)}")
            name, where, text, unit, netlist = fields
            if name not in by_name:
                raise DatasheetError(f"the row {name!r} is in no [[spec]] of this configuration")
            row = by_name[name]
            value = finite_number(text, name)
            if unit != row.unit:
                raise DatasheetError(f"{name} is in {unit!r}, where its row says {row.unit!r}")
            if netlist not in NETLISTS:
                raise DatasheetError(f"the netlist {netlist!r} is none of {', '.join(NETLISTS)}")
            row.values.append(Value(where, corner_of(where, corners), value, netlist))
        except DatasheetError as error:
            raise DatasheetError(f"{path}:{number}: {error}") from None


def least(row):
    return min(row.values, key=lambda entry: entry.value)


def greatest(row):
    return max(row.values, key=lambda entry: entry.value)


def typical(row):
    """The value at the plain typical corner, the worst where it gave several, or None."""
    found = [entry for entry in row.values if entry.where == "tt"]
    return min(found, key=lambda entry: row.margin(entry.value)) if found else None


def worst(row):
    return min(row.values, key=lambda entry: row.margin(entry.value))


def source(row):
    """model, schematic or extracted, from the row's bench and the netlist column."""
    if row.bench == MODEL_BENCH:
        return "model"
    return ", ".join(dict.fromkeys(NETLISTS[entry.netlist] for entry in row.values))


def status(row):
    if row.pending is not None:
        return "open" if row.values else "open, not measured"
    if not row.values:
        return "not measured"
    if row.min is None and row.max is None:
        return "measured"
    word = "met" if row.margin(worst(row).value) >= 0 else "missed"
    return word + " (stretch)" * row.stretch


# text

def number(value):
    if value == 0:
        return "0"
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit(row):
    if row.min is not None and row.max is not None:
        return f"{number(row.min)} to {number(row.max)}"
    if row.min is not None:
        return f"at least {number(row.min)}"
    if row.max is not None:
        return f"at most {number(row.max)}"
    return "none"


def escaped(text):
    """Free text made safe for reStructuredText: no emphasis, literal, substitution or reference."""
    text = re.sub(r"([*`|\\])", r"\\\1", text)
    return re.sub(r"_(?=\W|$)", r"\\_", text)


def paragraph(text, indent=""):
    return textwrap.fill(text, 79, initial_indent=indent, subsequent_indent=indent, break_on_hyphens=False)


def list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(map(str, widths)))
    out.append("")
    for line in [header, *lines]:
        for index, cell in enumerate(line):
            out.append(("   * - " if index == 0 else "     - ") + (cell if cell != "" else "\\-"))
    return "\n".join(out)


def at(entry):
    return f"{number(entry.value)} ({entry.where})"


def spec_table(rows):
    lines = []
    for row in rows:
        if row.values:
            middle = typical(row)
            figures = [at(least(row)), number(middle.value) if middle else "", at(greatest(row)), source(row)]
        else:
            figures = ["", "", "", ""]
        lines.append([f"``{row.name}``", escaped(row.about or row.name), limit(row), row.unit, *figures, status(row)])
    header = ["Row", "Description", "Limit", "Unit", "Least", "Typical (tt)", "Greatest", "Netlist", "Status"]
    return list_table(header, lines, [12, 30, 9, 5, 11, 7, 11, 8, 7])


def corners_table(corners):
    lines = [[corner["name"], corner.get("process", ""), f"{corner.get('vdd', '')} V", f"{corner.get('temp', '')} C",
              corner.get("res", "typical")] for corner in corners]
    return list_table(["Corner", "Process", "Supply", "Temperature", "Resistors and capacitors"], lines)


def spread(row):
    """'A to B' or 'A' over a row's values."""
    low, high = least(row).value, greatest(row).value
    return number(low) if low == high else f"{number(low)} to {number(high)}"


# timing bench

def read_bench_figures(path):
    """{name: value} of the 'name = number' lines that a bench's post script printed."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {line.strip()!r} is not a number") from None
    return values


def timing_section(build, rows, run):
    measured = [row for name, _ in TIMING_MARGINS for row in rows if row.name == name and row.values]
    if not measured:
        return f"The timing bench did not run in the {run}, so no times are given here."
    corners = list(dict.fromkeys(entry.corner for row in measured for entry in row.values))
    figures = {}
    for corner in corners:
        path = build / "signoff" / "oromixedloop" / "spec" / "timing" / corner / "post.log"
        figures[corner] = read_bench_figures(path)
        if missing := [name for _, name, _ in TIMING_EVENTS if name not in figures[corner]]:
            raise DatasheetError(f"{path}: no figure {', '.join(missing)}")

    lines = []
    for event, name, from_fall in TIMING_EVENTS:
        values = [(figures[corner][name], corner) for corner in corners]
        low, high = min(values), max(values)
        prefix = "T/2 + " if from_fall else ""
        lines.append([event, prefix + f"{low[0]:.2f}", low[1], prefix + f"{high[0]:.2f}", high[1]])
    table = list_table(["Event", "Least, ns", "Corner", "Greatest, ns", "Corner"], lines)

    margins = []
    for name, words in TIMING_MARGINS:
        row = next(row for row in rows if row.name == name)
        margins.append(f"{words} ({spread(row)} ns)" if row.values else f"{words} (not measured)")
    intro = (f"The timing bench ran at {' and '.join(corners)} in the {run}. The table gives the least and "
             f"greatest time of each event over those corners.")
    closing = (f"The timing rows hold four margins to at least 0.3 ns. Over those corners they were "
               f"{', '.join(margins[:-1])} and {margins[-1]}.")
    return "\n\n".join([paragraph(intro), table, paragraph(closing)])


def selftest_section(rows, run):
    found = {row.name: row for row in rows}
    parts = []
    for name, words in SELFTEST_ROWS:
        row = found.get(name)
        parts.append(f"{spread(row)} {words}" if row is not None and row.values else f"not measured {words}")
    return paragraph(f"In the {run} the count was {', '.join(parts[:-1])} and {parts[-1]}.")


# curves

def read_columns(path, names):
    """{name: array} of a CSV file with a header, every named column present and every value finite."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, [])
        data = [fields for fields in reader if fields]
    if missing := [name for name in names if name not in header]:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    if len(data) < 2:
        raise DatasheetError(f"{path}: fewer than two lines of data")
    columns = {name: [] for name in names}
    for number, fields in enumerate(data, start=2):
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        for name in names:
            text = fields[header.index(name)]
            columns[name].append(finite_number(text, name, f"{path}:{number}: "))
    return {name: np.array(values) for name, values in columns.items()}


def noise_densities(folder):
    """Frequency and the input-referred density of each group in V/rtHz, as the noise bench's post script groups them."""
    try:
        integrator = read_table(folder / "noise_integrator.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"])
        dac = read_table(folder / "noise_dac.txt", ["frequency", "onoise_spectrum"])
        resistance = read_printed_values(folder / "noise_input.txt").get("input_resistance")
        if not resistance or resistance <= 0:
            raise MeasurementError(f"{folder / 'noise_input.txt'}: no positive input_resistance")
        frequency = integrator["frequency"]
        if len(dac["frequency"]) != len(frequency) or not np.allclose(dac["frequency"], frequency, rtol=1e-6):
            raise MeasurementError(f"{folder}: the integrator and DAC tables have different frequency grids")
        gain = integrator["onoise_spectrum"] / integrator["inoise_spectrum"]
        referral = resistance / 2 * math.sqrt(DAC_DUTY)
        power = {name: np.zeros(len(frequency)) for name, _ in GROUPS}
        power["rest"] = np.zeros(len(frequency))
        for devices, scale in ((device_spectra(integrator), 1 / gain), (device_spectra(dac), referral)):
            for device, density in devices.items():
                group = next((name for name, pattern in GROUPS if pattern.search(device)), "rest")
                power[group] += (density * scale) ** 2
    except MeasurementError as error:
        raise DatasheetError(str(error)) from None
    return frequency, {name: np.sqrt(value) for name, value in power.items()}


def band_uv(frequency, density):
    return math.sqrt(band_power(frequency, density)) * 1e6


def noise_folder(build, rows):
    """The noise bench folder of the drawn cells where the run has one, else of the schematics."""
    for config in ("core", "oromixedloop"):
        folder = build / "signoff" / config / "spec" / "noise" / NOISE_CORNER
        row = next((row for row in rows if row.config == config and row.name == "noise"), None)
        if folder.is_dir() and row and row.values:
            return folder, row
    raise DatasheetError(f"no noise bench folder at {NOISE_CORNER} with a measured noise row under {build / 'signoff'}")


def figure_bytes(figure):
    stream = io.BytesIO()
    figure.savefig(stream, format="png", dpi=100)
    return stream.getvalue()


def new_figure(title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 4))
    axes.set_title(title, fontsize=9)
    axes.grid(True, color="0.85", linewidth=0.5)
    return figure, axes


def finish(figure):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    data = figure_bytes(figure)
    plt.close(figure)
    return data


def sndr_curve(sweep, row, run):
    figure, axes = new_figure(f"Model at {MODEL_CORNER}, {run}")
    order = np.argsort(sweep["level_dbfs"])
    level = sweep["level_dbfs"][order]
    axes.plot(level, sweep["sndr_db"][order], "k.-", label="SNDR in band")
    axes.plot(level, sweep["sndr_decimated_db"][order], "b.--", label="SNDR after the decimator")
    if row is not None and row.min is not None:
        axes.axhline(row.min, color="r", linestyle=":", label=f"limit at -3 dBFS, {number(row.min)} dB")
    axes.set_xlabel("input level, dBFS")
    axes.set_ylabel("SNDR, dB")
    axes.legend(fontsize=8)
    return finish(figure)


def spectrum_curve(spectrum, run):
    positive = spectrum["frequency_hz"] > 0
    if np.count_nonzero(positive) < 2:
        raise DatasheetError("the model spectrum has fewer than two positive frequencies")
    figure, axes = new_figure(f"Bit stream of the model at {MODEL_CORNER}, {run}")
    axes.semilogx(spectrum["frequency_hz"][positive], spectrum["psd_dbfs"][positive], "k", linewidth=0.6)
    for edge in BAND:
        axes.axvline(edge, color="gray", linestyle=":")
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("PSD, dBFS")
    return finish(figure)


def swings_curve(sweep, low_row, high_row, run):
    figure, axes = new_figure(f"Integrator outputs of the model at {MODEL_CORNER}, {run}")
    order = np.argsort(sweep["level_dbfs"])
    level = sweep["level_dbfs"][order]
    for name, style, label in (("y1_low_pct", "b.-", "y1 lowest"), ("y1_high_pct", "b.--", "y1 highest"),
                               ("y2_low_pct", "g.-", "y2 lowest"), ("y2_high_pct", "g.--", "y2 highest")):
        axes.plot(level, sweep[name][order], style, label=label)
    for row, bar in ((low_row, "min"), (high_row, "max")):
        if row is not None and getattr(row, bar) is not None:
            axes.axhline(getattr(row, bar), color="r", linestyle=":")
    axes.set_xlabel("input level, dBFS")
    axes.set_ylabel("share of the supply, %")
    axes.legend(fontsize=8, ncol=2)
    return finish(figure)


def noise_curve(frequency, densities, total_uv, corner, config, run):
    figure, axes = new_figure(f"Input-referred noise at {corner}, {config} configuration, {run}")
    total = np.sqrt(sum(value ** 2 for value in densities.values()))
    axes.loglog(frequency, total * 1e9, "k", linewidth=1.2, label=f"total, {total_uv:.2f} uV")
    for name, density in sorted(densities.items(), key=lambda item: -band_uv(frequency, item[1])):
        share = band_uv(frequency, density)
        if share >= 0.05:
            axes.loglog(frequency, density * 1e9, linewidth=0.8, label=f"{NOISE_NAMES[name]}, {share:.2f} uV")
    for edge in BAND:
        axes.axvline(edge, color="gray", linestyle=":")
    axes.set_xlabel("frequency, Hz")
    axes.set_ylabel("density, nV/rtHz")
    axes.legend(fontsize=8)
    return finish(figure)


def figure_block(name, caption):
    return f".. figure:: {name}\n\n" + paragraph(caption, "   ")


def curves_section(build, rows, curves, run):
    """(reStructuredText, {file name: PNG bytes}) of the chosen curves."""
    found = {(row.config, row.name): row for row in rows}
    images, blocks = {}, []
    model = build / "signoff" / "oromixedloop" / "spec" / MODEL_BENCH / MODEL_CORNER

    if "sndr" in curves or "swings" in curves:
        sweep = read_columns(model / "model_sweep.csv", SWEEP_COLUMNS)
    if "sndr" in curves:
        images[CURVES["sndr"]] = sndr_curve(sweep, found.get(("oromixedloop", "sndr")), run)
        blocks.append(figure_block(CURVES["sndr"], f"SNDR of the model against input level at {MODEL_CORNER}, "
                                   f"in band and after the decimator, {run}."))
    if "spectrum" in curves:
        spectrum = read_columns(model / "model_spectrum.csv", SPECTRUM_COLUMNS)
        images[CURVES["spectrum"]] = spectrum_curve(spectrum, run)
        blocks.append(figure_block(CURVES["spectrum"], f"Spectrum of the model's bit stream at {MODEL_CORNER}, "
                                   f"with the band edges dotted, {run}."))
    if "noise" in curves:
        folder, row = noise_folder(build, rows)
        frequency, densities = noise_densities(folder)
        total_uv = math.sqrt(sum(band_power(frequency, value) for value in densities.values())) * 1e6
        measured = next(entry.value for entry in row.values if entry.corner == NOISE_CORNER)
        # The curve is summed here from the bench's tables, so it must give the run's own figure.
        if abs(total_uv / measured - 1) > 0.02:
            raise DatasheetError(f"{folder}: the densities sum to {total_uv:.3f} uV in band, the run's {row.config} "
                                 f"noise row says {measured:.3f} uV")
        images[CURVES["noise"]] = noise_curve(frequency, densities, measured, NOISE_CORNER, row.config, run)
        shares = sorted(((band_uv(frequency, value), name) for name, value in densities.items()), reverse=True)
        words = ", ".join(f"{NOISE_NAMES[name]} {share:.2f} uV" for share, name in shares[:4] if share >= 0.05)
        blocks.append(figure_block(CURVES["noise"], f"Input-referred noise density at {NOISE_CORNER} from the "
                                   f"{row.config} configuration's noise bench, {run}. It sums to {measured:.2f} uV rms "
                                   f"from 20 Hz to 10 kHz, with the largest shares {words}."))
    if "swings" in curves:
        images[CURVES["swings"]] = swings_curve(sweep, found.get(("oromixedloop", "swing_low")),
                                                found.get(("oromixedloop", "swing_high")), run)
        blocks.append(figure_block(CURVES["swings"], f"Lowest and highest outputs of both integrators in the model "
                                   f"against input level at {MODEL_CORNER}, with the 20 and 80 % bounds dotted, {run}."))
    return "\n\n".join(blocks), images


def results_section(rows, curves_text, run):
    parts = [paragraph(f"Every figure below is from the {run}. Least and greatest are taken over every corner, sample and "
             "condition of a row, typical is the plain tt run, and the netlist says whether a figure comes from the "
             "model, the schematics or the extracted cells. An open row is listed as pending, with its reason below "
             "its table. The noise figures are estimates from .noise, as ngspice has no periodic noise analysis.")]
    for origin, title in SECTIONS.items():
        chosen = [row for row in rows if row.origin == origin]
        if not chosen:
            continue
        parts.append(f"{title}\n{'~' * len(title)}")
        parts.append(spec_table(chosen))
        # rows that share a pending key share its reason, which is given once
        reasons = {}
        for row in chosen:
            if row.pending:
                reasons.setdefault(row.pending, []).append(f"``{row.name}``")
        if reasons:
            items = [paragraph(f"{', '.join(names)}: {escaped(reason)}", "  ").replace("  ", "* ", 1)
                     for reason, names in reasons.items()]
            parts.append("Open rows:\n\n" + "\n".join(items))
    if curves_text:
        parts.append("Curves\n~~~~~~")
        parts.append(curves_text)
    return "\n\n".join(parts)


def fill(template, fields):
    used = set(re.findall(r"\{\{(\w+)\}\}", template))
    if unknown := used - set(fields):
        raise DatasheetError(f"the template names {', '.join(sorted(unknown))}, which the script does not fill")
    if unused := set(fields) - used:
        raise DatasheetError(f"the template lacks {', '.join(sorted(unused))}")
    return re.sub(r"\{\{(\w+)\}\}", lambda match: fields[match.group(1)], template)


def chosen_curves(text):
    if text.strip() == "none":
        return []
    names = [name.strip() for name in text.split(",") if name.strip()]
    if unknown := [name for name in names if name not in CURVES]:
        raise DatasheetError(f"no curve {', '.join(unknown)}; there are {', '.join(CURVES)} (or none)")
    return names


def build_datasheet(project, build, run, curves, pending=None):
    """(text of the datasheet, {file name: PNG bytes}); raises DatasheetError on a missing or garbled input."""
    rows, corners = [], []
    for config in CONFIGS:
        config_rows, config_corners = read_config(project, config)
        names = [corner["name"] for corner in config_corners]
        read_run_values(build / "signoff" / config / "spec" / "values.csv", config_rows, names)
        rows += config_rows
        corners += [corner for corner in config_corners if corner["name"] not in [known["name"] for known in corners]]
    keys = read_pending(pending or project / "signoff" / "pending")
    for row in rows:
        row.pending = pending_reason(keys, row)

    curves_text, images = curves_section(build, rows, curves, run)
    generated = paragraph(f"This file is generated by ``oromixedloop/datasheet.py`` from the {run}, with the fixed "
                          f"text of ``doc/{TEMPLATE}``. Edit those and run the script again rather than editing "
                          f"this file.")
    for name in (TEMPLATE, *LAYOUTS):
        if not (project / "doc" / name).is_file():
            raise DatasheetError(f"{project / 'doc' / name}: no such file")
    template = (project / "doc" / TEMPLATE).read_text()
    text = fill(template, {
        "generated": generated,
        "corners": corners_table(corners),
        "timing": timing_section(build, rows, run),
        "selftest": selftest_section(rows, run),
        "results": results_section(rows, curves_text, run),
    })
    return text, images


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m oromixedloop.datasheet", description=__doc__)
    parser.add_argument("--run-name", required=True, help='the run that made the figures, such as "CI run of abc1234"')
    parser.add_argument("--build", default="build", help="the run's build folder (default: build)")
    parser.add_argument("--doc", default=str(ROOT / "doc"), help="folder that the datasheet and its curves are written to (default: doc)")
    parser.add_argument("--curves", default=",".join(CURVES), help=f"curves to draw, of {', '.join(CURVES)}, or none")
    parser.add_argument("--pending", help="open rows (default: signoff/pending)")
    args = parser.parse_args(argv)

    try:
        run = args.run_name.strip()
        if not run:
            raise DatasheetError("--run-name is empty")
        doc = Path(args.doc)
        pending = Path(args.pending) if args.pending else None
        text, images = build_datasheet(ROOT, Path(args.build), run, chosen_curves(args.curves), pending)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    for name, data in images.items():
        (doc / name).write_bytes(data)
    (doc / OUTPUT).write_text(text)
    print(f"datasheet: wrote {doc / OUTPUT} and {len(images)} curves from the {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

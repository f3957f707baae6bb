import math
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from oromixedloop import datasheet

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "cases" / "datasheet_run"
RUN = "fixture run of 0000000"


@pytest.fixture
def build(tmp_path):
    copy = tmp_path / "build"
    shutil.copytree(FIXTURE, copy)
    return copy


def values_csv(build, config="oromixedloop"):
    return build / "signoff" / config / "spec" / "values.csv"


def generate(build, tmp_path, curves="none"):
    out = tmp_path / "doc"
    out.mkdir(exist_ok=True)
    pending = build / "signoff" / "pending"
    code = datasheet.main(["--run-name", RUN, "--build", str(build), "--doc", str(out), "--curves", curves,
                           "--pending", str(pending)])
    text = (out / "datasheet.rst").read_text() if code == 0 else None
    return code, text, out


def table_row(text, name, section=None):
    """Cells of one row of a spec table, below the section title if given."""
    if section:
        text = text[text.index(section):]
    start = text.index(f"   * - ``{name}``")
    end = text.find("\n   * - ", start + 1)
    block = text[start:end if end > 0 else None].split("\n\n")[0]
    cells = [line.strip()[2:].strip() for line in block.splitlines() if line.strip().startswith(("* -", "-"))]
    keys = ["row", "about", "limit", "unit", "least", "typical", "greatest", "netlist", "status"]
    return dict(zip(keys, cells))


# picking least, typical and greatest

def make_row(pairs, minimum=None, maximum=None):
    row = datasheet.Row("gain", "oromixedloop", "oromixedloop.toml", figure="ac.gain_db", min=minimum, max=maximum)
    row.values = [datasheet.Value(where, where.split()[0], value, "schematic") for where, value in pairs]
    return row


@pytest.mark.parametrize("pairs", [
    [("ss_cold", 73.4), ("tt", 66.4), ("ff_cold", 61.5)],
    [("ff_cold", 61.5), ("tt", 66.4), ("ss_cold", 73.4)],
])
def test_least_typical_greatest_in_either_order(pairs):
    row = make_row(pairs, minimum=55)
    assert (datasheet.least(row).value, datasheet.least(row).where) == (61.5, "ff_cold")
    assert (datasheet.greatest(row).value, datasheet.greatest(row).where) == (73.4, "ss_cold")
    assert datasheet.typical(row).value == 66.4


def test_typical_is_the_plain_tt_run_and_never_a_sample():
    row = make_row([("tt sample 1", 0.61), ("tt vicm=0.57", 0.62), ("ss_hot", 0.63)])
    assert datasheet.typical(row) is None
    row = make_row([("tt sample 1", 0.61), ("tt", 0.64), ("ss_hot", 0.63)])
    assert datasheet.typical(row).value == 0.64


@pytest.mark.parametrize("pairs, status", [
    ([("tt", 4.0), ("ss_hot", 9.0)], "missed"),
    ([("ss_hot", 9.0), ("tt", 4.0)], "missed"),
    ([("tt", 4.0), ("ss_hot", 7.9)], "met"),
])
def test_status_judges_the_worst_value(pairs, status):
    assert datasheet.status(make_row(pairs, maximum=8)) == status


def test_fixture_picks_corners_of_least_and_greatest(build, tmp_path):
    code, text, _ = generate(build, tmp_path)
    assert code == 0
    # greatest comes first in the fixture for ota1_pm and least first for settle
    ota = table_row(text, "ota1_pm", "Specification rows")
    assert (ota["least"], ota["typical"], ota["greatest"]) == ("61.5 (ff_cold)", "66.4", "73.4 (ss_cold)")
    settle = table_row(text, "settle")
    assert (settle["least"], settle["typical"], settle["greatest"]) == ("71.5 (ff_cold)", "92", "131 (ss_hot)")
    samples = table_row(text, "selftest_mismatch")
    assert (samples["least"], samples["typical"], samples["greatest"]) == ("154 (tt sample 1)", "\\-", "162 (tt sample 2)")
    common_mode = table_row(text, "ones_density_input_cm")
    assert (common_mode["least"], common_mode["greatest"]) == ("0.6211 (tt vicm=0.63)", "0.6289 (tt vicm=0.57)")


# rows not measured or open

def test_row_missing_from_the_run_is_not_measured(build, tmp_path):
    path = values_csv(build)
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("settle,")))
    code, text, _ = generate(build, tmp_path)
    assert code == 0
    for name in ("settle", "tone", "analog_power"):
        row = table_row(text, name)
        assert row["status"] == "not measured"
        assert row["least"] == row["greatest"] == "\\-"
        assert "met" not in row["status"]


def test_pending_row_is_open_with_its_reason(build, tmp_path):
    code, text, _ = generate(build, tmp_path)
    assert table_row(text, "decisions_dc")["status"] == "open"
    assert table_row(text, "model_agreement")["status"] == "open, not measured"
    assert table_row(text, "noise", "Drawn cells")["status"] == "open"
    assert "the Icarus reset test of the self-test logic is not built" in text


# garbled or missing input

@pytest.mark.parametrize("line", [
    "settle,tt,92.0,ns\n",
    "settle,tt,abc,ns,schematic\n",
    "settle,tt,nan,ns,schematic\n",
    "settle,tt,92.0,us,schematic\n",
    "settle,tt,92.0,ns,extracted\n",
    "settle,hot,92.0,ns,schematic\n",
    "gain,tt,92.0,ns,schematic\n",
    ",tt,92.0,ns,schematic\n",
])
def test_garbled_line_fails(build, tmp_path, capsys, line):
    with open(values_csv(build), "a") as stream:
        stream.write(line)
    code, _, out = generate(build, tmp_path)
    assert code != 0
    assert "values.csv:49:" in capsys.readouterr().err
    assert not (out / "datasheet.rst").exists()


def test_wrong_header_fails(build, tmp_path):
    path = values_csv(build, "core")
    path.write_text(path.read_text().replace("row,where,value", "row,corner,value"))
    assert generate(build, tmp_path)[0] != 0


@pytest.mark.parametrize("config", ["oromixedloop", "core"])
def test_missing_values_fail_from_the_command_line(build, tmp_path, config):
    values_csv(build, config).unlink()
    result = subprocess.run([sys.executable, "-m", "oromixedloop.datasheet", "--run-name", RUN, "--build", str(build),
                             "--doc", str(tmp_path), "--curves", "none"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "values.csv: no such file" in result.stderr


def test_missing_timing_figures_fail(build, tmp_path, capsys):
    (build / "signoff" / "oromixedloop" / "spec" / "timing" / "ff_cold" / "post.log").unlink()
    assert generate(build, tmp_path)[0] != 0
    assert "ff_cold/post.log" in capsys.readouterr().err


# model, schematic or extracted

def test_netlist_label_from_bench_and_column(build, tmp_path):
    code, text, _ = generate(build, tmp_path)
    assert table_row(text, "sndr")["netlist"] == "model"
    assert table_row(text, "ota1_pm", "Specification rows")["netlist"] == "schematic"
    assert table_row(text, "ota1_pm", "Drawn cells")["netlist"] == "extracted"
    assert datasheet.source(make_row([("tt", 1.0)])) == "schematic"


def test_model_bench_is_model_whatever_the_column():
    row = make_row([("ss_hot", 82.0)])
    row.figure = "model.sndr_db"
    row.values[0].netlist = "schematic"
    assert datasheet.source(row) == "model"


# timing table

def test_timing_table_least_and_greatest_over_corners(build, tmp_path):
    code, text, _ = generate(build, tmp_path)
    # ff_cold is faster for every event, but its DAC window is the wider
    assert "   * - ph1e falls (bottom plates open)\n     - 0.12\n     - ff_cold\n     - 0.19\n     - ss_cold" in text
    assert "   * - ph1 and ph1b on\n     - T/2 + 2.10\n     - ff_cold\n     - T/2 + 3.91\n     - ss_cold" in text
    assert "   * - window width\n     - 194.75\n     - ss_cold\n     - 195.11\n     - ff_cold" in text
    assert "158 to 160 at the corners, 154 to 162 over the mismatch samples" in " ".join(text.split())


# curves

def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_every_curve_is_drawn_small_and_named_after_the_run(build, tmp_path):
    code, text, out = generate(build, tmp_path, ",".join(datasheet.CURVES))
    assert code == 0
    for name in datasheet.CURVES.values():
        assert png_size(out / name) == (600, 400)
        assert (out / name).stat().st_size < 100_000
        caption = text[text.index(f".. figure:: {name}"):].split("\n\n")[1]
        assert RUN in " ".join(caption.split())
    assert text.split("\n")[3].startswith("This file is generated by ``oromixedloop/datasheet.py`` from the fixture")


def test_missing_curve_input_fails_unless_left_out(build, tmp_path, capsys):
    (build / "signoff" / "oromixedloop" / "spec" / "model" / "ss_hot" / "model_sweep.csv").unlink()
    assert generate(build, tmp_path, "sndr,spectrum,noise,swings")[0] != 0
    assert "model_sweep.csv: no such file" in capsys.readouterr().err
    code, text, out = generate(build, tmp_path, "spectrum,noise")
    assert code == 0
    assert "sndr_level.png" not in text and "bitstream_spectrum.png" in text


def test_garbled_model_sweep_fails(build, tmp_path):
    path = build / "signoff" / "oromixedloop" / "spec" / "model" / "ss_hot" / "model_sweep.csv"
    path.write_text(path.read_text().replace("-30,", "-30,x", 1))
    assert generate(build, tmp_path, "sndr")[0] != 0


def test_noise_density_referred_to_the_input():
    folder = FIXTURE / "signoff" / "core" / "spec" / "noise" / "ss_hot"
    frequency, densities = datasheet.noise_densities(folder)
    # the integrator's devices through its gain of 10, the DAC's current through
    # half of 40 kOhm at half duty
    assert densities["rs"] == pytest.approx(np.full(len(frequency), 27e-9), rel=1e-6)
    assert densities["ota"] == pytest.approx(np.full(len(frequency), 27e-9), rel=1e-6)
    dac = 3.3319832683e-12 * 20e3 * math.sqrt(0.5)
    assert densities["dac"] == pytest.approx(np.full(len(frequency), dac), rel=1e-6)
    assert datasheet.band_uv(frequency, densities["rs"]) == pytest.approx(27e-9 * math.sqrt(9980) * 1e6, rel=1e-6)


def test_noise_curve_must_sum_to_the_run_figure(build, tmp_path, capsys):
    path = values_csv(build, "core")
    path.write_text(path.read_text().replace("noise,ss_hot,6.059", "noise,ss_hot,12.118"))
    assert generate(build, tmp_path, "noise")[0] != 0
    assert "sum to 6.059 uV" in capsys.readouterr().err

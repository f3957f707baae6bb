import math

import numpy as np
import pytest

from oromixedloop import MeasurementError
from oromixedloop import lines

SUPPLY = 1.8
TIME = np.linspace(0, 18e-6, 3601)
DIODES = {"v(ibdac)": 0.888, "v(xdac.vbn)": 0.891, "v(xdac.vbnc)": 1.094}
# line offsets from their diodes at the end of the release run, V
CAPTURE = {"v(xdac.vbp_filtered)": -20e-6, "v(xdac.vbn_filtered)": 100e-6, "v(xdac.vbnc_filtered)": 1e-3}
PAIRS = {"v(xdac.vbp_filtered)": "v(ibdac)", "v(xdac.vbn_filtered)": "v(xdac.vbn)",
         "v(xdac.vbnc_filtered)": "v(xdac.vbnc)"}


def release_table(tau_p=3e-6, tau_n=2e-6):
    # rst_n steps at 1 us; the gates follow as single RC ramps
    after = np.clip(TIME - 1e-6, 0, None)
    table = {
        "time": TIME,
        "v(rst_n)": np.where(TIME >= 1e-6, SUPPLY, 0.0),
        "v(xdac.release_p)": SUPPLY * (1 - np.exp(-after / tau_p)),
        "v(xdac.release_n)": SUPPLY * np.exp(-after / tau_n),
    }
    for filtered, diode in PAIRS.items():
        table[diode] = np.full_like(TIME, DIODES[diode])
        table[filtered] = table[diode] + CAPTURE[filtered]
    return table


def ramp_time(tau):
    # from rst_n at half supply (just after 1 us on this grid) to 0.2 V from the rail
    return tau * math.log(SUPPLY / 0.2)


@pytest.mark.parametrize("tau_p, tau_n", [(3e-6, 2e-6), (2e-6, 3e-6)])
def test_release_is_the_later_of_the_two_gates(tau_p, tau_n):
    result = lines.release(release_table(tau_p, tau_n))
    assert result["release_us"] == pytest.approx(ramp_time(3e-6) * 1e6, abs=0.01)


def test_release_reads_each_line_against_its_own_diode():
    result = lines.release(release_table())
    assert result["vbp_capture_mv"] == pytest.approx(-0.02, abs=1e-9)
    assert result["vbn_capture_mv"] == pytest.approx(0.1, abs=1e-9)
    assert result["vbnc_capture_mv"] == pytest.approx(1.0, abs=1e-9)


def test_release_that_never_completes_fails():
    with pytest.raises(MeasurementError):
        lines.release(release_table(tau_p=20e-6))


def test_release_without_reset_edge_fails():
    table = release_table()
    table["v(rst_n)"] = np.zeros_like(TIME)
    with pytest.raises(MeasurementError):
        lines.release(table)


def test_release_without_a_line_fails():
    table = release_table()
    del table["v(xdac.vbn)"]
    with pytest.raises(MeasurementError):
        lines.release(table)


def test_settled_offset_of_a_linear_line():
    offsets = [-2.0, 2.0, 0.0]
    conduction = [1e-14 * (x - 0.3) for x in offsets]
    assert lines.settled_offset(offsets, conduction) == pytest.approx(0.3, abs=1e-12)


def test_settled_offset_of_a_junction_line_is_close():
    # junction current: exponential in the offset, zero at -0.5 mV
    offsets = np.array([-2.0, 0.0, 2.0])
    conduction = 1e-13 * (np.exp((offsets + 0.5) / 31.0) - 1)
    assert lines.settled_offset(offsets, conduction) == pytest.approx(-0.5, abs=0.02)


def test_settled_offset_extrapolates_past_the_held_range():
    offsets = [-2.0, 0.0, 2.0]
    conduction = [1e-14 * (x - 5.0) for x in offsets]
    assert lines.settled_offset(offsets, conduction) == pytest.approx(5.0, abs=1e-12)
    conduction = [1e-14 * (x + 4.0) for x in offsets]
    assert lines.settled_offset(offsets, conduction) == pytest.approx(-4.0, abs=1e-12)


def test_conduction_falling_with_voltage_fails():
    with pytest.raises(MeasurementError):
        lines.settled_offset([-2.0, 0.0, 2.0], [1e-14, 0.0, -1e-14])


def test_one_held_voltage_fails():
    with pytest.raises(MeasurementError):
        lines.settled_offset([0.0], [1e-14])


def held_table(settled=(0.1, -0.2, 3.0), pumped=1e-18):
    offsets = np.array([-2.0, 2.0, 0.0])
    table = {"offset_mv": offsets}
    for line, zero in zip(lines.LINES, settled):
        table[f"conduction_{line}"] = 1e-14 * (offsets - zero)
        table[f"static_{line}"] = table[f"conduction_{line}"].copy()
        table[f"source_{line}"] = -table[f"conduction_{line}"] - 50e-12
    table["static_p"][2] = table["conduction_p"][2] - pumped
    return table


SENSITIVITY = {"idac_per_mv_p": -0.13, "idac_per_mv_n": 0.16, "idac_per_mv_c": 0.006}
CAPTURED = {"vbp_capture_mv": 0.5, "vbn_capture_mv": -1.0, "vbnc_capture_mv": 10.0}


def test_held_runs_give_settled_offsets_and_the_idac_shifts():
    result = lines.held(held_table(), SENSITIVITY, CAPTURED)
    assert result["vbp_settled_mv"] == pytest.approx(0.1, abs=1e-9)
    assert result["vbn_settled_mv"] == pytest.approx(-0.2, abs=1e-9)
    assert result["vbnc_settled_mv"] == pytest.approx(3.0, abs=1e-9)
    assert result["idac_settled_pct"] == pytest.approx(-0.13 * 0.1 + 0.16 * -0.2 + 0.006 * 3.0, abs=1e-9)
    assert result["idac_capture_pct"] == pytest.approx(-0.13 * 0.5 + 0.16 * -1.0 + 0.006 * 10.0, abs=1e-12)


def test_held_runs_separate_pumped_current_and_capacitive_residual():
    result = lines.held(held_table(pumped=2e-18), SENSITIVITY, CAPTURED)
    assert result["vbp_pumped_fa"] == pytest.approx(0.002, rel=1e-6)
    assert result["vbn_pumped_fa"] == 0
    assert result["vbn_residual_pa"] == pytest.approx(50.0, rel=1e-6)


def test_held_runs_without_the_diode_voltage_fail():
    table = held_table()
    table["offset_mv"] = np.array([-2.0, 2.0, 1.0])
    with pytest.raises(MeasurementError):
        lines.held(table, SENSITIVITY, CAPTURED)


def test_missing_sensitivity_fails():
    with pytest.raises(MeasurementError):
        lines.held(held_table(), {"idac_per_mv_p": -0.13, "idac_per_mv_n": 0.16}, CAPTURED)


def write_run(folder, leave_out=None, garble=None):
    release = release_table()
    names = list(release)
    rows = [" ".join(names)] + [" ".join(f"{release[name][i]:.9e}" for name in names) for i in range(len(TIME))]
    held = held_table()
    columns = list(held)
    held_rows = [" ".join(columns)] + [" ".join(f"{held[name][i]:.9e}" for name in columns) for i in range(3)]
    files = {
        "lines_release.txt": "\n".join(rows) + "\n",
        "lines_held.txt": "\n".join(held_rows) + "\n",
        "lines_sensitivity.txt": "".join(f"{name} = {value}\n" for name, value in SENSITIVITY.items()),
    }
    for name, text in files.items():
        if name == garble:
            text = text.replace("e-", "x-", 3).replace("-0.13", "-O.13")
        if name != leave_out:
            (folder / name).write_text(text)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lines.main() == 0
    printed = capsys.readouterr().out
    assert "vbn_settled_mv = -0.2" in printed
    assert "release_us = " in printed


@pytest.mark.parametrize("name", ["lines_release.txt", "lines_held.txt", "lines_sensitivity.txt"])
def test_main_fails_on_a_missing_file(tmp_path, monkeypatch, name):
    write_run(tmp_path, leave_out=name)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lines.main() == 1


@pytest.mark.parametrize("name", ["lines_release.txt", "lines_held.txt", "lines_sensitivity.txt"])
def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch, capsys, name):
    write_run(tmp_path, garble=name)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert lines.main() == 1
    assert "idac_settled_pct" not in capsys.readouterr().out

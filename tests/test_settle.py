import numpy as np
import pytest

from oromixedloop import PERIOD, MeasurementError
from oromixedloop import settle
from oromixedloop.waveform import read_table

VDD = 1.8
CLOCKS = 46
STEP_CLOCK = 43
EDGE = 3e-9
END = PERIOD / 2 - 1e-9


def grid():
    """1 ns steps, 20 ps around every phase edge and through the step's phase 2."""
    coarse = np.arange(0, CLOCKS * PERIOD, 1e-9)
    fine = [np.arange(-1e-9, 1e-9, 20e-12) + k * PERIOD + edge for k in range(CLOCKS) for edge in (EDGE, END, PERIOD / 2)]
    window = np.arange(STEP_CLOCK * PERIOD, (STEP_CLOCK + 0.5) * PERIOD, 20e-12)
    time = np.unique(np.concatenate([coarse, window, *fine]))
    return time[(time >= 0) & (time <= CLOCKS * PERIOD)]


def pulse(time, rise, fall):
    """Logic level with 0.3 ns edges, high from rise to fall in every clock."""
    phase = np.mod(time, PERIOD)
    up = np.clip((phase - rise) / 0.3e-9 + 0.5, 0, 1)
    down = np.clip((fall - phase) / 0.3e-9 + 0.5, 0, 1)
    return VDD * np.minimum(up, down)


def first_order(time, start, size, tau):
    return size * (1 - np.exp(-np.clip(time - start, 0, None) / tau))


def second_order(time, start, size, zeta=0.5, omega=2 * np.pi * 20e6):
    t = np.clip(time - start, 0, None)
    wd = omega * np.sqrt(1 - zeta**2)
    return size * (1 - np.exp(-zeta * omega * t) * (np.cos(wd * t) + zeta / np.sqrt(1 - zeta**2) * np.sin(wd * t)))


def write(path, time, y2, common=None, lead=0.0):
    common = np.zeros_like(time) if common is None else common
    vmid = np.full_like(time, VDD / 2)
    ph2 = pulse(time, EDGE + lead, PERIOD / 2)
    ph2e = pulse(time, EDGE, END)
    columns = [time, vmid + common + y2 / 2, vmid + common - y2 / 2, vmid, ph2, ph2e]
    lines = ["time v(y2p) v(y2n) v(vmid) v(ph2) v(ph2e)"]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def start():
    return STEP_CLOCK * PERIOD + EDGE


@pytest.mark.parametrize("size", [0.4, -0.4])
def test_first_order_step(tmp_path, size):
    time = grid()
    table = read_table(write(tmp_path / "settle.txt", time, first_order(time, start(), size, 10e-9)))
    figures = settle.measure(table)
    assert figures["settle_ns"] == pytest.approx(10 * np.log(1000), rel=0.02)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.01)
    assert figures["step_mv"] == pytest.approx(size * 1e3, rel=0.001)


def test_overshoot_of_second_order_step(tmp_path):
    time = grid()
    table = read_table(write(tmp_path / "settle.txt", time, second_order(time, start(), 0.4)))
    expected = 100 * np.exp(-0.5 * np.pi / np.sqrt(0.75))
    assert settle.measure(table)["overshoot_pct"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("errors", [(0.015, -0.025), (-0.025, 0.015)])
def test_worst_common_mode_after_power_up(tmp_path, errors):
    time = grid()
    common = np.where(time < (settle.POWER_UP_CLOCKS - 1) * PERIOD, 0.3, 0.0)
    common += np.where((time > 41 * PERIOD) & (time < 42 * PERIOD), errors[0], 0.0)
    common += np.where((time > 44 * PERIOD) & (time < 45 * PERIOD), errors[1], 0.0)
    table = read_table(write(tmp_path / "settle.txt", time, first_order(time, start(), 0.4, 10e-9), common))
    assert settle.measure(table)["cm_error_mv"] == pytest.approx(25, rel=1e-6)


def test_common_mode_read_before_the_leading_switch(tmp_path):
    # ph2e closes 1 ns before ph2; the transfer's 25 mV kick in that gap is not a phase end
    lead = 1e-9
    time = grid()
    phase = np.mod(time, PERIOD)
    kick = (phase > EDGE + 0.2e-9) & (phase < EDGE + lead)
    common = np.where(kick, 0.025, 0.0) + 0.004
    y2 = first_order(time, start(), 0.4, 10e-9)
    table = read_table(write(tmp_path / "settle.txt", time, y2, common, lead=lead))
    figures = settle.measure(table)
    assert figures["cm_error_mv"] == pytest.approx(4, rel=1e-3)
    assert figures["settle_ns"] == pytest.approx(10 * np.log(1000), rel=0.02)


def test_settling_counted_from_the_leading_switch(tmp_path):
    # the step starts with ph2e; ph2 closes 5 ns later and must not shorten the settling time
    lead = 5e-9
    time = grid()
    y2 = first_order(time, start(), 0.4, 10e-9)
    table = read_table(write(tmp_path / "settle.txt", time, y2, lead=lead))
    assert settle.measure(table)["settle_ns"] == pytest.approx(10 * np.log(1000), rel=0.02)


def test_no_step_fails(tmp_path):
    time = grid()
    table = read_table(write(tmp_path / "settle.txt", time, np.zeros_like(time)))
    with pytest.raises(MeasurementError):
        settle.measure(table)


def test_two_steps_fail(tmp_path):
    time = grid()
    y2 = first_order(time, start(), 0.4, 10e-9) + first_order(time, start() - PERIOD, 0.4, 10e-9)
    table = read_table(write(tmp_path / "settle.txt", time, y2))
    with pytest.raises(MeasurementError):
        settle.measure(table)


def test_step_of_wrong_size_fails(tmp_path):
    time = grid()
    table = read_table(write(tmp_path / "settle.txt", time, first_order(time, start(), 0.8, 10e-9)))
    with pytest.raises(MeasurementError):
        settle.measure(table)


def test_missing_or_garbled_table_exits_nonzero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main() == 1
    (tmp_path / "settle.txt").write_text("time v(y2p)\n0 1\n1 x\n")
    assert settle.main() == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert settle.main() == 1
    assert "settle_ns" not in capsys.readouterr().out


def test_figures_printed(tmp_path, monkeypatch, capsys):
    time = grid()
    write(tmp_path / "settle.txt", time, first_order(time, start(), 0.4, 10e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main() == 0
    out = capsys.readouterr().out
    for name in ("settle_ns", "overshoot_pct", "cm_error_mv"):
        assert f"{name} = " in out

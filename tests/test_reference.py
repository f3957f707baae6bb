import numpy as np
import pytest

from oromixedloop import MeasurementError
from oromixedloop import reference
from oromixedloop.waveform import read_table

IDAC = 62.5e-6
VCM = 0.6
END = 90e-6
RELEASE = 36e-6


def grid():
    """20 ns steps over the whole record, 1 ns after each edge."""
    coarse = np.arange(0, END, 20e-9)
    fine = [np.arange(0, 2e-6, 1e-9) + edge for edge in (reference.RAMP_END, reference.STEP)]
    time = np.unique(np.concatenate([coarse, *fine, [END]]))
    return time[time <= END]


def first_order(time, start, tau):
    return 1 - np.exp(-np.clip(time - start, 0, None) / tau)


def second_order(time, start, zeta, frequency=1e6):
    omega = 2 * np.pi * frequency
    t = np.clip(time - start, 0, None)
    wd = omega * np.sqrt(1 - zeta**2)
    return 1 - np.exp(-zeta * omega * t) * (np.cos(wd * t) + zeta / np.sqrt(1 - zeta**2) * np.sin(wd * t))


def current(time, tau, rise_zeta=None, release=0.0):
    """Start-up from the ramp's end with time constant tau, or ringing with damping rise_zeta,
    then a relative shift when rst_n rises between the quiet window and the held window."""
    if rise_zeta is None:
        rise = first_order(time, reference.RAMP_END, tau)
    else:
        rise = second_order(time, reference.RAMP_END, rise_zeta)
    return IDAC * (rise + release * (time >= RELEASE))


def forced(time, step_zeta=None, step=0.02):
    """Voltage across Rref, 0.5 V with a relative step at STEP."""
    shape = first_order(time, reference.STEP, 0.2e-6) if step_zeta is None else second_order(time, reference.STEP, step_zeta)
    return 0.5 * (first_order(time, reference.RAMP_END, 1e-6) + step * shape)


def vcm_wave(time, source_mv, sink_mv):
    wave = np.full_like(time, VCM)
    wave += source_mv * 1e-3 * ((time >= reference.LOAD_ON) & (time < reference.SOURCE_END))
    wave += sink_mv * 1e-3 * ((time >= reference.SINK_ON) & (time < reference.SINK_END))
    return wave


def table(source_tau=1e-6, sink_tau=0.5e-6, rise_zetas=(None, None), releases=(0.0, 0.0), step_zeta=None, step=0.02, source_mv=2.0, sink_mv=-3.0):
    time = grid()
    return {
        "time": time,
        "i(visource)": current(time, source_tau, rise_zetas[0], releases[0]),
        "i(visink)": current(time, sink_tau, rise_zetas[1], releases[1]),
        "source_op": np.full_like(time, IDAC),
        "sink_op": np.full_like(time, IDAC),
        "v(rref_a)": forced(time, step_zeta, step),
        "v(vcm)": vcm_wave(time, source_mv, sink_mv),
    }


def write(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def ringing_overshoot(zeta):
    return 100 * np.exp(-np.pi * zeta / np.sqrt(1 - zeta**2))


@pytest.mark.parametrize("taus", [(1e-6, 0.5e-6), (0.5e-6, 1e-6)])
def test_startup_is_the_later_current(taus):
    figures = reference.measure(table(source_tau=taus[0], sink_tau=taus[1]))
    assert figures["startup_us"] == pytest.approx(1.0 * np.log(100), rel=0.01)


def test_slow_startup_fails_the_row():
    # 3 us to 1% takes 13.8 us; a final value read inside the start-up window would hide it
    figures = reference.measure(table(source_tau=0.5e-6, sink_tau=3e-6))
    assert figures["startup_us"] == pytest.approx(3.0 * np.log(100), rel=0.02)
    assert figures["startup_us"] > 10


def test_startup_still_moving_at_window_end_fails():
    with pytest.raises(MeasurementError):
        reference.measure(table(sink_tau=5e-6))


def test_current_drifting_into_quiet_window_fails():
    columns = table()
    time = columns["time"]
    columns["i(visink)"] = columns["i(visink)"] * (1 + 0.005 * (time > reference.STARTUP_END))
    with pytest.raises(MeasurementError):
        reference.measure(columns)


@pytest.mark.parametrize("zetas", [(0.5, None), (None, 0.3)])
def test_power_up_overshoot_is_the_larger_one(zetas):
    figures = reference.measure(table(rise_zetas=zetas))
    zeta = zetas[0] if zetas[0] is not None else zetas[1]
    assert figures["idac_overshoot_pct"] == pytest.approx(ringing_overshoot(zeta), rel=0.02)


@pytest.mark.parametrize("releases", [(0.002, -0.004), (-0.004, 0.002)])
def test_release_shift_is_the_larger_one(releases):
    figures = reference.measure(table(releases=releases))
    assert figures["release_shift_pct"] == pytest.approx(-0.4, rel=0.01)


def test_current_settled_away_from_operating_point_fails():
    columns = table()
    columns["sink_op"] = columns["sink_op"] * 0.6
    with pytest.raises(MeasurementError):
        reference.measure(columns)


def test_no_power_up_overshoot_reads_zero():
    assert reference.measure(table())["idac_overshoot_pct"] == 0


@pytest.mark.parametrize("zeta", [0.5, 0.3])
def test_step_overshoot(zeta):
    figures = reference.measure(table(step_zeta=zeta))
    assert figures["overshoot_pct"] == pytest.approx(ringing_overshoot(zeta), rel=0.02)


def test_first_order_step_has_no_overshoot():
    assert reference.measure(table())["overshoot_pct"] == 0


@pytest.mark.parametrize("shifts", [(2.0, -3.0), (-3.0, 2.0)])
def test_vcm_shift_is_the_larger_one(shifts):
    figures = reference.measure(table(source_mv=shifts[0], sink_mv=shifts[1]))
    assert figures["vcm_shift_mv"] == pytest.approx(3.0, rel=0.01)
    assert figures["vcm_peak_mv"] == pytest.approx(3.0, rel=0.01)


@pytest.mark.parametrize("step", [-0.02, 0.04, 0.0])
def test_wrong_step_fails(step):
    with pytest.raises(MeasurementError):
        reference.measure(table(step=step))


def test_reference_that_never_starts_fails():
    columns = table()
    columns["i(visource)"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasurementError):
        reference.measure(columns)


def test_reversed_meter_fails():
    columns = table()
    columns["i(visink)"] = -columns["i(visink)"]
    with pytest.raises(MeasurementError):
        reference.measure(columns)


def test_short_record_fails():
    columns = table()
    keep = columns["time"] <= 80e-6
    with pytest.raises(MeasurementError):
        reference.measure({name: values[keep] for name, values in columns.items()})


def test_table_round_trip(tmp_path):
    write(tmp_path / reference.TABLE, table())
    figures = reference.measure(read_table(tmp_path / reference.TABLE, reference.COLUMNS))
    assert figures["vcm_shift_mv"] == pytest.approx(3.0, rel=0.01)


def test_main_fails_without_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reference.main() != 0


def test_main_fails_on_missing_column(tmp_path, monkeypatch):
    columns = table()
    del columns["v(vcm)"]
    write(tmp_path / reference.TABLE, columns)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reference.main() != 0


def test_main_fails_on_garbled_line(tmp_path, monkeypatch):
    write(tmp_path / reference.TABLE, table())
    path = tmp_path / reference.TABLE
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reference.main() != 0


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / reference.TABLE, table())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert reference.main() == 0
    assert "startup_us = 4.6" in capsys.readouterr().out

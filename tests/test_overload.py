import numpy as np
import pytest

from oromixedloop import MeasurementError, overload

PATTERN = [1, 1, 0, 1, 0, 1, 1, 0]


def stream(before, burst, zeros, after):
    pattern = np.resize(PATTERN, before + after)
    return np.concatenate([pattern[:before], np.ones(burst, int), np.zeros(zeros, int), pattern[before:before + after]])


def test_recovery_after_a_run_of_zeros():
    # 40 zeros after the burst: windows keep 3 zeros or more (density off by 0.06) up to start 37
    bits = stream(64, 64, 40, 200)
    assert overload.recovery_clocks(bits, 128, 0.625) in (37, 38, 39)


def test_immediate_recovery_is_zero():
    bits = stream(64, 64, 0, 200)
    assert overload.recovery_clocks(bits, 128, 0.625) == 0


def test_longer_upset_takes_longer():
    short = overload.recovery_clocks(stream(64, 64, 20, 200), 128, 0.625)
    long = overload.recovery_clocks(stream(64, 64, 60, 200), 128, 0.625)
    assert long == pytest.approx(short + 40, abs=2)


def test_no_recovery_by_the_end_fails():
    bits = stream(64, 64, 200, 0)
    with pytest.raises(MeasurementError):
        overload.recovery_clocks(bits, 128, 0.625)


@pytest.mark.parametrize("swap", [False, True])
def test_integrator_range_takes_both_outputs(swap):
    time = np.linspace(0, 1e-6, 101)
    low = np.full_like(time, 0.5)
    high = np.full_like(time, 1.2)
    low[50] = 0.3
    high[60] = 1.5
    first, second = (high, low) if swap else (low, high)
    table = {"time": time, "v(xdut.y1p)": first, "v(xdut.y1n)": second,
             "v(xdut.y2p)": np.full_like(time, 0.9), "v(xdut.y2n)": np.full_like(time, 0.9)}
    ranges = overload.integrator_range_pct(table, 0, 1e-6, 1.8)
    assert ranges["y1"] == pytest.approx((100 * 0.3 / 1.8, 100 * 1.5 / 1.8))
    assert ranges["y2"] == pytest.approx((50, 50))


def test_missing_table_exits_nonzero(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert overload.main() != 0


def test_garbled_table_exits_nonzero(tmp_path, monkeypatch):
    (tmp_path / "loop.txt").write_text("time v(clk)\n0 x\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert overload.main() != 0

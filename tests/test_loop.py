import numpy as np
import pytest

from oromixedloop import FCLK
from oromixedloop.loop import (DAC_EDGE_SPIKE_V, POINTS, choose, coherent_frequency, components, lowest_output_pct, main,
                               overload, simulate, sndr_db, swing_pct)


def test_ideal_loop_sqnr_near_85_db():
    points = 2**15
    frequency = coherent_frequency(3.35e3, points)
    u = 0.7071 * np.sin(2 * np.pi * frequency / FCLK * np.arange(points))
    assert 80 < sndr_db(simulate(u, 0.3, 0.25, 0.5, 1.0).bits, frequency) < 92


def test_sndr_of_known_noise():
    points = 2**16
    frequency = coherent_frequency(1e3, points)
    rng = np.random.default_rng(1)
    signal = np.sin(2 * np.pi * frequency / FCLK * np.arange(points))
    noise = rng.normal(0, 0.01, points)
    inband = (10e3 - 20) / (FCLK / 2)
    expected = 10 * np.log10(0.5 / (0.01**2 * inband))
    assert sndr_db(signal + noise, frequency) == pytest.approx(expected, abs=1.0)


def test_states_scale_with_a1_and_bits_do_not():
    u = np.full(2000, 0.3)
    small, large = simulate(u, 0.2, 0.25, 0.5, 1.0), simulate(u, 0.4, 0.25, 0.5, 1.0)
    assert np.array_equal(small.bits, large.bits)
    assert np.abs(large.y1).max() == pytest.approx(2 * np.abs(small.y1).max())


def test_window_extremes_lie_beyond_samples():
    run = simulate(np.full(2000, 0.8), 0.41, 0.25, 0.5, 1.0)
    assert run.y1_window_low < run.y1.min()
    assert run.y1_window_high >= run.y1.max()


@pytest.mark.parametrize("rows, expected", [
    ([80, 85, 87, 86, 83, 70], 0.3),
    ([80, 87, 85, 84.5, 83.9, 70], 0.3),
])
def test_overload_after_peak(rows, expected):
    table = [{"amplitude": 0.1 * index, "sqnr_db": value} for index, value in enumerate(rows)]
    assert overload(table) == pytest.approx(expected)


def test_swing_of_one_volt_at_1v7():
    assert swing_pct(1.02, 1.7) == pytest.approx((20.0, 80.0))


def test_component_values():
    assert components(a1=0.3)["Ci_F"] == pytest.approx(81.4e-12, rel=0.001)
    values = components()
    assert values["Ci_F"] == pytest.approx(101.7e-12, rel=0.001)
    assert values["Idac_A"] == pytest.approx(62.5e-6)
    assert values["Iref_A"] == pytest.approx(2 * values["Idac_A"])
    assert values["R2_ohm"] == pytest.approx(0.6 * values["R1_ohm"])
    assert values["Ci2_F"] == pytest.approx(4 * values["Cs_F"])


@pytest.mark.parametrize("supplies", [(1.7, 1.9), (1.9, 1.7)])
def test_lowest_output_is_the_low_supply(supplies):
    # a 1 V differential peak is 20.6 % of 1.7 V and 23.7 % of 1.9 V
    assert lowest_output_pct(1.0, supplies) == pytest.approx(100 * (0.85 - 0.5) / 1.7)


def fake_sweep(y2_peaks):
    """A sweep that returns fixed rows: the SQNR peaks at 0.6 and is 4 dB down at 0.8, so overload is 0.6."""
    def run(a1, a2, ratio, amplitudes, points):
        return [{"amplitude": amplitude, "sqnr_db": 80 - 20 * abs(amplitude - 0.6), "y1_peak": 0.5,
                 "y2_peak": y2_peaks[(a2, ratio)]} for amplitude in amplitudes]
    return run


@pytest.mark.parametrize("supplies", [(1.7, 1.9), (1.9, 1.7)])
def test_choice_holds_at_the_worst_supply(supplies):
    # at a1 = 0.3 (0.41 largest) a y2 peak of 2.4 gives 0.984 V: 21.1 % of 1.7 V, which misses
    # the 22 % line, and 24.1 % of 1.9 V, which would pass
    run = fake_sweep({(0.25, 0.5): 2.4, (0.25, 0.6): 1.0})
    chosen, report = choose(np.array([0.4, 0.6, 0.8, 1.0]), a1_candidates=(0.3,), a2_candidates=(0.25,),
                            ratios=(0.5, 0.6), points=16, supplies=supplies, run=run)
    assert chosen["ratio"] == 0.6
    assert [row["fits"] for row in report] == [False, True]


@pytest.mark.parametrize("order", [(0.30, 0.24), (0.24, 0.30)])
def test_choice_takes_the_largest_a1_that_fits(order):
    run = fake_sweep({(0.25, 0.6): 2.0})
    chosen, _ = choose(np.array([0.4, 0.6, 0.8]), a1_candidates=order, a2_candidates=(0.25,), ratios=(0.6,),
                       points=16, run=run)
    # 2.0 x 0.41 = 0.82 V fits at a1 = 0.30, so the smaller Ci wins
    assert chosen["a1"] == 0.30


def test_choice_counts_the_dac_edge_spike():
    # y1 alone decides: 0.41 x 1.9 = 0.779 V plus the spike is 0.929 V, 22.7 % of 1.7 V;
    # without the spike it would be 27.1 %
    run = lambda a1, a2, ratio, amplitudes, points: [
        {"amplitude": amplitude, "sqnr_db": 80.0, "y1_peak": 1.9, "y2_peak": 0.1} for amplitude in amplitudes]
    chosen, report = choose(np.array([0.5]), a1_candidates=(0.3,), a2_candidates=(0.25,), ratios=(0.6,),
                            points=16, run=run)
    assert report[0]["low_pct"] == pytest.approx(100 * (0.85 - (0.41 * 1.9 + DAC_EDGE_SPIKE_V) / 2) / 1.7, rel=1e-3)


def test_default_length_reproduces_the_build(monkeypatch, capsys):
    seen = {}

    def record(amplitudes, points, **_):
        seen["points"] = points
        return None, []
    monkeypatch.setattr("oromixedloop.loop.choose", record)
    assert main([]) == 1
    assert seen["points"] == POINTS == 2**17

import re
from pathlib import Path

import numpy as np
import pytest

from oromixedloop import FCLK, PERIOD, MeasurementError
from oromixedloop.bitstream import (RUNS, dac_step, dout_glitches, main, measure, ones_density, sample_bits, swings_pct, tone_amplitude,
                                   wrong_decisions)
from oromixedloop.loop import simulate


def loop_bits(amplitude, clocks=512, phase=0.5):
    u = amplitude * np.sin(2 * np.pi * 3.35e3 / FCLK * np.arange(clocks) + phase)
    return (simulate(u, 0.3, 0.25, 0.5, 1.0).bits[64:] > 0).astype(int)


@pytest.mark.parametrize("amplitude, tolerance_db", [(0.7071, 0.2), (0.25, 0.4)])
def test_tone_of_ideal_loop(amplitude, tolerance_db):
    fitted = 20 * np.log10(tone_amplitude(loop_bits(amplitude), 3.35e3))
    assert fitted == pytest.approx(20 * np.log10(amplitude), abs=tolerance_db)


def test_tone_rejects_other_values():
    with pytest.raises(MeasurementError):
        tone_amplitude(np.full(100, 0.5), 3.35e3)


def test_density_of_dc_input():
    bits = (simulate(np.full(4096, 0.25), 0.3, 0.25, 0.5, 1.0).bits > 0).astype(int)
    assert ones_density(bits) == pytest.approx(0.625, abs=0.002)
    with pytest.raises(MeasurementError):
        ones_density([])


def clocked(bits, delay=8e-9, steps=40, supply=1.8):
    """Clock and a DOUT that changes delay after each rising edge."""
    time = np.arange((len(bits) + 1) * steps) * PERIOD / steps
    clock = np.where((np.arange(time.size) % steps) < steps // 2, supply, 0.0)
    # the clock rises at the start, as the bench's pulse source does
    clock[0] = 0.0
    period = np.floor((time - delay) / PERIOD).astype(int)
    dout = np.where(period >= 0, supply * np.asarray(bits)[np.clip(period, 0, len(bits) - 1)], 0.0)
    return time, clock, dout


def test_bits_are_read_at_falling_edges():
    pattern = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0]
    time, clock, dout = clocked(pattern)
    bits, _, _ = sample_bits(time, clock, dout, 0.9, skip=0, clocks=len(pattern))
    assert list(bits) == pattern
    bits, _, _ = sample_bits(time, clock, dout, 0.9, skip=2, clocks=5)
    assert list(bits) == pattern[2:7]


def test_short_record_fails():
    time, clock, dout = clocked([1, 0, 1])
    with pytest.raises(MeasurementError):
        sample_bits(time, clock, dout, 0.9, skip=1, clocks=5)


def test_undecided_level_fails():
    time, clock, dout = clocked([1, 0, 1, 1])
    with pytest.raises(MeasurementError):
        sample_bits(time, clock, np.full_like(dout, 0.9), 0.9, skip=0, clocks=3)


@pytest.mark.parametrize("order", [0, 1])
def test_swings_pick_extremes_of_any_output(order):
    time = np.linspace(0, 1e-6, 11)
    flat = np.full(11, 0.9)
    low, high = flat.copy(), flat.copy()
    low[5], high[6] = 0.45, 1.35
    names = ["v(xdut.y1p)", "v(xdut.y1n)", "v(xdut.y2p)", "v(xdut.y2n)"]
    table = {"time": time, **{name: flat for name in names}}
    table[names[0 if order else 3]] = low
    table[names[3 if order else 0]] = high
    assert swings_pct(table, 0, 1e-6, 1.8) == pytest.approx((25.0, 75.0))


def loop_table(bits_pattern, supply=1.8):
    """A loop table whose adder difference agrees with every bit by 10 mV."""
    table = comparator_table(bits_pattern, [0.01 if bit else -0.01 for bit in bits_pattern], supply=supply)
    flat = np.full(table["time"].size, supply / 2)
    return table | {"v(xdut.y1p)": flat + 0.1, "v(xdut.y1n)": flat - 0.1, "v(xdut.y2p)": flat, "v(xdut.y2n)": flat}


def test_dc_figures():
    pattern = ([1, 1, 0, 1, 0, 1, 1, 0] * 40)
    figures = measure("dc", loop_table(pattern), 1.8)
    assert figures["ones_density"] == pytest.approx(0.625)
    assert figures["y1_mean_mv"] == pytest.approx(200)


def test_command_without_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert main(["dc"]) == 1
    assert main(["nothing"]) == 2


def comparator_table(bits, differences, supply=1.8, steps=40, delay=8e-9):
    """A loop table whose adder difference is the given value from each falling clock edge to the next.

    The comparator clock follows the clock by 0.2 ns, so it samples the value that was set
    at the falling edge before; the difference then changes, so reading it at any other
    edge gives the next period's value.
    """
    time, clock, dout = clocked(bits, delay=delay, steps=steps, supply=supply)
    comparator_clock = np.interp(time - 0.2e-9, time, clock)
    half = np.floor((time - PERIOD / 2) / PERIOD).astype(int) + 1
    difference = np.asarray(differences)[np.clip(half, 0, len(differences) - 1)]
    return {"time": time, "v(clk)": clock, "v(dout)": dout, "v(xdut.clkc)": comparator_clock,
            "v(xdut.qp)": supply / 2 + difference / 2, "v(xdut.qn)": supply / 2 - difference / 2}


def decided(table, skip, clocks, supply=1.8):
    clock, qp, qn = table["v(xdut.clkc)"], table["v(xdut.qp)"], table["v(xdut.qn)"]
    wrong, _, smallest = wrong_decisions(table["time"], table["v(clk)"], clock, qp - qn, table["v(dout)"], supply,
                                         skip, clocks)
    return wrong, smallest


def test_decisions_against_the_adder_sign():
    # the first clock has no comparator edge before it and is skipped
    bits = [1, 1, 0, 1, 1, 0, 0, 1, 0, 1, 0]
    differences = [0.01, 0.02, -0.03, 0.004, -0.005, -0.0005, 0.0008, 0.01, 0.02, 0.02, -0.001]
    # wrong: clock 4 (-5 mV, bit 1) and clock 8 (+20 mV, bit 0); clocks 5, 6, 10 are within 1 mV
    wrong, smallest = decided(comparator_table(bits, differences), 1, len(bits) - 1)
    assert wrong == 2
    assert smallest == pytest.approx(0.0005)


def test_swapped_sign_counts_every_decision():
    bits = [1, 1, 0, 1, 1, 0, 0, 1, 0]
    differences = [0.01, 0.02, -0.03, 0.004, 0.005, -0.005, -0.008, 0.01, -0.02]
    table = comparator_table(bits, differences)
    assert decided(table, 1, 8)[0] == 0
    table["v(xdut.qp)"], table["v(xdut.qn)"] = table["v(xdut.qn)"], table["v(xdut.qp)"]
    # the best single threshold then lies beyond every difference and still leaves half wrong
    assert decided(table, 1, 8)[0] >= 4


def test_difference_read_at_rising_comparator_edge():
    # each difference holds from one falling edge to the next, with the opposite sign in
    # the first half period, so a reading at the falling edge would see the wrong sign
    bits = [1, 0, 1, 0, 1, 0]
    table = comparator_table(bits, [0.01, -0.01, 0.01, -0.01, 0.01, -0.01])
    assert decided(table, 1, 4)[0] == 0
    shifted = comparator_table(bits, [-0.01, 0.01, -0.01, 0.01, -0.01, 0.01])
    assert decided(shifted, 1, 4)[0] == 4


def test_decisions_without_comparator_clock_fail():
    bits = [1, 0, 1, 1]
    table = comparator_table(bits, [0.01, -0.01, 0.01, 0.01])
    table["v(xdut.clkc)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError):
        decided(table, 1, 3)


def test_dc_run_prints_decisions():
    pattern = [1, 1, 0, 1, 0, 1, 1, 0] * 50
    table = loop_table(pattern)
    figures = measure("dc", table, 1.8)
    assert figures["wrong_decisions"] == 0
    assert figures["smallest_difference_mv"] == pytest.approx(10)
    assert figures["dout_glitches"] == 0
    assert set(measure("selftest", table, 1.8)) == {"wrong_decisions", "comparator_offset_mv", "smallest_difference_mv",
                                                   "dout_glitches"}


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows) + "\n")


def sine_run(supply, clocks=512):
    """The ideal loop's bits for the sine bench's tone, with known integrator extremes at 1.7 V."""
    u = 0.7071 * np.sin(2 * np.pi * 3.35e3 / FCLK * np.arange(clocks) + 0.77)
    bits = (simulate(u, 0.24, 0.25, 0.6, 1.0).bits > 0).astype(int)
    table = loop_table(list(bits), supply=supply)
    time = table["time"]
    swing = 0.3 * np.sin(2 * np.pi * 3.35e3 * time)
    table["v(xdut.y1p)"] = supply / 2 + swing
    table["v(xdut.y1n)"] = supply / 2 - swing
    return table


def test_sine_post_script(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "loop.txt", sine_run(1.7))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.7")
    assert main(["sine"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # a -3 dBFS tone (10 log10 would read -1.5), swings of 0.3 V around 0.85 V in % of 1.7 V
    assert float(figures["tone_dbfs"]) == pytest.approx(-3.01, abs=0.3)
    assert float(figures["swing_low_pct"]) == pytest.approx(100 * 0.55 / 1.7, abs=0.2)
    assert float(figures["swing_high_pct"]) == pytest.approx(100 * 1.15 / 1.7, abs=0.2)
    assert float(figures["wrong_decisions"]) == 0


def test_post_script_needs_the_corner_supply(tmp_path, monkeypatch):
    write_table(tmp_path / "loop.txt", sine_run(1.7))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert main(["sine"]) == 1


def test_tone_frequency_is_the_bench_source():
    deck = (Path(__file__).parents[1] / "benches" / "sine.sp").read_text()
    source = re.search(r"^vsp sp 0 sin\(\S+ \S+ (\S+)k ", deck, re.MULTILINE)
    assert source, "no sine source in the sine bench"
    assert float(source.group(1)) * 1e3 == RUNS["sine"]["tone_hz"]


def test_dc_density_counts_256_clocks_after_64():
    # 64 start-up clocks of zeros, then 128 clocks at one half and 128 at three quarters
    pattern = [0] * 64 + [1, 0] * 64 + [1, 1, 1, 0] * 32 + [0] * 16
    assert measure("dc", loop_table(pattern), 1.8)["ones_density"] == pytest.approx(0.625)


def test_dc_density_reads_falling_edges():
    # DOUT changes 8 ns after each rising edge: a reading at the rising edge takes the
    # bit before, which shifts a zero in and the last one out (159 of 256)
    pattern = [0] * 64 + [0, 1, 1, 1, 0, 1, 0, 1] * 32 + [1] * 8
    figures = measure("dc", loop_table(pattern), 1.8)
    assert figures["ones_density"] == pytest.approx(160 / 256, abs=1e-9)


@pytest.mark.parametrize("offset", [0.012, -0.012])
def test_comparator_offset_is_not_a_wrong_decision(offset):
    # decisions taken against a threshold of +-12 mV, with differences on both sides of it
    rng = np.random.default_rng(3)
    differences = list(rng.uniform(-0.03, 0.03, 200))
    bits = [1 if value > offset else 0 for value in differences]
    table = comparator_table(bits, differences)
    clock, qp, qn = table["v(xdut.clkc)"], table["v(xdut.qp)"], table["v(xdut.qn)"]
    wrong, fitted, _ = wrong_decisions(table["time"], table["v(clk)"], clock, qp - qn, table["v(dout)"], 1.8, 1, 199)
    assert wrong == 0
    assert fitted == pytest.approx(offset, abs=1.5e-3)


def test_scattered_wrong_decisions_are_not_absorbed():
    # flips of both signs far from zero cannot be explained by one threshold
    rng = np.random.default_rng(4)
    differences = list(rng.uniform(-0.03, 0.03, 200))
    bits = [1 if value > 0 else 0 for value in differences]
    flipped = [20, 60, 100, 140]
    for index in flipped:
        differences[index] = 0.025 if index % 40 == 20 else -0.025
        bits[index] = 0 if differences[index] > 0 else 1
    assert decided(comparator_table(bits, differences), 1, 199)[0] == len(flipped)


def glitched(bits, glitches, delay=2.5e-9, steps=800, supply=1.8):
    """clocked() on a 0.49 ns grid, with DOUT inverted from 0.3 ns before each listed clock's rising edge to its retiming."""
    time, clock, dout = clocked(bits, delay=delay, steps=steps, supply=supply)
    for number in glitches:
        edge = number * PERIOD
        span = (time >= edge - 0.3e-9) & (time < edge + delay)
        dout[span] = supply - dout[span]
    return time, clock, dout


def test_clean_dout_has_no_glitch():
    pattern = [1, 0, 0, 1, 1, 0, 1, 0]
    time, clock, dout = glitched(pattern, [])
    assert dout_glitches(time, clock, dout, 0.9, PERIOD / 2, time[-1]) == 0


def test_dout_changing_before_the_clock_edge_is_a_glitch():
    # clock 3 keeps its bit 1 (a glitch to 0 and back), clock 5 changes 1 -> 0 early: the early
    # crossing of each counts once, the return at the retiming edge does not
    pattern = [1, 0, 1, 1, 1, 1, 0, 0]
    time, clock, dout = glitched(pattern, [3, 6])
    assert dout_glitches(time, clock, dout, 0.9, PERIOD / 2, time[-1]) == 2
    # the window limits the count to the counted clocks
    assert dout_glitches(time, clock, dout, 0.9, 4 * PERIOD - 1e-9, time[-1]) == 1


def test_glitch_count_keys_on_the_rising_edge():
    # a DOUT retimed on the falling edge changes 195 ns after each rising one: every change counts
    pattern = [1, 0, 1, 0, 1, 0]
    time, clock, dout = glitched(pattern, [], delay=PERIOD / 2 + 2.5e-9)
    assert dout_glitches(time, clock, dout, 0.9, PERIOD, time[-1]) == 5


def test_glitch_count_without_a_clock_edge_fails():
    time, clock, dout = glitched([1, 0, 1, 0], [])
    with pytest.raises(MeasurementError):
        dout_glitches(time, np.zeros_like(clock), dout, 0.9, PERIOD / 2, time[-1])


def test_dc_run_counts_glitches():
    pattern = [1, 1, 0, 1, 0, 1, 1, 0] * 50
    table = loop_table(pattern)
    number = 64 + 100
    edge = number * PERIOD
    span = (table["time"] >= edge - 0.3e-9) & (table["time"] < edge + 8e-9)
    assert np.count_nonzero(span) > 0
    table["v(dout)"][span] = 1.8 - table["v(dout)"][span]
    assert measure("dc", table, 1.8)["dout_glitches"] == 1


def ideal_dc_table(clocks=400, a1=0.24):
    """A loop table of the ideal loop at +0.25 of full scale, y1 held from each falling edge as the comparator sees it."""
    run = simulate(np.full(clocks, 0.25), a1, 0.25, 0.6, 1.0)
    bits = (run.bits > 0).astype(int)
    table = loop_table(list(bits))
    half = np.floor((table["time"] - PERIOD / 2) / PERIOD).astype(int) + 1
    y1 = run.y1[np.clip(half, 0, clocks - 1)]
    table["v(xdut.y1p)"] = 0.9 + y1 / 2
    table["v(xdut.y1n)"] = 0.9 - y1 / 2
    return table, run


@pytest.mark.parametrize("a1", [0.24, 0.12])
def test_dc_run_fits_the_dac_step(a1):
    table, _ = ideal_dc_table(a1=a1)
    figures = measure("dc", table, 1.8)
    assert figures["a1_dac"] == pytest.approx(a1, abs=1e-6)
    assert figures["a1_dac_residual_mv"] < 1e-3


def test_dac_step_sign_follows_the_decision():
    _, run = ideal_dc_table()
    bits = (run.bits > 0).astype(int)
    assert dac_step(run.y1, bits)[0] == pytest.approx(0.24, abs=1e-9)
    assert dac_step(run.y1, 1 - bits)[0] == pytest.approx(-0.24, abs=1e-9)


def test_dac_step_residual_reads_added_noise():
    _, run = ideal_dc_table()
    bits = (run.bits > 0).astype(int)
    rng = np.random.default_rng(5)
    # white noise of 1 mV rms on each state gives steps of sqrt(2) mV rms
    states = run.y1 + rng.normal(0, 1e-3, run.y1.size)
    step, residual = dac_step(states, bits)
    assert step == pytest.approx(0.24, abs=1e-3)
    assert residual == pytest.approx(np.sqrt(2) * 1e-3, rel=0.1)


def test_dac_step_needs_both_decisions_and_equal_lengths():
    with pytest.raises(MeasurementError):
        dac_step(np.linspace(0, 1, 20), np.ones(20))
    with pytest.raises(MeasurementError):
        dac_step(np.linspace(0, 1, 20), np.tile([0, 1], 9))

import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from oromixedloop import PERIOD, MeasurementError
from oromixedloop import model
from oromixedloop.loop import coherent_frequency, sndr_db

CASES = Path(__file__).parent / "cases" / "model"
POINTS = 2**17


def tone_sndr(blocks, level_dbfs, points=POINTS, **options):
    frequency = coherent_frequency(model.TONE_HZ, points)
    run = model.simulate(blocks, model.tone(10 ** (level_dbfs / 20), frequency, points), **options)
    return sndr_db(run.bits, frequency)


def test_ideal_loop_reaches_its_sqnr():
    # the ideal loop gives about 85 dB at -3 dBFS; 2^17 clocks read within a few dB of it
    assert 82 < tone_sndr(model.ideal(), -3) < 91


def test_sndr_falls_6_db_when_the_level_halves():
    blocks = model.ideal()
    assert tone_sndr(blocks, -20) - tone_sndr(blocks, -26) == pytest.approx(6.0, abs=1.0)


def test_finite_gain_lowers_sndr():
    blocks = model.ideal()
    ideal = tone_sndr(blocks, -3)
    assert tone_sndr(replace(blocks, transfer=(0.0, 1e-4, 0.0, 0.0)), -3) == pytest.approx(ideal, abs=0.5)
    assert tone_sndr(replace(blocks, transfer=(0.0, 0.1, 0.0, 0.0)), -3) < ideal - 2


def test_decimated_sndr_matches_the_bit_stream():
    frequency = coherent_frequency(model.TONE_HZ, POINTS)
    signal = model.tone(10 ** (-3 / 20), frequency, POINTS)
    decimator = model.Decimator()
    assert model.decimated_sndr_db(signal, frequency, decimator) > 150
    bits = model.simulate(model.ideal(), signal).bits
    assert model.decimated_sndr_db(bits, frequency, decimator) == pytest.approx(
        sndr_db(bits, frequency, band=(20.0, 9e3)), abs=0.5)


def test_input_noise_lowers_sndr_as_its_power():
    # 50 uV/rtHz over 10 kHz is 5 mV rms against a 0.5 V rms tone: 40 dB
    frequency = np.array([10.0, 1e3, 1e5])
    blocks = replace(model.ideal(), noise_frequency=frequency, noise_density=np.full(3, 50e-6))
    assert tone_sndr(blocks, -3) == pytest.approx(40.0, abs=1.0)


def test_noise_sequence_has_its_density():
    rng = np.random.default_rng(3)
    points = 2**18
    frequency = np.array([10.0, 1e3, 1e5])
    white = model.noise_sequence(frequency, np.full(3, 1e-6), points, rng)
    assert np.std(white) ** 2 == pytest.approx(1e-12 * model.FCLK / 2, rel=0.05)

    # 1/f in power: the band 100 Hz to 1 kHz holds as much as 1 kHz to 10 kHz
    flicker = model.noise_sequence(frequency, 1e-6 * np.sqrt(1e3 / frequency), points, rng)
    power = np.abs(np.fft.rfft(flicker)) ** 2
    bins = np.fft.rfftfreq(points, 1 / model.FCLK)
    low = power[(bins >= 100) & (bins < 1e3)].sum()
    high = power[(bins >= 1e3) & (bins < 1e4)].sum()
    assert low / high == pytest.approx(1.0, rel=0.1)


def test_density_of_a_quarter_of_full_scale():
    run = model.simulate(model.ideal(), np.full(256, 0.25))
    assert np.mean(run.bits > 0) == pytest.approx(0.625, abs=2 / 256)

    # the 500 Ohm legs take 3% of the input, about one count
    blocks = replace(model.ideal(), input_coefficient=0.24 * 16e3 / 16.5e3)
    assert np.mean(model.simulate(blocks, np.full(256, 0.25)).bits > 0) == pytest.approx(0.621, abs=2 / 256)


def test_unequal_dac_charge_is_an_offset():
    # 2% more charge for +1 than for -1 moves the density of a zero input by -0.5%
    blocks = replace(model.ideal(), dac_coefficient=(0.24 * 1.01, 0.24 * 0.99))
    assert np.mean(model.simulate(blocks, np.zeros(4096)).bits > 0) == pytest.approx(0.495, abs=0.002)


def test_comparator_offset_is_held_off_by_the_loop():
    blocks = replace(model.ideal(), comparator_offset_v=20e-3)
    assert tone_sndr(blocks, -3) > tone_sndr(model.ideal(), -3) - 1.5


def test_resonator_raises_sndr():
    blocks = model.ideal()
    plain = tone_sndr(blocks, -3, points=2**18)
    assert tone_sndr(blocks, -3, points=2**18, resonator_ohm=model.RESONATOR_OHM) > plain + 1


def test_worst_tone_in_both_orders():
    assert model.worst(84.0, 81.5) == 81.5
    assert model.worst(81.5, 84.0) == 81.5


def test_swing_extremes_in_both_orders():
    rows = [{"y1_low_pct": 30.0, "y1_high_pct": 70.0, "y2_low_pct": 40.0, "y2_high_pct": 60.0},
            {"y1_low_pct": 35.0, "y1_high_pct": 65.0, "y2_low_pct": 22.0, "y2_high_pct": 78.0}]
    assert model.swing_extremes(rows) == (22.0, 78.0)
    assert model.swing_extremes(rows[::-1]) == (22.0, 78.0)
    with pytest.raises(MeasurementError):
        model.swing_extremes([])


def test_integrator_terms_from_a_run():
    terms = model.integrator_terms(CASES)
    assert terms["input_coefficient"] == pytest.approx(0.24 * 16e3 / 16.5e3, rel=0.03)
    assert terms["ci_f"] == pytest.approx(101.7e-12, rel=0.03)
    assert terms["leg_ohm"] == pytest.approx(16.5e3, rel=0.03)
    # vd per volt of y1 is the inverse of the OTA's gain, and the gain compresses towards 1 V
    assert 1 / terms["transfer"][1] == pytest.approx(10 ** (terms["ota_dc_gain_db"] / 20), rel=0.15)
    assert terms["transfer"][3] > 0


def test_dac_terms_from_a_run():
    terms = model.dac_terms(CASES)
    assert terms[1][0] == pytest.approx(62.5e-6, rel=0.05)
    assert terms[-1][0] == pytest.approx(62.5e-6, rel=0.05)
    assert abs(terms[1][1]) < 0.1


def copy_cases(folder):
    for path in CASES.iterdir():
        shutil.copy(path, folder / path.name)


@pytest.mark.parametrize("name", ["integrator_dc.txt", "integrator_ac.txt"])
def test_missing_integrator_output_fails(tmp_path, name):
    copy_cases(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(MeasurementError):
        model.integrator_terms(tmp_path)


def test_garbled_integrator_output_fails(tmp_path):
    copy_cases(tmp_path)
    (tmp_path / "integrator_ac.txt").write_text("ota_dc_gain_db = 72.5\nota_gbw_hz = fast\n")
    with pytest.raises(MeasurementError):
        model.integrator_terms(tmp_path)


def test_integrator_sweep_that_misses_the_range_fails(tmp_path):
    copy_cases(tmp_path)
    (tmp_path / "integrator_dc.txt").write_text(" v-sweep y1 vd\n" + "".join(
        f" {x:.6e} {x * 100:.6e} {-x:.6e}\n" for x in np.linspace(-4e-4, 4e-4, 17)))
    with pytest.raises(MeasurementError):
        model.integrator_terms(tmp_path)


def test_dac_steering_the_wrong_way_fails(tmp_path):
    copy_cases(tmp_path)
    shutil.copy(CASES / "dac_plus.txt", tmp_path / "dac_minus.txt")
    with pytest.raises(MeasurementError):
        model.dac_terms(tmp_path)


def test_missing_dac_output_fails(tmp_path):
    copy_cases(tmp_path)
    (tmp_path / "dac_minus.txt").unlink()
    with pytest.raises(MeasurementError):
        model.dac_terms(tmp_path)


def comparator_table(path, up, down, clocks=140, swing=1.875e-3):
    """A comparator run whose input ramps up and down, deciding high above up on the way up and below down on the way down."""
    step = 0.1e-9
    time = np.arange(0, clocks * PERIOD, step)
    phase = np.mod(time, PERIOD)
    clock = np.where(phase < PERIOD / 2, 1.8, 0.0)
    ramp = np.interp(time, [0, clocks * PERIOD / 2, clocks * PERIOD], [-swing, swing, -swing])
    held = ramp[(np.floor(time / PERIOD) * PERIOD / step).astype(int)]
    rising = time < clocks * PERIOD / 2
    decision = np.where(rising, held > up, held > down) * 1.8
    lines = [" time v(clkc) v(qp) v(qn) v(decision)"]
    lines += [f" {t:.6e} {c:.3f} {q / 2:.6e} {-q / 2:.6e} {d:.3f}" for t, c, q, d in zip(time, clock, ramp, decision)]
    path.write_text("\n".join(lines) + "\n")


def test_comparator_offset_and_hysteresis(tmp_path):
    comparator_table(tmp_path / "comparator.txt", up=0.5e-3, down=-0.3e-3)
    terms = model.comparator_terms(tmp_path)
    step = 2 * 1.875e-3 / 70
    assert terms["comparator_offset_v"] == pytest.approx(0.1e-3, abs=step)
    assert terms["comparator_hysteresis_v"] == pytest.approx(0.8e-3, abs=step)


def test_comparator_that_never_decides_fails(tmp_path):
    comparator_table(tmp_path / "comparator.txt", up=5e-3, down=-5e-3)
    with pytest.raises(MeasurementError):
        model.comparator_terms(tmp_path)


def test_netlist_coefficients():
    header, _ = model.kit_header("tt")
    values = model.second_integrator_ratio(model.block_netlist(), header)
    assert values["cs_f"] == pytest.approx(0.40e-12, rel=0.02)
    assert values["a2"] == pytest.approx(0.25, rel=0.001)
    assert values["ratio"] == pytest.approx(0.6, rel=0.001)
    assert values["adder_gain"] == pytest.approx(1 / 1.6, rel=0.001)


def test_header_of_a_slow_corner():
    header, entry = model.kit_header("ss_hot")
    assert entry["vdd"] == 1.7
    assert ".temp 85" in header and "parameters_fet_ss.spice" in header and "res_high__cap_high.spice" in header


def test_header_without_the_kit_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.kit_header("tt", pdk_root=tmp_path / "nokit")
    with pytest.raises(MeasurementError):
        model.kit_header("nokit")


def test_compose_places_header_netlist_and_cells(tmp_path):
    deck = tmp_path / "bench.sp"
    (tmp_path / "parts").mkdir()
    (tmp_path / "parts" / "source.inc").write_text("v1 a 0 1\n")
    deck.write_text("bench: title\n.include parts/source.inc\nx1 a 0 0 vdd vdd b sky130_fd_sc_hd__buf_2\n.end\n")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* none\n")
    text = model.compose(deck, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice").read_text()
    lines = text.splitlines()
    assert lines[0] == "bench: title"
    assert lines[1].endswith("header.spice") and lines[2].endswith("cells.spice")
    assert ".subckt sky130_fd_sc_hd__buf_2" in text
    assert f".include {(tmp_path / 'parts/source.inc').resolve()}" in text

    (tmp_path / "parts" / "source.inc").unlink()
    with pytest.raises(MeasurementError):
        model.compose(deck, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_ngspice_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken\nr1 a 0 1k\nx1 a nothing\n.op\n.end\n")
    with pytest.raises(MeasurementError):
        model.ngspice(deck, tmp_path)


def test_model_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["--corner", "tt", "--skip-transistor-dc", "--out", str(tmp_path / "run")]) == 1


def busy_deck(folder, name, stop_s="2m"):
    """An RC ladder whose transient takes about a second of CPU at a 1 ns ceiling."""
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    ladder = "".join(f"r{i} n{i} n{i + 1} 1k\nc{i} n{i + 1} 0 1p\n" for i in range(20))
    deck.write_text(f"{name}\nv1 n0 0 sin(0 1 1meg)\n{ladder}.control\ntran 1n {stop_s} 0 1n\n"
                    "meas tran peak max v(n20)\n.endc\n.end\n")
    return deck


def test_ngspice_counts_each_run_alone(tmp_path):
    alone = model.ngspice(busy_deck(tmp_path / "alone", "alone", "0.5m"), tmp_path / "alone")
    assert alone > 0.05
    decks = [(busy_deck(tmp_path / f"both{i}", f"both{i}", "0.5m"), tmp_path / f"both{i}") for i in range(2)]
    with model.ThreadPoolExecutor(max_workers=2) as pool:
        together = list(pool.map(lambda pair: model.ngspice(*pair), decks))
    # Two equal runs at once report about equal seconds; a count of every finished child would give
    # the later one the sum of both. The ratio holds whatever else loads the machine, where the
    # seconds against the lone run do not.
    assert max(together) < 1.5 * min(together)


def noise_run(tmp_path, monkeypatch, leave_out=None):
    from test_noise import write_run

    folder = tmp_path / "noise"
    folder.mkdir()
    write_run(folder, leave_out=leave_out)
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    return folder


def test_noise_terms_carry_the_noise_benchs_figure(tmp_path, monkeypatch):
    from oromixedloop import noise

    folder = noise_run(tmp_path, monkeypatch)
    terms = model.noise_terms(folder)
    assert terms["noise_uv"] == pytest.approx(noise.run_figures(folder, tmp_path / "cells.spice")["noise_uv"], rel=1e-12)
    # the lines' 4kTG share is part of the figure: with no lines read, no figure is made
    monkeypatch.setattr(noise, "read_lines", lambda _: {})
    with pytest.raises(MeasurementError):
        model.noise_terms(folder)


@pytest.mark.parametrize("name", ["noise_line_p.txt", "noise_lines.txt", "noise_op.txt"])
def test_noise_terms_fail_on_a_missing_file(tmp_path, monkeypatch, name):
    folder = noise_run(tmp_path, monkeypatch, leave_out=name)
    with pytest.raises(MeasurementError):
        model.noise_terms(folder)


SEED_POINTS = 2**16


@pytest.mark.parametrize("values", [{2: 70.0, 3: 60.0}, {2: 60.0, 3: 70.0}])
@pytest.mark.parametrize("order", [(2, 3), (3, 2)])
def test_sndr_is_the_least_over_the_seeds(monkeypatch, values, order):
    monkeypatch.setattr(model, "seed_sndr_db", lambda blocks, points, seed: values[seed])
    figures, _, _ = model.evaluate(model.ideal(), points=SEED_POINTS, sweep_points=2**16, stretch=False, seeds=order)
    first = min(figures["sndr_3k35_db"], figures["sndr_1k_db"])
    assert figures["sndr_by_seed_db"] == {1: first, **values}
    assert figures["sndr_db"] == 60.0
    assert figures["sndr_mean_db"] == pytest.approx((first + 130.0) / 3)


def test_one_seed_without_seeds():
    figures, _, _ = model.evaluate(model.ideal(), points=SEED_POINTS, sweep_points=2**16, stretch=False)
    assert list(figures["sndr_by_seed_db"]) == [model.SEED]
    assert figures["sndr_db"] == figures["sndr_mean_db"] == min(figures["sndr_3k35_db"], figures["sndr_1k_db"])


def test_seed_sndr_of_a_noise_limited_loop():
    # 50 uV/rtHz over 10 kHz is 5 mV rms against a 0.5 V rms tone: 40 dB for every seed, each its own sequence
    frequency = np.array([10.0, 1e3, 1e5])
    blocks = replace(model.ideal(), noise_frequency=frequency, noise_density=np.full(3, 50e-6))
    figures = [model.seed_sndr_db(blocks, 2**16, seed) for seed in (1, 2)]
    assert figures == [pytest.approx(40.0, abs=1.5)] * 2
    assert figures[0] != figures[1]


def test_slow_corner_needs_the_process(monkeypatch, tmp_path):
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": tmp_path / "h", "SIGNOFF_NETLIST": tmp_path / "n",
                        "SIGNOFF_VDD": "1.7", "SIGNOFF_TEMP": "85", "SIGNOFF_CORNER": "ss_hot"}.items():
        monkeypatch.setenv(name, str(value))
    monkeypatch.delenv("SIGNOFF_PROCESS", raising=False)
    assert model.main([]) == 1

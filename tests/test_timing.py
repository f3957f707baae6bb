import numpy as np
import pytest

from oromixedloop import MeasurementError
from oromixedloop import timing
from oromixedloop.waveform import read_table

VDD = 1.8
PERIOD = 390.625e-9
START = 9e-6
CLOCKS = 6
EDGE = 50e-12
INPUT = 2e-3

# Delay after the CLK edge (ns) and the level that each line reaches there, as at tt
AFTER_RISE = {
    "v(clkc)": (0.3, 1), "v(xclk.retime)": (2.3, 1), "v(dz)": (3.1, 0),
    "v(ph1e)": (0.15, 0), "v(ph1eb)": (0.25, 1), "v(ph1)": (0.6, 0), "v(ph1b)": (0.7, 1),
    "v(ph2eb)": (1.9, 0), "v(ph2e)": (2.0, 1), "v(ph2b)": (2.3, 0), "v(ph2)": (2.4, 1),
}
AFTER_FALL = {
    "v(clkc)": (0.3, 0), "v(xclk.retime)": (2.3, 0), "v(dz)": (2.7, 1),
    "v(ph2e)": (0.2, 0), "v(ph2eb)": (0.3, 1), "v(ph2b)": (0.6, 1), "v(ph2)": (0.7, 0),
    "v(ph1eb)": (2.0, 0), "v(ph1e)": (2.1, 1), "v(ph1b)": (2.4, 0), "v(ph1)": (2.5, 1),
}
# Lines that carry the decision: delay after CLK rising, and whether they follow it or its complement
DATA = {"v(decision)": (0.9, True), "v(dout)": (2.5, True), "v(xclk.doutb)": (2.6, False)}
WINDOW = 0.1

# Margins of the lines above: decision 2.3 - 0.9, dout 3.1 - 2.6, non-overlap 1.9 - 0.7 at CLK
# rising and 2.0 - 0.7 at CLK falling, bottom plate 0.6 - 0.15 and 0.6 - 0.2
MARGINS = {"decision_margin_ns": 1.4, "dout_margin_ns": 0.5, "nonoverlap_ns": 1.2, "bottom_plate_ns": 0.4}


def rise_at(k):
    return START + k * PERIOD


def bit(k):
    return k % 2 == 1


def level(value):
    return VDD if value else 0.0


class Waves:
    """Logic waveforms of the timing bench, with 50 ps edges centred on each event."""

    def __init__(self, changes=None, flip_decision=False, swap_dac=False, input_size=INPUT):
        self.changes = changes or {}
        self.input_size = input_size
        self.lines = {name: [level(not high)] for name, (_, high) in AFTER_RISE.items()}
        self.lines.update({name: [level(bit(0) != follows)] for name, (_, follows) in DATA.items()})
        self.lines.update({"v(dp)": [0.0], "v(dn)": [0.0]})

        for k in range(CLOCKS + 1):
            rise = rise_at(k)
            fall = rise + PERIOD / 2
            for name, (delay, high) in AFTER_RISE.items():
                self.add(name, rise + self.delay(name, k, "rise", delay), level(high))
            for name, (delay, high) in AFTER_FALL.items():
                self.add(name, fall + self.delay(name, k, "fall", delay), level(high))
            for name, (delay, follows) in DATA.items():
                value = (bit(k) == follows) != (flip_decision and name == "v(decision)")
                self.add(name, rise + self.delay(name, k, "rise", delay), level(value))
            steered = "v(dp)" if bit(k) != swap_dac else "v(dn)"
            self.add(steered, rise + (AFTER_RISE["v(dz)"][0] + WINDOW) * 1e-9, VDD)
            self.add(steered, fall + (AFTER_FALL["v(dz)"][0] + WINDOW) * 1e-9, 0.0)

    def delay(self, name, clock, edge, nominal):
        return self.changes.get((name, clock, edge), nominal) * 1e-9

    def add(self, name, when, value):
        self.lines[name].append((when, value))

    def columns(self):
        end = rise_at(CLOCKS) + 50e-9
        breaks = []
        shapes = {}
        for name, events in self.lines.items():
            points = [(0.0, events[0])]
            for when, value in sorted(events[1:]):
                points += [(when - EDGE / 2, points[-1][1]), (when + EDGE / 2, value)]
            points.append((end, points[-1][1]))
            shapes[name] = points
            breaks += [point[0] for point in points]
        clock_points = [(0.0, 0.0)]
        for k in range(CLOCKS + 1):
            for when, value in ((rise_at(k), VDD), (rise_at(k) + PERIOD / 2, 0.0)):
                clock_points += [(when - EDGE / 2, clock_points[-1][1]), (when + EDGE / 2, value)]
        clock_points.append((end, 0.0))
        breaks += [point[0] for point in clock_points]

        time = np.unique(np.concatenate([np.arange(0, end, 1e-9), breaks]))
        table = {"time": time}
        table["v(clk)"] = np.interp(time, *zip(*clock_points))
        for name, points in shapes.items():
            table[name] = np.interp(time, *zip(*points))

        # comparator input, the sign of the coming clock's bit, changing at each CLK fall
        index = np.floor((time - START + PERIOD / 2) / PERIOD).astype(int)
        sign = np.where(index % 2 == 1, 1.0, -1.0)
        table["v(qp)"] = VDD / 2 + sign * self.input_size / 2
        table["v(qn)"] = VDD / 2 - sign * self.input_size / 2
        return table


def write(path, table):
    names = ["time"] + timing.COLUMNS
    rows = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_known_margins():
    figures = timing.measure(Waves().columns())
    for name, value in MARGINS.items():
        assert figures[name] == pytest.approx(value, abs=2e-3)
    assert figures["clocks"] == CLOCKS - timing.SKIP
    assert figures["decision_ns"] == pytest.approx(0.9, abs=2e-3)
    assert figures["window_open_ns"] == pytest.approx(3.1, abs=2e-3)
    assert figures["window_ns"] == pytest.approx(PERIOD * 1e9 / 2 - 0.4, abs=2e-3)
    assert figures["period_ns"] == pytest.approx(PERIOD * 1e9, rel=1e-6)


@pytest.mark.parametrize("late", [(3, 4), (4, 3)])
def test_decision_margin_is_the_worst_clock(late):
    changes = {("v(decision)", late[0], "rise"): 1.6, ("v(decision)", late[1], "rise"): 1.2}
    figures = timing.measure(Waves(changes).columns())
    assert figures["decision_margin_ns"] == pytest.approx(0.7, abs=2e-3)
    assert figures["decision_ns"] == pytest.approx(1.6, abs=2e-3)


@pytest.mark.parametrize("late", [(2, 5), (5, 2)])
def test_dout_margin_is_the_worst_clock(late):
    changes = {("v(xclk.doutb)", late[0], "rise"): 2.9, ("v(xclk.doutb)", late[1], "rise"): 2.7}
    figures = timing.measure(Waves(changes).columns())
    assert figures["dout_margin_ns"] == pytest.approx(0.2, abs=2e-3)


@pytest.mark.parametrize("edges", [("rise", "fall"), ("fall", "rise")])
def test_nonoverlap_is_the_worse_edge(edges):
    # ph2eb falls early at one edge of clock 3, ph1eb at the other edge of clock 4
    line = {"rise": "v(ph2eb)", "fall": "v(ph1eb)"}
    changes = {(line[edges[0]], 3, edges[0]): 1.0, (line[edges[1]], 4, edges[1]): 1.5}
    figures = timing.measure(Waves(changes).columns())
    assert figures["nonoverlap_ns"] == pytest.approx(0.3, abs=2e-3)


@pytest.mark.parametrize("edges", [("rise", "fall"), ("fall", "rise")])
def test_bottom_plate_is_the_worse_edge(edges):
    line = {"rise": "v(ph1e)", "fall": "v(ph2e)"}
    changes = {(line[edges[0]], 2, edges[0]): 0.5, (line[edges[1]], 3, edges[1]): 0.45}
    figures = timing.measure(Waves(changes).columns())
    assert figures["bottom_plate_ns"] == pytest.approx(0.1, abs=2e-3)


def test_bottom_plate_last_reads_negative():
    # ph1e swapped with ph1: the top plate opens first
    changes = {("v(ph1e)", k, "rise"): 0.6 for k in range(CLOCKS + 1)}
    changes.update({("v(ph1)", k, "rise"): 0.15 for k in range(CLOCKS + 1)})
    figures = timing.measure(Waves(changes).columns())
    assert figures["bottom_plate_ns"] == pytest.approx(-0.45, abs=2e-3)


def test_overlapping_phases_read_negative():
    changes = {("v(ph2eb)", 3, "rise"): 0.5}
    figures = timing.measure(Waves(changes).columns())
    assert figures["nonoverlap_ns"] == pytest.approx(-0.2, abs=2e-3)


def test_decision_against_the_input_fails():
    with pytest.raises(MeasurementError, match="decision"):
        timing.measure(Waves(flip_decision=True).columns())


def test_swapped_dac_steering_fails():
    with pytest.raises(MeasurementError, match="DAC window"):
        timing.measure(Waves(swap_dac=True).columns())


def test_dout_before_its_clock_fails():
    with pytest.raises(MeasurementError, match="before the retiming clock"):
        timing.measure(Waves({("v(dout)", 3, "rise"): 2.0}).columns())


def test_inverted_phase_line_fails():
    table = Waves().columns()
    table["v(ph1b)"] = table["v(ph1)"]
    with pytest.raises(MeasurementError, match="ph1b"):
        timing.measure(table)


def test_input_too_small_to_check_fails():
    with pytest.raises(MeasurementError, match="too small"):
        timing.measure(Waves(input_size=0.2e-3).columns())


def test_clock_that_never_switches_fails():
    table = Waves().columns()
    table["v(clk)"] = np.zeros_like(table["time"])
    with pytest.raises(MeasurementError):
        timing.measure(table)


def test_too_few_clocks_fails():
    table = Waves().columns()
    keep = table["time"] < rise_at(timing.SKIP) + 10e-9
    with pytest.raises(MeasurementError):
        timing.measure({name: values[keep] for name, values in table.items()})


def test_table_round_trip(tmp_path):
    write(tmp_path / timing.TABLE, Waves().columns())
    figures = timing.measure(read_table(tmp_path / timing.TABLE, timing.COLUMNS))
    assert figures["dout_margin_ns"] == pytest.approx(0.5, abs=2e-3)


def test_main_fails_without_table(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert timing.main() != 0


def test_main_fails_on_missing_column(tmp_path, monkeypatch):
    table = Waves().columns()
    write(tmp_path / timing.TABLE, table)
    path = tmp_path / timing.TABLE
    lines = [" ".join(line.split()[:-1]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert timing.main() != 0


def test_main_fails_on_garbled_line(tmp_path, monkeypatch):
    write(tmp_path / timing.TABLE, Waves().columns())
    path = tmp_path / timing.TABLE
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert timing.main() != 0


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write(tmp_path / timing.TABLE, Waves().columns())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert timing.main() == 0
    assert "bottom_plate_ns = 0.4" in capsys.readouterr().out

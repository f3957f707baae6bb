import numpy as np
import pytest

from oromixedloop import MeasurementError, flow, logic


# Bit streams of the logic bench

def test_counted_window_edges():
    bits = np.zeros(400, dtype=int)
    bits[[31, 288]] = 1
    assert logic.counted(bits) == 0
    bits[[32, 287]] = 1
    assert logic.counted(bits) == 2


def test_ideal_test_level_counts_near_160():
    preamble, test = logic.loop_stream(0.25, np.zeros(50))
    assert preamble.size == 50 and test.size == logic.TEST_CLOCKS
    assert abs(logic.counted(test) - 160) <= 2


def test_streams_hit_their_counts():
    cases = logic.streams(seed=3, variants=1)
    counts = {name: count for name, count, _, _ in cases}
    assert {151, 152, 160, 168, 169, 256, 0} <= set(counts.values())
    assert min(counts.values()) == 0 and counts["below_0"] < 152 and counts["above_0"] > 168
    for name, count, preamble, test in cases:
        assert logic.counted(test) == count, name
        assert set(np.unique(preamble)) <= {0, 1}


def test_write_streams_refuses_a_wrong_count(tmp_path):
    test = np.ones(logic.TEST_CLOCKS, dtype=int)
    with pytest.raises(MeasurementError):
        logic.write_streams(tmp_path / "streams.txt", [("bad", 255, np.zeros(4, dtype=int), test)])


def test_figures_of_a_tool_output():
    text = "mismatch: test_sdo is 0\nframes = 12\nchecks = 480\nfailures = 3\n"
    assert logic.figures(text, ["frames", "checks", "failures"]) == {"frames": 12, "checks": 480, "failures": 3}


@pytest.mark.parametrize("text", ["frames = 12\nchecks = 480\n", "frames = 12\nchecks = 480\nfailures = x\n",
                                  "frames = 1\nchecks = 2\nfailures = 0\nfailures = 0\n", ""])
def test_figures_missing_or_garbled(text):
    with pytest.raises(MeasurementError):
        logic.figures(text, ["frames", "checks", "failures"])


# Flow reports

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 40.
    Completing 100% with 3 violations.
[INFO DRT-0199]   Number of violations = 3.
"""
DRC_REPORT = """  violation type: Short
    srcs: net _12_ net _40_
    bbox = ( 20.1, 30.2 ) - ( 20.4, 30.5 ) on Layer met1
  violation type: Metal Spacing
    srcs: net _7_
    bbox = ( 50.0, 61.2 ) - ( 50.2, 61.3 ) on Layer met2
"""


def timing_log(corner, setup, hold, antennas=0):
    return (f"[INFO ANT-0002] Found {antennas} net violations.\nantenna_nets {antennas}\n"
            f"setup {corner} {setup}\nhold {corner} {hold}\nworst slack max {setup}\n")


def test_route_violations_takes_last_count_and_report():
    assert flow.route_violations("", ROUTE_LOG) == 3
    assert flow.route_violations(DRC_REPORT, "[INFO DRT-0199]   Number of violations = 0.\n") == 2


def test_route_violations_missing_or_garbled():
    with pytest.raises(MeasurementError):
        flow.route_violations("", "routing finished\n")
    with pytest.raises(MeasurementError):
        flow.route_violations("something else\n", ROUTE_LOG)


def test_timing_known_answer():
    assert flow.timing(timing_log("slow", "347.3355", "0.6672", 2), "slow") == (2, 347.3355, 0.6672)


@pytest.mark.parametrize("text", [
    timing_log("fast", "347.3", "0.6"),                      # another corner's log
    "antenna_nets 0\nsetup slow 347.3\n",                     # no hold line
    timing_log("slow", "347.3", "0.6") + "hold slow 0.5\n",   # printed twice
    timing_log("slow", "inf", "0.6"),                         # unconstrained
    timing_log("slow", "1e+30", "0.6"),
    timing_log("slow", "347.3", "nan"),
    "setup slow 347.3\nhold slow 0.6\n",                      # no antenna count
])
def test_timing_garbled(text):
    with pytest.raises(MeasurementError):
        flow.timing(text, "slow")


@pytest.mark.parametrize("slow, fast, setup, hold", [
    (("300.5", "0.9"), ("340.2", "0.2"), 300.5, 0.2),
    (("340.2", "0.2"), ("300.5", "0.9"), 300.5, 0.2),
    (("300.5", "-0.4"), ("340.2", "0.3"), 300.5, -0.4),
])
def test_worst_of_both_corners(slow, fast, setup, hold):
    logs = {"slow": timing_log("slow", *slow), "fast": timing_log("fast", *fast, antennas=1)}
    result = flow.figures(DRC_REPORT, ROUTE_LOG, logs)
    assert result == {"violations": 3 + 1, "setup_slack_ns": setup, "hold_slack_ns": hold}


def test_missing_corner_fails():
    with pytest.raises(MeasurementError):
        flow.figures("", ROUTE_LOG, {"slow": timing_log("slow", "300", "1")})


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / "drc.rpt").write_text("")
    (tmp_path / "route.log").write_text("[INFO DRT-0199]   Number of violations = 0.\n")
    for corner, hold in (("slow", "0.667"), ("fast", "0.203")):
        (tmp_path / f"timing_{corner}.log").write_text(timing_log(corner, "347.3", hold))
    arguments = ["--drc", str(tmp_path / "drc.rpt"), "--route-log", str(tmp_path / "route.log"),
                 str(tmp_path / "timing_slow.log"), str(tmp_path / "timing_fast.log")]
    assert flow.main(arguments) == 0
    assert capsys.readouterr().out.split("\n")[:3] == ["violations = 0", "setup_slack_ns = 347.300",
                                                       "hold_slack_ns = 0.203"]
    (tmp_path / "timing_fast.log").unlink()
    assert flow.main(arguments) == 1

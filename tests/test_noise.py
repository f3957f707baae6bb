import math

import numpy as np
import pytest

from oromixedloop import MeasurementError
from oromixedloop import noise

MOS = "msky130_fd_pr__nfet_01v8"

# 4kTR of a 16 kOhm resistor at 300 K, in V^2/Hz
RESISTOR = 4 * 1.380649e-23 * 300 * 16e3

# a grid that starts below 20 Hz and ends above 10 kHz without landing on either edge
FREQUENCY = np.logspace(math.log10(15), math.log10(12e3), 41)

OPERATING_POINT = {
    "v(vgp)": 0.6004, "v(vgn)": 0.5998, "v(outp)": 0.905, "v(outn)": 0.904, "v(vmid)": 0.9,
    "dac_source_unit_vds_mv": 130.0, "dac_source_cascode_vds_mv": 320.0, "dac_source_switch_vds_mv": -190.0,
    "dac_sink_unit_vds_mv": 110.0, "dac_sink_cascode_vds_mv": 75.0, "dac_sink_switch_vds_mv": -200.0,
    "dac_vbp_filter_offset_uv": -0.01, "dac_vbn_filter_offset_uv": 0.03, "dac_vbnc_filter_offset_uv": -0.03,
}


def integrator_table(gain):
    # Rs as one 16 kOhm resistor and the OTA as a second source of half its density, each
    # with ngspice's component entries, through the given voltage gain
    rs = np.sqrt(RESISTOR) * gain
    ota = rs / 2
    return {
        "frequency": FREQUENCY,
        "inoise_spectrum": np.sqrt(RESISTOR * 1.25) * np.ones_like(FREQUENCY),
        "onoise_spectrum": np.sqrt(rs**2 + ota**2),
        "onoise_r.xint.xrs1.x0.rbody": rs,
        "onoise_r.xint.xrs1.x0.rbody_thermal": rs,
        "onoise_r.xint.xrs1.x0.rbody_1overf": 0 * rs,
        f"onoise.m.xint.xota.xm1.{MOS}": ota,
        f"onoise.m.xint.xota.xm1.{MOS}.id": ota,
        f"onoise.m.xint.xota.xm1.{MOS}.1overf": 0 * ota,
    }


def dac_table():
    # 1 pA/rtHz from a sink unit and 2 pA/rtHz from the DAC's reference, sensed at 1 V per A
    unit = 1e-12 * np.ones_like(FREQUENCY)
    return {
        "frequency": FREQUENCY,
        "inoise_spectrum": unit,
        "onoise_spectrum": np.sqrt(5) * unit,
        f"onoise.m.xdac2.xmns1.{MOS}": unit,
        f"onoise.m.xdac2.xmns1.{MOS}.1overf": unit / 3,
        "onoise_rrefsrc2": 2 * unit,
    }


# each filtered line at 100 GOhm with a flat gain of 1e4 V per A to the sense, at 300 K
LINE_CONDUCTANCE = 1e-11
LINE_GAIN = 1e4
TEMPERATURE = 300.0


def line_tables(conductance=LINE_CONDUCTANCE):
    gain = {"frequency": FREQUENCY, "gain": np.full_like(FREQUENCY, LINE_GAIN)}
    return {line: (conductance, gain) for line in noise.LINES}


def flat(frequency):
    return np.full_like(frequency, 10.0)


def integrating(frequency):
    return 1e3 / frequency


def figures(operating_point=OPERATING_POINT, gain=flat, input_resistance=40e3, lines=None):
    return noise.input_referred(dict(operating_point), integrator_table(gain(FREQUENCY)), dac_table(), input_resistance,
                                line_tables() if lines is None else lines, TEMPERATURE)


def test_band_power_of_a_resistor_through_a_flat_gain():
    assert noise.band_power(FREQUENCY, np.full_like(FREQUENCY, math.sqrt(RESISTOR))) == pytest.approx(RESISTOR * 9980, rel=1e-9)


def test_band_power_of_a_resistor_through_an_integrating_gain():
    density = math.sqrt(RESISTOR) * integrating(FREQUENCY)
    expected = RESISTOR * 1e6 * (1 / 20 - 1 / 10e3)
    assert noise.band_power(FREQUENCY, density) == pytest.approx(expected, rel=1e-9)


def test_band_power_of_flicker_noise():
    density = np.sqrt(RESISTOR * 1e3 / FREQUENCY)
    assert noise.band_power(FREQUENCY, density) == pytest.approx(RESISTOR * 1e3 * math.log(500), rel=1e-9)


@pytest.mark.parametrize("grid", [
    20 * 10 ** (np.arange(27) / 10),   # dec 10 from 20 Hz stops at 7,962 Hz
    np.logspace(math.log10(25), 4.2, 30),
])
def test_band_power_fails_on_a_grid_short_of_the_band(grid):
    with pytest.raises(MeasurementError):
        noise.band_power(grid, np.ones_like(grid))


def test_band_power_fails_on_a_grid_out_of_order():
    grid = FREQUENCY.copy()
    grid[[5, 6]] = grid[[6, 5]]
    with pytest.raises(MeasurementError):
        noise.band_power(grid, np.ones_like(grid))


@pytest.mark.parametrize("gain", [flat, integrating])
def test_resistor_referred_to_the_input(gain):
    result = figures(gain=gain)
    rs = math.sqrt(RESISTOR * 9980) * 1e6
    assert rs == pytest.approx(1.6265, rel=1e-3)
    assert result["noise_rs_uv"] == pytest.approx(rs, rel=1e-6)
    assert result["noise_ota_uv"] == pytest.approx(rs / 2, rel=1e-6)


def test_dac_current_referred_through_half_the_input_resistance_at_half_duty():
    result = figures()
    referral = 20e3 * math.sqrt(0.5)
    assert result["noise_dac_uv"] == pytest.approx(1e-12 * referral * math.sqrt(9980) * 1e6, rel=1e-6)
    assert result["noise_ref_uv"] == pytest.approx(2 * result["noise_dac_uv"], rel=1e-6)
    assert figures(input_resistance=80e3)["noise_dac_uv"] == pytest.approx(2 * result["noise_dac_uv"], rel=1e-6)


def test_extracted_integrator_names_fall_in_their_shares():
    table = integrator_table(flat(FREQUENCY))
    renamed = {"onoise_r.xint.xrs1.x0.rbody": "onoise_r.xint.x178.x0.rbody",
               f"onoise.m.xint.xota.xm1.{MOS}": f"onoise.m.xint.x3.{MOS}"}
    table = {renamed.get(name, name): values for name, values in table.items()}
    result = noise.input_referred(dict(OPERATING_POINT), table, dac_table(), 40e3, line_tables(), TEMPERATURE)
    assert result["noise_rs_uv"] == pytest.approx(figures()["noise_rs_uv"], rel=1e-9)
    assert result["noise_ota_uv"] == pytest.approx(figures()["noise_ota_uv"], rel=1e-9)
    assert result["noise_rest_uv"] == 0


@pytest.mark.parametrize("instance", ["xmsp", "xmsn", "xmtp", "xmkn", "xmip"])
def test_input_switches_have_a_share_of_their_own(instance):
    # a switch at a twentieth of the Rs density, with its component entries
    table = integrator_table(flat(FREQUENCY))
    switch = table["onoise_r.xint.xrs1.x0.rbody"] / 20
    table[f"onoise.m.xint.{instance}.{MOS}"] = switch
    table[f"onoise.m.xint.{instance}.{MOS}.id"] = switch
    # the total grows with it, at the same gain
    total = np.sqrt(table["onoise_spectrum"] ** 2 + switch**2)
    table["inoise_spectrum"] = table["inoise_spectrum"] * total / table["onoise_spectrum"]
    table["onoise_spectrum"] = total
    result = noise.input_referred(dict(OPERATING_POINT), table, dac_table(), 40e3, line_tables(), TEMPERATURE)
    assert result["noise_switch_uv"] == pytest.approx(figures()["noise_rs_uv"] / 20, rel=1e-6)
    assert result["noise_rs_uv"] == pytest.approx(figures()["noise_rs_uv"], rel=1e-9)
    assert result["noise_ota_uv"] == pytest.approx(figures()["noise_ota_uv"], rel=1e-9)
    assert result["noise_rest_uv"] == 0
    assert figures()["noise_switch_uv"] == 0


EXTRACTED = """* cells of the run
.subckt ota_miller inp inn
X1 inp test_mode inn inn sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
.subckt integrator1 inp inn vgp vgn outp outn fbp fbn test_mode vcm vmid ibota rref_a rref_b vdda vss
X3 xota_d1n vgp xota_tail vdda sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X12 rsp_end test_mode_b vgp vss sky130_fd_pr__nfet_01v8 ad=1.65 pd=10.33
+ as=3.1 ps=20.62 w=10 l=0.15
X40 test_mode_b test_mode vdda vdda sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X41 test_mode xota_vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X42 vgp fbn sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X43 test_mode vcm vss sky130_fd_pr__res_high_po_1p41 l=33.53
.ends
"""


def test_switches_of_an_extracted_integrator_are_found_by_their_gates():
    assert noise.switch_instances(EXTRACTED) == {"xint.x12", "xint.x40"}


def test_extracted_switch_leaves_the_ota_share():
    table = integrator_table(flat(FREQUENCY))
    switch = table["onoise_r.xint.xrs1.x0.rbody"] / 20
    table[f"onoise.m.xint.x12.{MOS}"] = switch
    total = np.sqrt(table["onoise_spectrum"] ** 2 + switch**2)
    table["inoise_spectrum"] = table["inoise_spectrum"] * total / table["onoise_spectrum"]
    table["onoise_spectrum"] = total
    found = noise.input_referred(dict(OPERATING_POINT), table, dac_table(), 40e3, line_tables(), TEMPERATURE,
                                 noise.switch_instances(EXTRACTED))
    assert found["noise_switch_uv"] == pytest.approx(figures()["noise_rs_uv"] / 20, rel=1e-6)
    assert found["noise_ota_uv"] == pytest.approx(figures()["noise_ota_uv"], rel=1e-9)
    unnamed = noise.input_referred(dict(OPERATING_POINT), table, dac_table(), 40e3, line_tables(), TEMPERATURE)
    assert unnamed["noise_switch_uv"] == 0
    assert unnamed["noise_ota_uv"] > found["noise_ota_uv"]


@pytest.mark.parametrize("netlist", [
    EXTRACTED.replace("integrator1", "integrator2"),
    EXTRACTED.replace("X12 rsp_end test_mode_b vgp vss", "X12 rsp_end test_mode_b vgp"),
])
def test_garbled_netlist_fails(netlist):
    with pytest.raises(MeasurementError):
        noise.switch_instances(netlist)


def test_total_is_the_power_sum_of_the_shares():
    result = figures()
    shares = [value for name, value in result.items() if name.startswith("noise_") and name != "noise_uv"]
    assert result["noise_uv"] == pytest.approx(math.sqrt(sum(value**2 for value in shares)), rel=1e-9)
    assert result["noise_rest_uv"] == 0


def test_line_conductance_noise_referred_like_the_dac():
    result = figures()
    referral = 20e3 * math.sqrt(0.5)
    one_line = 4 * 1.380649e-23 * TEMPERATURE * LINE_CONDUCTANCE * (LINE_GAIN * referral) ** 2 * 9980
    assert result["noise_lines_uv"] == pytest.approx(math.sqrt(3 * one_line) * 1e6, rel=1e-6)
    quadrupled = figures(lines=line_tables(4 * LINE_CONDUCTANCE))
    assert quadrupled["noise_lines_uv"] == pytest.approx(2 * result["noise_lines_uv"], rel=1e-6)
    assert result["dac_vbp_line_gohm"] == pytest.approx(100.0)


def test_one_line_carries_its_own_conductance():
    lines = line_tables()
    lines["n"] = (9 * LINE_CONDUCTANCE, lines["n"][1])
    result = figures(lines=lines)
    assert result["noise_lines_uv"] == pytest.approx(figures()["noise_lines_uv"] * math.sqrt(11 / 3), rel=1e-6)
    assert result["dac_vbn_line_gohm"] == pytest.approx(100.0 / 9)
    assert result["dac_vbnc_line_gohm"] == pytest.approx(100.0)


@pytest.mark.parametrize("conductance", [0.0, -1e-11, float("nan")])
def test_bad_line_conductance_fails(conductance):
    with pytest.raises(MeasurementError):
        figures(lines=line_tables(conductance))


def test_missing_line_fails():
    lines = line_tables()
    del lines["c"]
    with pytest.raises(MeasurementError):
        figures(lines=lines)


def test_missing_temperature_fails():
    with pytest.raises(MeasurementError):
        noise.input_referred(dict(OPERATING_POINT), integrator_table(flat(FREQUENCY)), dac_table(), 40e3,
                             line_tables(), None)


def test_operating_point_figures_are_passed_on():
    result = figures()
    assert result["dac_sink_cascode_vds_mv"] == 75.0
    assert result["dac_vbn_filter_offset_uv"] == 0.03


@pytest.mark.parametrize("node, value", [("v(vgp)", 0.612), ("v(vgn)", 0.612), ("v(vgp)", 0.588), ("v(vgn)", 0.588),
                                         ("v(vgp)", 1.6), ("v(vgn)", 0.0)])
def test_virtual_ground_off_fails(node, value):
    with pytest.raises(MeasurementError):
        figures({**OPERATING_POINT, node: value})


@pytest.mark.parametrize("outp, outn", [(0.96, 0.90), (0.90, 0.96), (0.84, 0.90), (0.90, 0.84)])
def test_output_off_fails_on_either_side(outp, outn):
    with pytest.raises(MeasurementError):
        figures({**OPERATING_POINT, "v(outp)": outp, "v(outn)": outn})


@pytest.mark.parametrize("name", noise.SATURATED)
def test_device_out_of_saturation_fails(name):
    with pytest.raises(MeasurementError):
        figures({**OPERATING_POINT, name: -5.0})


def test_switches_in_triode_pass():
    figures({**OPERATING_POINT, "dac_source_switch_vds_mv": -300.0, "dac_sink_switch_vds_mv": -300.0})


@pytest.mark.parametrize("name", noise.FILTER_OFFSETS)
@pytest.mark.parametrize("offset", [350.0, -350.0])
def test_filtered_line_off_its_diode_fails(name, offset):
    with pytest.raises(MeasurementError):
        figures({**OPERATING_POINT, name: offset})


def test_operating_point_within_limits_passes():
    figures({**OPERATING_POINT, "v(vgp)": 0.609, "v(vgn)": 0.591, "v(outp)": 0.948, "v(outn)": 0.852,
             "dac_vbp_filter_offset_uv": 290.0, "dac_vbn_filter_offset_uv": -290.0})


@pytest.mark.parametrize("name", ["v(vgn)", "dac_sink_unit_vds_mv", "dac_vbnc_filter_offset_uv"])
def test_missing_operating_point_value_fails(name):
    point = dict(OPERATING_POINT)
    del point[name]
    with pytest.raises(MeasurementError):
        figures(point)


@pytest.mark.parametrize("resistance", [0.0, -1.0, float("nan")])
def test_bad_input_resistance_fails(resistance):
    with pytest.raises(MeasurementError):
        figures(input_resistance=resistance)


def test_devices_must_add_up_to_the_total():
    table = integrator_table(flat(FREQUENCY))
    table["onoise_spectrum"] = table["onoise_spectrum"] * 1.1
    with pytest.raises(MeasurementError):
        noise.input_referred(OPERATING_POINT, table, dac_table(), 40e3, line_tables(), TEMPERATURE)


def test_table_without_device_densities_fails():
    with pytest.raises(MeasurementError):
        noise.device_spectra({"frequency": FREQUENCY, "onoise_spectrum": np.ones_like(FREQUENCY)})


def test_table_without_input_density_fails():
    table = integrator_table(flat(FREQUENCY))
    del table["inoise_spectrum"]
    with pytest.raises(MeasurementError):
        noise.input_referred(OPERATING_POINT, table, dac_table(), 40e3, line_tables(), TEMPERATURE)


def write_table(path, table, garble=False):
    names = ["frequency"] + [name for name in table if name != "frequency"]
    lines = [" ".join(names)]
    for row in range(len(FREQUENCY)):
        lines.append(" ".join(f"{table[name][row]:.10e}" for name in names))
    if garble:
        lines[3] = lines[3].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, garble=None, leave_out=None):
    files = {
        "noise_op.txt": lambda path: path.write_text("".join(f"{name} = {value}\n" for name, value in OPERATING_POINT.items())),
        "noise_integrator.txt": lambda path: write_table(path, integrator_table(flat(FREQUENCY)), garble == path.name),
        "noise_dac.txt": lambda path: write_table(path, dac_table(), garble == path.name),
        "noise_input.txt": lambda path: path.write_text("input_resistance = 4.0e+04\n"),
        "noise_lines.txt": lambda path: path.write_text("".join(f"line_conductance_{line} = 1e-11\n" for line in noise.LINES)),
    }
    for line in noise.LINES:
        files[f"noise_line_{line}.txt"] = lambda path: write_table(
            path, {"frequency": FREQUENCY, "gain": np.full_like(FREQUENCY, LINE_GAIN)}, garble == path.name)
    for name, write in files.items():
        if name != leave_out:
            write(folder / name)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main() == 0
    printed = capsys.readouterr().out
    assert "estimate from .noise" in printed
    assert "noise_rs_uv = 1.627" in printed
    assert "dac_sink_cascode_vds_mv = 75" in printed


@pytest.mark.parametrize("name", ["noise_op.txt", "noise_integrator.txt", "noise_dac.txt", "noise_input.txt",
                                  "noise_lines.txt", "noise_line_n.txt"])
def test_main_fails_on_a_missing_file(tmp_path, monkeypatch, name):
    write_run(tmp_path, leave_out=name)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main() == 1


@pytest.mark.parametrize("name", ["noise_integrator.txt", "noise_dac.txt", "noise_line_p.txt"])
def test_main_fails_on_a_garbled_table(tmp_path, monkeypatch, capsys, name):
    write_run(tmp_path, garble=name)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert noise.main() == 1
    assert "noise_uv" not in capsys.readouterr().out


def test_main_fails_without_the_temperature(tmp_path, monkeypatch):
    write_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    assert noise.main() == 1


def test_main_fails_on_a_netlist_without_the_integrator(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_run(tmp_path)
    (tmp_path / "cells.spice").write_text(EXTRACTED.replace("integrator1", "integrator2"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main() == 1


def test_main_fails_on_a_garbled_operating_point(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    write_run(tmp_path)
    path = tmp_path / "noise_op.txt"
    path.write_text(path.read_text().replace("= 0.6004", "= 0.6O04"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert noise.main() == 1

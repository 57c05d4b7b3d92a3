import json
import math
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from sustrim import datasheet as sheet
from sustrim import model

CASES = Path(__file__).resolve().parent / "cases" / "model_run"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


# printed figures

def test_figures_parsed_and_blank_lines_skipped():
    text = "analog_mw = 0.1883\n\npower_mw = 0.3279\ncpu_s = 8.474e2\n"
    assert sheet.parse_figures(text, "log") == {"analog_mw": 0.1883, "power_mw": 0.3279, "cpu_s": 847.4}


@pytest.mark.parametrize("text", ["power_mw = 0.33\nWarning: time step too small\n", "power_mw = nan\n",
                                  "power_mw = 0.3\npower_mw = 0.4\n", "", "power_mw: 0.3\n"])
def test_garbled_figures_fail(text):
    with pytest.raises(ValueError):
        sheet.parse_figures(text, "log")


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="cin_open_pf"):
        sheet.need({"tau_max_ns": 0.2}, ["tau_max_ns", "cin_open_pf"], "log")


# values.csv

VALUES = """row,where,value,unit,netlist
cal_offset,tt sample 1,0.6294,mV,schematic
cal_offset,tt sample 2,0.4756,mV,schematic
cal_offset,ss_cold sample 1,1.1011,mV,schematic
cal_offset,ss_cold sample 2,0.2515,mV,schematic
noise_ln,tt,0.1689,mV,schematic
noise_ln,ss_cold,0.147,mV,schematic
bias_start,tt ramp_us=0.1,0.1537,us,schematic
bias_start,tt ramp_us=20,0,us,schematic
bias_start,ss_cold ramp_us=0.1,0.2095,us,schematic
bias_start,ss_cold ramp_us=20,0,us,schematic
half_step,tt,0.5025,,schematic
half_step,ss_cold,0.503,,schematic
half_step,ss_cold,0.5027,,schematic
"""
SPECS = {"cal_offset": {"name": "cal_offset", "max": 1.2, "samples": 2},
         "noise_ln": {"name": "noise_ln", "max": 0.6},
         "bias_start": {"name": "bias_start", "max": 0.6, "at": {"ramp_us": [0.1, 20]}},
         "half_step": {"name": "half_step", "min": 0.45, "max": 0.55}}


def values(text=VALUES):
    return sheet.read_values(text, CORNERS[:2])


def test_values_by_corner_with_samples_settings_and_repeats():
    found = values()
    assert sheet.row_values(found, SPECS["cal_offset"], CORNERS[:2]) == {"tt": [0.6294, 0.4756],
                                                                        "ss_cold": [1.1011, 0.2515]}
    assert sheet.row_values(found, SPECS["bias_start"], CORNERS[:2])["ss_cold"] == [0.2095, 0.0]
    assert sheet.row_values(found, SPECS["half_step"], CORNERS[:2])["ss_cold"] == [0.503, 0.5027]


@pytest.mark.parametrize("text", [
    VALUES.replace("row,where", "name,where"),
    VALUES.replace("0.6294", "0.62x4"),
    VALUES.replace("0.6294", "inf"),
    VALUES.replace("tt sample 1", "nokit sample 1"),
    VALUES.replace("tt sample 1", "tt seed one"),
    VALUES.replace(",0.6294,mV,", ",0.6294,"),
    VALUES.replace("0.147,mV,schematic", "0.147,mV,"),
    "row,where,value,unit,netlist\n",
    "",
])
def test_garbled_values_fail(text):
    with pytest.raises(ValueError):
        values(text)


@pytest.mark.parametrize("name, drop", [
    ("cal_offset", "cal_offset,ss_cold sample 2,0.2515,mV,schematic\n"),
    ("noise_ln", "noise_ln,ss_cold,0.147,mV,schematic\n"),
    ("bias_start", "bias_start,tt ramp_us=20,0,us,schematic\n"),
])
def test_missing_sample_setting_or_corner_fails(name, drop):
    with pytest.raises(ValueError):
        sheet.row_values(values(VALUES.replace(drop, "")), SPECS[name], CORNERS[:2])


def test_value_at_a_corner_the_row_does_not_run_at_fails():
    with pytest.raises(ValueError, match="does not run at"):
        sheet.row_values(values(), {**SPECS["noise_ln"], "corners": ["tt"]}, CORNERS[:2])


def test_corner_figure_picks_the_worst_in_either_order():
    assert sheet.corner_figure([0.4756, 0.6294], high=1.2) == "0.6294"
    assert sheet.corner_figure([0.6294, 0.4756], high=1.2) == "0.6294"
    assert sheet.corner_figure([86.02, 80.4], low=60) == "80.4"
    assert sheet.corner_figure([80.4, 86.02], low=60) == "80.4"
    assert sheet.corner_figure([2.2426, 7.3111]) == "7.311"
    assert sheet.corner_figure([17.12, 15.91], low=14, high=23) == "15.91 to 17.12"
    assert sheet.corner_figure([15.91, 17.12], low=14, high=23) == "15.91 to 17.12"
    assert sheet.corner_figure([0.503, 0.503], low=0.45, high=0.55) == "0.503"
    with pytest.raises(ValueError):
        sheet.corner_figure([])


def test_limits_and_numbers_written():
    assert sheet.limit_text({"max": 1.2}) == "≤ 1.2"
    assert sheet.limit_text({"min": 60}) == "≥ 60"
    assert sheet.limit_text({"min": 14, "max": 23}) == "14 to 23"
    assert sheet.limit_text({}) == "reported"
    assert sheet.format_number(0.93314076934) == "0.9331"
    assert sheet.format_number(-0.0) == "0"
    with pytest.raises(ValueError, match="exponent"):
        sheet.format_number(2.5e-9)


# table.md

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| comparator offset after start-up calibration, each trimmed state | at most 1.2 | 1.1011 | mV | ss_cold sample 5 | 0.2515 | 1.1011 | met on the schematic |
| comparator offset after calibration, stretch | at most 0.6 | 1.1011 | mV | ss_cold sample 5 | 0.2515 | 1.1011 | missed on the schematic (stretch) |
| comparator offset before trim, reported | no limit | 2.2426 | mV | tt sample 1 | 1.7864 | 7.3111 | measured on the schematic (stretch) |
| SNDR at -0.5 dBFS near Nyquist, on the model | at least 58 |  | dB |  |  |  | not measured |
| controller routing violations after detailed route | at most 0 | 0 |  | tt | 0 | 0 | met |
"""


def test_table_statuses():
    rows = sheet.read_table(TABLE)
    assert [status for _, _, status in rows.values()] == ["met", "missed, stretch", "reported, stretch",
                                                          "not measured", "met"]


@pytest.mark.parametrize("text", [TABLE.replace("| Status |", "| State |", 1),
                                  TABLE.replace("met on the schematic |", "passed |"),
                                  TABLE.replace("| 1.1011 | met", "| met"),
                                  TABLE.split("\n", 1)[1]])
def test_garbled_table_fails(text):
    with pytest.raises(ValueError):
        sheet.read_table(text)


# cells of a run

CELLS = """* The cells of bench cmp_decide
* cmp_pair, extracted by Magic
.subckt cmp_pair inp inn VDD VSS
* a comment inside the pair
.ends
* bias
.subckt bias VREF VDD VSS
.ends
"""


def test_cells_and_their_label():
    cells = sheet.cell_sources(CELLS, "cells.spice")
    assert cells == {"cmp_pair": True, "bias": False}
    assert sheet.netlist_label(cells) == "schematic, extracted cmp_pair"
    assert sheet.netlist_label({"bias": False}) == "schematic"
    assert sheet.netlist_label({"cmp_pair": True}) == "extracted layout"
    assert sheet.netlist_label({}, "RTL in Icarus") == "RTL in Icarus"
    with pytest.raises(ValueError):
        sheet.netlist_label({})


@pytest.mark.parametrize("text", [CELLS.replace("* The cells of bench", "* cells"),
                                  CELLS.replace("* bias\n", "* tgate\n")])
def test_garbled_cells_fail(text):
    with pytest.raises(ValueError):
        sheet.cell_sources(text, "cells.spice")


def test_pending():
    text = "# comment\n\nsar_adc:spec:sndr    the model bench is not run\nmodel_cal_replay    not built\n"
    assert sheet.read_pending(text) == [("sar_adc:spec:sndr", "the model bench is not run"),
                                        ("model_cal_replay", "not built")]
    with pytest.raises(ValueError, match="no reason"):
        sheet.read_pending("fault_circuit\n")


# model bench files

def small_parameters():
    nets = model.nominal_nets(5.4e-15)
    table = ((1e-4, 1.0e-9), (1e-3, 0.8e-9), (1e-2, 0.6e-9))
    return model.Parameters(
        vref=1.2, temp_c=27.0, array_p=model.Array(nets, 0.8e-12), array_n=model.Array(nets * 1.001, 0.8e-12),
        a_mod=model.Comparator(8e-3, 0.3e-3, table), b_mod=model.Comparator(-8e-3, 0.3e-3, table),
        a_ln=model.Comparator(0.1e-3, 0.15e-3, table), race_window=2e-12, decision_budget=17.9e-9,
        tracking=((0.0, 0.1e-9), (1.2, 0.2e-9)), trim_step=1.2e-3, trim_range=20e-3)


def as_json(params, **changes):
    data = asdict(params)

    def plain(value):
        if isinstance(value, dict):
            return {key: plain(item) for key, item in value.items()}
        if isinstance(value, (tuple, list, np.ndarray)):
            return [plain(item) for item in value]
        return value

    data = plain(data)
    data.update(changes)
    return json.dumps(data)


def test_parameters_round_trip():
    params = small_parameters()
    read, note = sheet.read_parameters(as_json(params), "parameters.json")
    assert note is None
    assert read.array_n.nets == pytest.approx(params.array_n.nets)
    assert read.array_n.nets.sum() / read.array_p.nets.sum() == pytest.approx(1.001)
    assert read.b_mod.threshold == -8e-3
    assert read.a_ln.decision == params.a_ln.decision
    assert read.tracking == params.tracking
    assert read.clocks == 14
    rng = np.random.default_rng(3)
    assert model.sine_run(read, rng)[1] == model.sine_run(params, np.random.default_rng(3))[1]


def test_parameters_text_is_what_the_reader_takes():
    params = small_parameters()
    read, note = sheet.read_parameters(sheet.parameters_text(params, "written by a test"), "parameters.json")
    assert note == "written by a test"
    assert read.array_p.nets == pytest.approx(params.array_p.nets)
    assert read.a_mod.decision == params.a_mod.decision and read.half_ratio == params.half_ratio
    assert sheet.read_parameters(sheet.parameters_text(params), "parameters.json")[1] is None


def test_parameters_note_kept():
    _, note = sheet.read_parameters(as_json(small_parameters(), note="test input, not a run"), "parameters.json")
    assert note == "test input, not a run"


def test_parameters_case_files_read():
    for corner in CORNERS:
        params, note = sheet.read_parameters((CASES / corner / "parameters.json").read_text(), corner)
        assert "not a run" in note
        assert params.a_mod.threshold > 0 > params.b_mod.threshold


def drop(key):
    data = json.loads(as_json(small_parameters()))
    data.pop(key)
    return json.dumps(data)


@pytest.mark.parametrize("text", [
    drop("trim_step"),
    drop("clocks"),
    as_json(small_parameters(), extra=1.0),
    as_json(small_parameters(), note=3),
    as_json(small_parameters(), vref="1.2"),
    as_json(small_parameters(), tracking=[[0.0, 0.1e-9]]),
    as_json(small_parameters(), clocks=14.5),
    as_json(small_parameters()).replace('"parasitic"', '"par"', 1),
    as_json(small_parameters(), a_ln={"threshold": 0.0, "noise": 1e-4, "decision": [[1e-3, 1e-9]]}),
    "[1, 2]",
    "{",
])
def test_garbled_parameters_fail(text):
    with pytest.raises(ValueError):
        sheet.read_parameters(text, "parameters.json")


def test_model_figures():
    figures, note = sheet.read_model_figures('{"sndr_db": 60.1, "enob": 9.69, "note": "test"}', "figures.json")
    assert figures == {"sndr_db": 60.1, "enob": 9.69} and note == "test"
    for text in ('{"sndr_db": "60"}', '{"sndr_db": true}', "{}", "[60.1]", '{"sndr_db": NaN}'):
        with pytest.raises(ValueError):
            sheet.read_model_figures(text, "figures.json")


# derived figures

def test_worst_corner_is_the_least_in_either_order():
    assert sheet.worst_corner({"tt": 61.2, "ss_hot": 59.8, "ff_hot": 60.5}) == "ss_hot"
    assert sheet.worst_corner({"ff_hot": 60.5, "ss_hot": 59.8, "tt": 61.2}) == "ss_hot"
    assert sheet.worst_corner({"tt": 59.8, "ss_hot": 61.2}) == "tt"
    assert sheet.worst_corner({"ss_hot": 61.2, "tt": 59.8}) == "tt"
    with pytest.raises(ValueError):
        sheet.worst_corner({})
    with pytest.raises(ValueError):
        sheet.worst_corner({"tt": math.nan})


def test_walden_figure_of_merit_known():
    assert sheet.enob(61.96) == pytest.approx(10.0)
    assert sheet.enob(49.92) == pytest.approx(8.0)
    assert sheet.walden(1e-3, 10.0, 1e6) == pytest.approx(1e-3 / 1024e6)
    assert sheet.walden(0.6e-3, sheet.enob(61.96), 2e6) == pytest.approx(292.97e-15, rel=1e-4)
    # one more bit halves it, twice the rate halves it
    assert sheet.walden(1e-3, 11.0, 1e6) == pytest.approx(sheet.walden(1e-3, 10.0, 1e6) / 2)
    assert sheet.walden(1e-3, 10.0, 2e6) == pytest.approx(sheet.walden(1e-3, 10.0, 1e6) / 2)
    with pytest.raises(ValueError):
        sheet.walden(0.0, 10.0, 1e6)
    with pytest.raises(ValueError):
        sheet.walden(1e-3, 10.0, -1e6)


def test_largest_source_known():
    track = 2.5 / 28e6
    allowed = track / (11 * math.log(2))
    assert sheet.settling_tau(track) == pytest.approx(11.710e-9, rel=1e-4)
    assert sheet.largest_source(0.38e-9, 11.0, 6.6e-12, track) == pytest.approx(11.0 + (allowed - 0.38e-9) / 6.6e-12)
    assert sheet.largest_source(0.38e-9, 11.0, 6.6e-12, track) == pytest.approx(1728, abs=1)
    # a source that made tau larger leaves less room, and twice the load halves the room
    assert sheet.largest_source(0.38e-9, 50.0, 6.6e-12, track) - 50.0 == pytest.approx(1717, abs=1)
    assert sheet.largest_source(0.38e-9, 0.0, 13.2e-12, track) == pytest.approx(1717 / 2, abs=1)
    # a 1 kOhm top-plate switch on 5.5 pF takes 5.5 ns of the 11.71 ns allowed: (11.71 - 0.38 - 5.5) / 6.6
    assert sheet.largest_source(0.38e-9, 11.0, 6.6e-12, track, top_ohms=1e3, sampled_f=5.5e-12) == pytest.approx(
        11.0 + (allowed - 0.38e-9 - 5.5e-9) / 6.6e-12)
    assert sheet.largest_source(0.38e-9, 11.0, 6.6e-12, track, top_ohms=1e3, sampled_f=5.5e-12) == pytest.approx(
        894, abs=2)
    with pytest.raises(ValueError, match="does not settle"):
        sheet.largest_source(12e-9, 11.0, 6.6e-12, track)
    with pytest.raises(ValueError):
        sheet.largest_source(0.38e-9, 11.0, 0.0, track)


def test_spectrum_dbfs_known():
    points = 4096
    index = np.arange(points)
    codes = np.round(511.5 + 511.4 * np.sin(2 * np.pi * 2029 * index / points + 0.3)).astype(int)
    bins, level = sheet.spectrum_dbfs(codes)
    assert bins[0] == 1 and bins[-1] == points // 2
    assert level[2029 - 1] == pytest.approx(20 * math.log10(511.4 / 512), abs=0.01)

    half = np.round(511.5 + 255.7 * np.sin(2 * np.pi * 301 * index / points)).astype(int)
    _, level = sheet.spectrum_dbfs(half)
    assert level[301 - 1] == pytest.approx(-6.02, abs=0.02)

    # a tone at N/2 is a cosine whose bin holds twice the amplitude
    nyquist = np.where(index % 2, 511 - 100, 511 + 100)
    _, level = sheet.spectrum_dbfs(nyquist)
    assert level[-1] == pytest.approx(20 * math.log10(100 / 512), abs=0.01)

    with pytest.raises(ValueError):
        sheet.spectrum_dbfs(codes[:-1])
    with pytest.raises(ValueError):
        sheet.spectrum_dbfs(codes + 600)

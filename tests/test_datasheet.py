# ============================================================================
# test_datasheet.py       Datasheet tables and transient figure data
# ============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from hazel import datasheet, plots
from hazel.datasheet import DatasheetError
from hazel.measure import MeasureError

CASE = Path(__file__).resolve().parent / "cases" / "datasheet"
SOURCE = datasheet.TRANSISTORS


def run_tree(root, values="values.csv", report="report.json"):
    (root / "signoff").mkdir()
    for name in ("hazel.toml", "hazel.limits.toml", "pending"):
        shutil.copy(CASE / name, root / "signoff" / name)
    run = root / "build" / "signoff" / "hazel"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASE / values, run / "spec" / "values.csv")
    if report:
        shutil.copy(CASE / report, run / "report.json")
    return root


def table_lines(root):
    config = datasheet.read_configuration(root, "hazel")
    signoff_rows, _ = datasheet.read_pending(root / "signoff" / "pending")
    verdict, lines = datasheet.results(config, root / "build" / "signoff" / "hazel", signoff_rows)
    return verdict, lines


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_two_corner_row(tmp_path):
    verdict, lines = table_lines(run_tree(tmp_path))
    assert verdict == "FAIL"
    assert lines["gain"] == [[["gain", "Lowest gain"], "at least 60 dB", "72.5", "64.25", SOURCE, "met"]]


def test_conditions_get_a_line_each(tmp_path):
    _, lines = table_lines(run_tree(tmp_path))
    assert lines["conversion"] == [
        [["conversion (xin = 0.25)", "Sinc2 mean minus the ideal value"], "within +-0.02 FS", "+0.001", "0", SOURCE, "met"],
        ["conversion (xin = -0.5)", "within +-0.02 FS", "-0.0125", "-0.003", SOURCE, "met"],
    ]


def test_missed_row(tmp_path):
    _, lines = table_lines(run_tree(tmp_path))
    assert lines["settling"] == [[["settling", "Settling error"], "at most 0.1 %", "0.05", "0.25", SOURCE, "missed"]]


def test_sources(tmp_path):
    _, lines = table_lines(run_tree(tmp_path))
    assert lines["sndr"][0][4] == "model"
    assert lines["logic_bench"][0][4] == "RTL"


def test_stretch_row(tmp_path):
    _, lines = table_lines(run_tree(tmp_path))
    assert lines["power_stretch"] == [[["power_stretch (xin = 0.25)", "Power, stretch goal"], "at most 150 uW",
                                       "101.5", "", SOURCE, "met, stretch"]]


# ----------------------------------------------------------------------------
# Worst of the samples, both orders
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", ["values.csv", "values_reversed.csv"])
def test_worst_sample(tmp_path, values):
    _, lines = table_lines(run_tree(tmp_path, values))
    assert lines["offset_sampled"][0][2:4] == ["-7.25 (worst of 3 samples)", ""]
    assert lines["noise_sampled"][0][2:4] == ["3.25 (worst of 2 samples)", ""]


def test_worst_against_each_bound():
    window = datasheet.Row("offset", "offset.offset_mv", "hazel", min=-10, max=10)
    assert datasheet.worst(window, [2.5, -7.25, 4.0]) == -7.25
    assert datasheet.worst(window, [4.0, -7.25, 2.5]) == -7.25
    assert datasheet.worst(window, [-2.5, 8.5]) == 8.5
    floor = datasheet.Row("gain", "amp.gain_db", "hazel", min=60)
    assert datasheet.worst(floor, [72.5, 64.25]) == 64.25
    assert datasheet.worst(floor, [64.25, 72.5]) == 64.25


# ----------------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------------

def test_pending_row(tmp_path):
    _, lines = table_lines(run_tree(tmp_path))
    assert lines["sndr"] == [[["sndr", "SNDR at -6 dBFS, model"], "at least 74 dB", "", "", "model",
                              "pending: the model bench is not built yet"]]


def test_written_file(tmp_path):
    root = run_tree(tmp_path)
    out = tmp_path / "results.rst"
    assert datasheet.main([str(root), "abc1234", "--out", str(out), "--no-core"]) == 0
    text = out.read_text()
    first = text.splitlines()[:2]
    assert "hazel/datasheet.py" in first[0] and "revision abc1234" in first[0]
    assert "Do not edit it by hand" in first[1]
    assert text.index(datasheet.RESULTS_MARK) < text.index(datasheet.OPEN_ITEMS_MARK)
    assert "``mux``" in text and "on-chip input mux, later work" in text


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_column_fails(tmp_path):
    root = run_tree(tmp_path, "values_no_unit.csv")
    with pytest.raises(DatasheetError, match="missing column unit"):
        table_lines(root)
    assert datasheet.main([str(root), "abc1234", "--out", str(tmp_path / "out.rst"), "--no-core"]) == 1
    assert not (tmp_path / "out.rst").exists()


def test_garbled_value_fails(tmp_path):
    with pytest.raises(DatasheetError, match=r"values.csv:3: value '64.2.5' is not a number"):
        table_lines(run_tree(tmp_path, "values_garbled.csv"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="report.json"):
        table_lines(run_tree(tmp_path, report=None))


def test_missing_core_run_fails(tmp_path):
    root = run_tree(tmp_path)
    (root / "signoff" / "hazel_core.toml").write_text('include = "signoff/hazel.limits.toml"\n')
    with pytest.raises(DatasheetError, match="hazel_core"):
        datasheet.render(root, root, "abc1234", core=True)


def test_unknown_where_fails():
    with pytest.raises(DatasheetError, match="corner"):
        datasheet.parse_where("ff_hot xin=0.25", ["tt", "ss_cold"])
    with pytest.raises(DatasheetError, match="NAME=VALUE"):
        datasheet.parse_where("tt xin 0.25", ["tt", "ss_cold"])


# ----------------------------------------------------------------------------
# Transient figure data
# ----------------------------------------------------------------------------

PERIOD = 1.953125e-6
FIRST_EDGE = 2e-6
POINTS_PER_CYCLE = 256
COLUMNS = ("time", "clk", "yp", "yn", "wp", "wn", "op", "on", "inp", "inn", "xtag")


def modulator_data(path, pattern, columns=COLUMNS):
    # Decisions change as phase 2 starts, v/2 is 0.3 V times the decision in phase 1, w steps by
    # 0.1 V a cycle from cycle 0.
    t = np.arange(int((FIRST_EDGE / PERIOD + len(pattern)) * POINTS_PER_CYCLE)) * PERIOD / POINTS_PER_CYCLE
    position = (t - FIRST_EDGE) / PERIOD
    cycle = np.clip(np.floor(position), 0, len(pattern) - 1).astype(int)
    decided = np.clip(np.floor(position - 0.5), 0, len(pattern) - 1).astype(int)
    phase1 = (position >= 0) & (position % 1 < 0.5)
    y = np.where(position >= 0.5, np.asarray(pattern)[decided], 0)
    v_half = np.where(phase1, 0.3 * np.asarray(pattern)[cycle], 0.0)
    w = 0.1 * np.maximum(cycle, 0)
    table = {"time": t, "clk": 1.8 * phase1, "yp": 1.8 * (y > 0), "yn": 1.8 * (y < 0),
             "wp": 0.8 + w / 2, "wn": 0.8 - w / 2, "op": 0.8 + v_half / 2, "on": 0.8 - v_half / 2,
             "inp": np.full(t.size, 0.9), "inn": np.full(t.size, 0.7), "xtag": np.full(t.size, 0.25)}
    lines = [" ".join(columns)] + [" ".join(f"{table[name][i]:.9e}" for name in columns) for i in range(t.size)]
    path.write_text("\n".join(lines) + "\n")


def test_transient_decisions(tmp_path):
    pattern = [(7 * n) % 3 - 1 for n in range(70)]
    modulator_data(tmp_path / "modulator.dat", pattern)
    trace = plots.transient(str(tmp_path), first=20, count=40)
    assert trace["y"].tolist() == pattern[20:60]
    assert trace["v_half_strobe"] == pytest.approx(0.3 * np.array(pattern[20:60]), abs=1e-9)
    assert trace["edges"][0] == pytest.approx(20, abs=1e-3)
    assert (trace["w"][0], trace["w"][-1]) == pytest.approx((2.0, 5.9), abs=1e-9)
    assert trace["xin"] == 0.25


def test_transient_missing_column_fails(tmp_path):
    modulator_data(tmp_path / "modulator.dat", [1, 0, -1] * 20, columns=COLUMNS[:-1])
    with pytest.raises(MeasureError, match="missing columns xtag"):
        plots.transient(str(tmp_path), first=20, count=30)


def test_transient_short_record_fails(tmp_path):
    modulator_data(tmp_path / "modulator.dat", [1, 0, -1] * 10)
    with pytest.raises(MeasureError, match="complete cycles"):
        plots.transient(str(tmp_path), first=20, count=40)


def test_empty_table():
    assert datasheet.list_table(["Key", "Reason"], []) == ["There are none.", ""]

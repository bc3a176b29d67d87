# ============================================================================
# test_run_time.py        Run-folder seconds of a sign-off run
# ============================================================================

import os

import pytest

from hazel import run_time
from hazel.run_time import RunTimeError


def make_run(root, bench, run, seconds, log="run.log", text="", spec="spec"):
    folder = root / spec / bench / run
    folder.mkdir(parents=True)
    (folder / log).write_text(text)
    start = run_time.birth_time(folder / log)
    os.utime(folder / log, (start + seconds, start + seconds))
    post = folder / "post.log"
    post.write_text("")
    os.utime(post, (start + seconds + 500, start + seconds + 500))
    return folder


def test_seconds_from_log_birth_to_its_last_write_without_the_post(tmp_path):
    make_run(tmp_path, "settling", "tt", 40)
    make_run(tmp_path, "settling", "ss_cold", 90)
    make_run(tmp_path, "model", "tt", 250, log="command.log",
             text="sndr_db = 75.4\nseconds_ota_gain = 9.7e+01\nseconds_comparator = 64.4\n")
    rows = {(row["bench"], row["run"]): row for row in run_time.table(tmp_path)}
    assert rows[("settling", "tt")]["seconds"] == pytest.approx(40, abs=1)
    assert rows[("settling", "ss_cold")]["seconds"] == pytest.approx(90, abs=1)
    assert rows[("model", "tt")]["parts"] == {"ota_gain": 97.0, "comparator": 64.4}


def test_faults_are_their_own_part_and_totals_sort_largest_first(tmp_path):
    make_run(tmp_path, "settling", "tt", 10)
    make_run(tmp_path, "model", "tt", 300, log="command.log", spec="faults/ota1_cascode/run/spec")
    rows = run_time.table(tmp_path)
    assert {row["part"] for row in rows} == {"sign-off", "fault ota1_cascode"}
    text = run_time.rst(rows, "Runs")
    assert text.index("fault ota1_cascode") < text.index("     - settling")
    for order in (rows, rows[::-1]):
        totals = run_time.totals(order)
        assert totals[("sign-off", "settling")][0] == 1
        assert totals[("fault ota1_cascode", "model")][1] == pytest.approx(300, abs=1)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(RunTimeError):
        run_time.table(tmp_path)
    (tmp_path / "spec" / "settling" / "tt").mkdir(parents=True)
    with pytest.raises(RunTimeError, match="expected one of"):
        run_time.table(tmp_path)
    make_run(tmp_path, "model", "ff_hot", 5, log="command.log", text="seconds_caps = soon\n")
    with pytest.raises(RunTimeError, match="not a number"):
        run_time.run_seconds(tmp_path / "spec" / "model" / "ff_hot")
    assert run_time.main([str(tmp_path / "nowhere")]) == 1

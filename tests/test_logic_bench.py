# ============================================================================
# test_logic_bench.py     Logic bench results and the reset test
# ============================================================================

import json
import shutil

import pytest

from hazel import logic_bench
from hazel.logic_bench import BenchError

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus Verilog is not installed")


def results(path, outcomes):
    cases = []
    for name, outcome in outcomes:
        body = {"pass": "", "fail": "<failure message=\"check\"/>", "error": "<error message=\"crash\"/>"}[outcome]
        cases.append(f'<testcase name="{name}" classname="cal_bench">{body}</testcase>')
    path.write_text(f'<testsuites><testsuite name="all">{"".join(cases)}</testsuite></testsuites>')
    return path


def checks(path, records):
    path.write_text("".join(json.dumps(record) + "\n" for record in records))
    return path


def record(test, check, ok):
    return {"test": test, "check": check, "ok": ok, "detail": ""}


# ----------------------------------------------------------------------------
# Failure count
# ----------------------------------------------------------------------------

def test_failed_checks_are_counted(tmp_path):
    xml = results(tmp_path / "r.xml", [("a", "pass"), ("b", "fail")])
    log = checks(tmp_path / "c.jsonl", [record("a", "x", True), {"test": "a", "done": True},
                                        record("b", "x", False), record("b", "y", False), record("b", "z", True),
                                        {"test": "b", "done": True}])
    assert logic_bench.count_failures(xml, log) == (2, 2, 4)


def test_crashed_test_counts_once(tmp_path):
    xml = results(tmp_path / "r.xml", [("a", "pass"), ("b", "error"), ("c", "fail")])
    log = checks(tmp_path / "c.jsonl", [record("a", "x", True), {"test": "a", "done": True},
                                        record("c", "x", False), {"test": "c", "done": True}])
    assert logic_bench.count_failures(xml, log)[0] == 2


def test_no_test_fails(tmp_path):
    xml = results(tmp_path / "r.xml", [])
    with pytest.raises(BenchError):
        logic_bench.count_failures(xml, tmp_path / "absent.jsonl")


def test_missing_results_fail(tmp_path):
    with pytest.raises(BenchError):
        logic_bench.count_failures(tmp_path / "absent.xml", tmp_path / "absent.jsonl")


def test_passed_test_without_record_fails(tmp_path):
    xml = results(tmp_path / "r.xml", [("a", "pass"), ("b", "pass")])
    log = checks(tmp_path / "c.jsonl", [record("a", "x", True), {"test": "a", "done": True}])
    with pytest.raises(BenchError):
        logic_bench.count_failures(xml, log)


def test_garbled_record_fails(tmp_path):
    xml = results(tmp_path / "r.xml", [("a", "pass")])
    log = tmp_path / "c.jsonl"
    log.write_text('{"test": "a", "check": "x", "ok": tr\n')
    with pytest.raises(BenchError):
        logic_bench.count_failures(xml, log)


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def test_reset_line_is_read():
    assert logic_bench.parse_reset("checked_cycles = 10\nunknown_outputs = 3\n") == 3


@pytest.mark.parametrize("text", ["", "unknown_outputs = 0\nunknown_outputs = 0\n", "unknown_outputs = x\n"])
def test_missing_or_garbled_reset_line_fails(text):
    with pytest.raises(BenchError):
        logic_bench.parse_reset(text)


@needs_icarus
def test_reset_test_passes_the_logic(tmp_path):
    assert logic_bench.reset_test(tmp_path) == 0


@needs_icarus
def test_reset_test_finds_an_unreset_register(tmp_path):
    # data without its reset value stays unknown until the first decimated output
    source = logic_bench.RTL[0].read_text()
    broken = source.replace("            data           <= '0;\n", "", 1)
    assert broken != source
    rtl = tmp_path / "hazel_cal.sv"
    rtl.write_text(broken)
    assert logic_bench.reset_test(tmp_path / "run", rtl=[rtl]) == 16

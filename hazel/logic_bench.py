# ============================================================================
# logic_bench.py          Calibration logic bench and reset test
# ============================================================================

import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT       = Path(__file__).resolve().parents[1]
RTL        = [ROOT / "rtl" / "hazel_cal.sv"]
TOPLEVEL   = "hazel_cal"
RESET_TB   = ROOT / "tests" / "logic" / "reset_tb.sv"
BENCH_DIR  = ROOT / "tests" / "logic"
BENCH      = "cal_bench"
TIMESCALE  = "1ns/1fs"
RESET_LINE = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


class BenchError(Exception):
    pass


def run(command, cwd, log, timeout):
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError as error:
        raise BenchError(f"{command[0]} is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{command[0]} took more than {timeout} s") from error
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"{' '.join(map(str, command[:2]))} exited {result.returncode}, see {log}")
    return result.stdout


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def parse_reset(text):
    found = RESET_LINE.findall(text)
    if len(found) != 1:
        raise BenchError(f"reset test printed {len(found)} unknown_outputs lines")
    return int(found[0])


def reset_test(work, rtl=RTL):
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    commands = work / "reset.cmd"
    commands.write_text(f"+timescale+{TIMESCALE}\n")
    image = work / "reset.vvp"
    run(["iverilog", "-g2012", "-Wall", "-c", str(commands), "-o", str(image), *map(str, rtl), str(RESET_TB)],
        work, work / "iverilog.log", 120)
    return parse_reset(run(["vvp", "-n", str(image)], work, work / "vvp.log", 300))


# ----------------------------------------------------------------------------
# cocotb bench
# ----------------------------------------------------------------------------

def count_failures(results_xml, checks_log):
    """Failed checks, plus every test that failed or ended without a failed check on record."""
    try:
        suites = ElementTree.parse(results_xml).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"no readable cocotb results in {results_xml}") from error
    cases = suites.findall(".//testcase")
    if not cases:
        raise BenchError("cocotb ran no test")

    records = []
    if Path(checks_log).exists():
        for line in Path(checks_log).read_text().splitlines():
            try:
                records.append(json.loads(line))
            except json.JSONDecodeError as error:
                raise BenchError(f"garbled check record: {line!r}") from error
    failed_checks = [r for r in records if "ok" in r and not r["ok"]]
    with_failures = {r["test"] for r in failed_checks}
    done = {r["test"] for r in records if r.get("done")}
    failed_cases = sum(1 for case in cases if case.find("failure") is not None or case.find("error") is not None)
    if len(done) < len(cases) - failed_cases:
        raise BenchError(f"{len(cases) - failed_cases} tests passed but {len(done)} recorded their checks")

    # A test that stopped before its checks were recorded counts once.
    crashed = max(0, failed_cases - len(with_failures))
    return len(failed_checks) + crashed, len(cases), sum(1 for r in records if "ok" in r)


def cocotb_bench(work, rtl=RTL):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError("cocotb is not installed") from error
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise BenchError("Icarus Verilog is not installed")

    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    checks = work / "checks.jsonl"
    results = work / "results.xml"
    for stale in (checks, results):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    runner.build(sources=[str(path) for path in rtl], hdl_toplevel=TOPLEVEL, build_dir=str(work / "sim"),
                 timescale=("1ns", "1fs"), always=True, log_file=str(work / "build.log"))
    # The runner hands the simulator this process's sys.path.
    for path in (str(ROOT), str(BENCH_DIR)):
        if path not in sys.path:
            sys.path.insert(0, path)
    environment = {
        "HAZEL_LOGIC_CHECKS": str(checks),
        "COCOTB_RANDOM_SEED": "1203",
    }
    runner.test(test_module=BENCH, hdl_toplevel=TOPLEVEL, build_dir=str(work / "sim"), test_dir=str(work),
                results_xml=str(results), extra_env=environment, log_file=str(work / "cocotb.log"))
    return count_failures(results, checks)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    try:
        unknown = reset_test(work / "reset")
        failures, tests, records = cocotb_bench(work / "cocotb")
    except BenchError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    print(f"tests = {tests}")
    print(f"checks = {records}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# flow_bench.py           Routed-logic violations and corner slack
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
SCRIPT  = ROOT / "flow" / "run.sh"
DESIGN  = Path("sky130hd") / "hazel_cal" / "base"
CORNERS = ("slow", "fast")
TIMEOUT = 1800

DRC_ENTRY     = re.compile(r"^\s*violation type:", re.MULTILINE)
ANTENNA_NETS  = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", re.MULTILINE)
FINISH_COUNTS = {
    "slew":   re.compile(r"^max slew violation count (\d+)$", re.MULTILINE),
    "cap":    re.compile(r"^max cap violation count (\d+)$", re.MULTILINE),
    "fanout": re.compile(r"^max fanout violation count (\d+)$", re.MULTILINE),
}
SLACK_LINE = re.compile(r"^(setup|hold)\s+(\w+)\s+(-?\d+(?:\.\d+)?)$")


class FlowError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"missing report {path}") from error


# ----------------------------------------------------------------------------
# Report readers
# ----------------------------------------------------------------------------

def drc_count(text):
    """Violations in the detailed router's report, which it leaves empty when there are none."""
    count = len(DRC_ENTRY.findall(text))
    if not count and text.strip():
        raise FlowError("detailed-route DRC report has text but no violation entries")
    return count


def antenna_count(text):
    found = ANTENNA_NETS.findall(text)
    if not found:
        raise FlowError("route log has no antenna check")
    return int(found[-1])


def finish_counts(text):
    counts = {}
    for name, pattern in FINISH_COUNTS.items():
        found = pattern.findall(text)
        if len(found) != 1:
            raise FlowError(f"final report has {len(found)} max {name} violation counts")
        counts[name] = int(found[0])
    return counts


def corner_slack(text):
    """Worst setup and hold slack over the corners, in ns, each corner exactly once."""
    slack = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise FlowError(f"unreadable slack line: {line!r}")
        key = (match.group(1), match.group(2))
        if key in slack:
            raise FlowError(f"{key[0]} slack at {key[1]} given twice")
        slack[key] = float(match.group(3))
    for check in ("setup", "hold"):
        for corner in CORNERS:
            if (check, corner) not in slack:
                raise FlowError(f"no {check} slack at the {corner} corner")
    return {check: min(slack[(check, corner)] for corner in CORNERS) for check in ("setup", "hold")}


def figures(work):
    reports = Path(work) / "reports" / DESIGN
    logs = Path(work) / "logs" / DESIGN
    drc = drc_count(read(reports / "5_route_drc.rpt"))
    antenna = antenna_count(read(logs / "5_2_route.log"))
    electrical = finish_counts(read(reports / "6_finish.rpt"))
    slack = corner_slack(read(reports / "6_corner_slack.rpt"))
    return {
        "violations":         drc + antenna + sum(electrical.values()),
        "drc_violations":     drc,
        "antenna_violations": antenna,
        "setup_slack_ns":     slack["setup"],
        "hold_slack_ns":      slack["hold"],
    }


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main():
    run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = run / "orfs"
    environment = dict(os.environ, HAZEL_FLOW_DIR=str(work))
    log = run / "flow.log"
    run.mkdir(parents=True, exist_ok=True)
    try:
        with open(log, "w") as output:
            result = subprocess.run([str(SCRIPT)], cwd=ROOT, env=environment, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT)
        if result.returncode:
            raise FlowError(f"flow exited {result.returncode}, see {log}")
        values = figures(work)
    except (FlowError, OSError, subprocess.TimeoutExpired) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

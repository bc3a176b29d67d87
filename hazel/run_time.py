# ============================================================================
# run_time.py             Seconds of every run folder of a sign-off run
# ============================================================================

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

LOGS    = ("run.log", "command.log")
SECONDS = re.compile(r"^seconds_(\w+)\s*=\s*(\S+)\s*$")


class RunTimeError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def birth_time(path):
    # Python 3.11 has no birth time on Linux, so GNU stat reads it through statx.
    try:
        text = subprocess.run(["stat", "--format=%W", str(path)], capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunTimeError(f"{path}: stat failed ({error})") from None
    if not text.isdigit() or int(text) == 0:
        raise RunTimeError(f"{path}: the file system keeps no birth time")
    return int(text)


def run_seconds(folder):
    """Birth of the run's log to its last write, and the command's own parts.

    A post script's time is left out, because signoff may run it long after the simulation.
    """
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if len(logs) != 1:
        raise RunTimeError(f"{folder}: expected one of {' or '.join(LOGS)}, found {len(logs)}")
    start = birth_time(logs[0])
    end = logs[0].stat().st_mtime
    if end < start:
        raise RunTimeError(f"{logs[0]}: last write before the log was made")

    parts = {}
    if logs[0].name == "command.log":
        for line in logs[0].read_text().splitlines():
            match = SECONDS.match(line.strip())
            if not match:
                continue
            try:
                parts[match[1]] = float(match[2])
            except ValueError:
                raise RunTimeError(f"{logs[0]}: '{line.strip()}' is not a number of seconds") from None
    return end - start, parts


def run_folders(root):
    """(part, bench, run, folder) of every run, the sign-off's own and each fault's."""
    root = Path(root)
    if not (root / "spec").is_dir():
        raise RunTimeError(f"{root}: no spec folder")
    found = []
    for spec in sorted([root / "spec", *root.glob("faults/*/run/spec")]):
        part = "sign-off" if spec == root / "spec" else f"fault {spec.parent.parent.name}"
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                found.append((part, bench.name, run.name, run))
    if not found:
        raise RunTimeError(f"{root}: no run folder")
    return found


def table(root):
    rows = []
    for part, bench, run, folder in run_folders(root):
        seconds, parts = run_seconds(folder)
        rows.append({"part": part, "bench": bench, "run": run, "seconds": seconds, "parts": parts})
    return rows


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def totals(rows):
    summed = {}
    for row in rows:
        key = (row["part"], row["bench"])
        count, seconds = summed.get(key, (0, 0.0))
        summed[key] = (count + 1, seconds + row["seconds"])
    return summed


def rst(rows, title):
    lines = [title, "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Part", "     - Bench", "     - Runs", "     - Seconds", "     - Largest run (s)"]
    for (part, bench), (count, seconds) in sorted(totals(rows).items(), key=lambda item: -item[1][1]):
        largest = max(row["seconds"] for row in rows if (row["part"], row["bench"]) == (part, bench))
        lines += [f"   * - {part}", f"     - {bench}", f"     - {count}", f"     - {seconds:.0f}",
                  f"     - {largest:.0f}"]
    lines += ["", f"Sum over every run folder: {sum(row['seconds'] for row in rows):.0f} s.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hazel.run_time",
                                     description="seconds of every run folder of a sign-off run")
    parser.add_argument("folder", help="a signoff out folder, for example build/signoff/hazel")
    parser.add_argument("--runs", action="store_true", help="every run folder, with command parts")
    args = parser.parse_args(argv)
    try:
        rows = table(args.folder)
    except (RunTimeError, OSError) as error:
        print(f"run_time: {error}", file=sys.stderr)
        return 1
    if args.runs:
        for row in rows:
            parts = " ".join(f"{name}={value:.1f}" for name, value in row["parts"].items())
            print(f"{row['part']:<28} {row['bench']:<16} {row['run']:<36} {row['seconds']:8.1f}  {parts}")
    else:
        print(rst(rows, f"Run folders of {os.path.normpath(args.folder)}"))
    return 0


if __name__ == "__main__":
    sys.exit(main())

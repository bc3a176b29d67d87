# ============================================================================
# short_check.py          Calibration short against the zero-input mean
# ============================================================================

import sys
from pathlib import Path

LIMIT_FS = 0.001


def mean_of(folder):
    """mean_fs printed by the modulator post in one run folder below folder."""
    logs = sorted(Path(folder).glob("spec/modulator/*/post.log"))
    if len(logs) != 1:
        raise ValueError(f"{folder}: expected one modulator run, found {len(logs)}")
    for line in logs[0].read_text().splitlines():
        name, _, value = line.partition("=")
        if name.strip() == "mean_fs":
            return float(value)
    raise ValueError(f"{logs[0]}: no mean_fs line")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m hazel.short_check SHORTED_RUN REFERENCE_RUN", file=sys.stderr)
        return 2
    try:
        shorted, reference = mean_of(argv[0]), mean_of(argv[1])
    except (OSError, ValueError) as error:
        print(f"short_check: {error}", file=sys.stderr)
        return 2
    difference = shorted - reference
    verdict = "met" if abs(difference) <= LIMIT_FS else "missed"
    print(f"shorted_mean_fs = {shorted:.6e}")
    print(f"reference_mean_fs = {reference:.6e}")
    print(f"difference_fs = {difference:.6e}")
    print(f"short check {verdict}: |difference| <= {LIMIT_FS} FS")
    return 0 if verdict == "met" else 1


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# datasheet.py            Datasheet results tables from a sign-off run
# ============================================================================

import argparse
import csv
import dataclasses
import fnmatch
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG      = "hazel"
CORE_CONFIG = "hazel_core"
FIELDS      = ("row", "where", "value", "unit", "netlist")
ROW_KEYS    = {"name", "figure", "min", "max", "unit", "about", "stretch", "samples", "at", "corners",
               "reason", "cell", "out_of_reach"}
STATUSES    = ("not measured", "measured", "met", "missed")
SCHEMATIC   = " on the schematic"
DIGITS      = 4

RESULTS_MARK    = ".. section: results"
OPEN_ITEMS_MARK = ".. section: open items"

# Source of a figure, by the bench that prints it
SOURCES = {
    "model":       "model",
    "calibration": "model",
    "agreement":   "model against transistors",
    "logic":       "RTL",
    "flow":        "routed logic",
}
TRANSISTORS = "transistors, OTA1, CMFB, input switches and caps_int1 extracted"


class DatasheetError(Exception):
    pass


@dataclasses.dataclass
class Row:
    name: str
    figure: str
    config: str
    unit: str = ""
    about: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    samples: int = 0
    corners: tuple = ()
    cell: str = ""

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def source(self):
        if self.config == CORE_CONFIG:
            return f"{self.cell or self.bench} extracted, alone"
        return SOURCES.get(self.bench, TRANSISTORS)

    @property
    def limited(self):
        return self.min is not None or self.max is not None

    def margin(self, value):
        margins = [value - self.min] if self.min is not None else []
        if self.max is not None:
            margins.append(self.max - value)
        return min(margins)


@dataclasses.dataclass
class Value:
    row: str
    corner: str
    condition: str
    sample: int
    value: float
    unit: str
    netlist: str


@dataclasses.dataclass
class Configuration:
    name: str
    corners: list
    typical: list
    rows: list

    def ran(self, row):
        # Sampled rows run at the typical corner unless they name their corners.
        if row.corners:
            return row.corners
        return self.typical if row.samples else self.corners


# ----------------------------------------------------------------------------
# Configuration and pending list
# ----------------------------------------------------------------------------

def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: not TOML ({error})") from None


def number(path, name, key, value):
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DatasheetError(f"{path}: row {name}: {key} = {value!r} is not a number")
    return float(value)


def read_rows(path, data, config):
    rows = []
    for entry in data.get("spec", []):
        name = entry.get("name")
        if not name or "figure" not in entry:
            raise DatasheetError(f"{path}: a [[spec]] row has no name or no figure")
        unknown = sorted(set(entry) - ROW_KEYS)
        if unknown:
            raise DatasheetError(f"{path}: row {name}: keys {' '.join(unknown)} are not shown in the datasheet")
        rows.append(Row(name=name, figure=entry["figure"], config=config,
                        unit=entry.get("unit", ""), about=entry.get("about", ""),
                        min=number(path, name, "min", entry.get("min")),
                        max=number(path, name, "max", entry.get("max")),
                        stretch=bool(entry.get("stretch", False)),
                        samples=int(entry.get("samples", 0)),
                        corners=tuple(entry.get("corners", ())),
                        cell=entry.get("cell", "")))
    return rows


def read_configuration(root, name):
    path = Path(root) / "signoff" / f"{name}.toml"
    data = read_toml(path)
    included = data.get("include", [])
    included = [included] if isinstance(included, str) else included

    # Included files first, as signoff lists them
    corners, rows = [], []
    for part in included:
        part_data = read_toml(Path(root) / part)
        corners += part_data.get("corner", [])
        rows += read_rows(Path(root) / part, part_data, name)
    corners += data.get("corner", [])
    rows += read_rows(path, data, name)

    if not corners:
        raise DatasheetError(f"{path}: no corners")
    typical = [corner["name"] for corner in corners if corner.get("process") == "tt"]
    if not typical:
        raise DatasheetError(f"{path}: no corner of the typical process")
    names = [row.name for row in rows]
    repeated = sorted({row for row in names if names.count(row) > 1})
    if repeated:
        raise DatasheetError(f"{path}: rows given twice: {' '.join(repeated)}")
    return Configuration(name, [corner["name"] for corner in corners], typical, rows)


def read_pending(path):
    """Signoff rows (NAME:CHECK[:ITEM], reason) and the project's own rows (key, reason)."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    signoff_rows, own_rows = [], []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split(None, 1)
        if len(fields) < 2:
            raise DatasheetError(f"{path}:{number}: {fields[0]} has no reason")
        key, reason = fields[0], fields[1].strip()
        if ":" in key:
            if len(key.split(":")) not in (2, 3):
                raise DatasheetError(f"{path}:{number}: {key} is not NAME:CHECK or NAME:CHECK:ITEM")
            signoff_rows.append((key, reason))
        else:
            own_rows.append((key, reason))
    return signoff_rows, own_rows


def pending_reason(signoff_rows, config, row):
    for key, reason in signoff_rows:
        parts = key.split(":")
        name, check = parts[0], parts[1]
        item = parts[2] if len(parts) == 3 else "*"
        if fnmatch.fnmatchcase(config, name) and check == "spec" and fnmatch.fnmatchcase(row, item):
            return reason
    return None


# ----------------------------------------------------------------------------
# Run files
# ----------------------------------------------------------------------------

def parse_where(text, corners):
    tokens = text.split()
    if not tokens or tokens[0] not in corners:
        raise DatasheetError(f"where {text!r} does not start with a corner of {', '.join(corners)}")
    corner, rest = tokens[0], tokens[1:]
    sample = 0
    if len(rest) >= 2 and rest[-2] == "sample":
        if not rest[-1].isdigit() or int(rest[-1]) < 1:
            raise DatasheetError(f"where {text!r} has no sample number")
        sample = int(rest[-1])
        rest = rest[:-2]
    for token in rest:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise DatasheetError(f"where {text!r}: {token!r} is not NAME=VALUE")
    return corner, " ".join(rest), sample


def read_values(path, corners):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            header = reader.fieldnames or []
            missing = [field for field in FIELDS if field not in header]
            if missing:
                raise DatasheetError(f"{path}: missing column {' '.join(missing)}")
            values = []
            for line in reader:
                where = f"{path}:{reader.line_num}"
                if None in line or any(line[field] is None for field in FIELDS):
                    raise DatasheetError(f"{where}: wrong number of fields")
                try:
                    value = float(line["value"])
                except ValueError:
                    raise DatasheetError(f"{where}: value {line['value']!r} is not a number") from None
                if not math.isfinite(value):
                    raise DatasheetError(f"{where}: value {line['value']!r} is not finite")
                try:
                    corner, condition, sample = parse_where(line["where"], corners)
                except DatasheetError as error:
                    raise DatasheetError(f"{where}: {error}") from None
                values.append(Value(line["row"], corner, condition, sample, value,
                                    line["unit"], line["netlist"]))
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except csv.Error as error:
        raise DatasheetError(f"{path}: not CSV ({error})") from None
    return values


def read_report(path):
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    try:
        verdict = report["verdict"]
        spec = report["checks"]["spec"]
        items = {item["name"]: item for item in spec["items"]}
        notes = list(spec.get("notes", []))
    except (KeyError, TypeError):
        raise DatasheetError(f"{path}: no verdict or no spec check with items") from None
    return verdict, items, notes


def stretch_status(notes, row):
    # signoff writes each stretch row as a note: "stretch row NAME, STATUS: TEXT"
    prefix = f"stretch row {row}, "
    for note in notes:
        if note.startswith(prefix):
            status, colon, text = note[len(prefix):].partition(": ")
            status = status.removesuffix(SCHEMATIC)
            if not colon or status not in STATUSES:
                raise DatasheetError(f"unreadable note for stretch row {row}: {note!r}")
            return status, text
    raise DatasheetError(f"report.json has no note for stretch row {row}")


# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------

def format_number(value, sign):
    if value == 0:
        return "0"
    text = f"{value:+.{DIGITS}g}" if sign else f"{value:.{DIGITS}g}"
    return text.replace("e-0", "e-").replace("e+0", "e")


def signed(row):
    return row.min is not None and row.min < 0


def limit_text(row):
    unit = f" {row.unit}" if row.unit and row.unit != "count" else ""
    if row.min is not None and row.max is not None:
        if row.min == -row.max:
            return f"within +-{row.max:g}{unit}"
        return f"{row.min:g} to {row.max:g}{unit}"
    if row.min is not None:
        return f"at least {row.min:g}{unit}"
    if row.max is not None:
        return f"at most {row.max:g}{unit}"
    return f"no limit ({row.unit})" if row.unit else "no limit"


def worst(row, numbers):
    """The value nearest to, or furthest past, a bound of the row."""
    return min(numbers, key=row.margin)


def corner_cell(row, found):
    if not found:
        return "no value"
    numbers = [value.value for value in found]
    sampled = any(value.sample for value in found)
    kind = " samples" if sampled else ""
    if len(numbers) == 1:
        return format_number(numbers[0], signed(row))
    if not row.limited:
        return (f"{format_number(min(numbers), True)} to {format_number(max(numbers), True)} "
                f"({len(numbers)}{kind})")
    return f"{format_number(worst(row, numbers), signed(row))} (worst of {len(numbers)}{kind})"


def row_status(row, values, items, notes, signoff_rows, config):
    reason = pending_reason(signoff_rows, config, row.name)
    if row.stretch:
        status, text = stretch_status(notes, row.name)
        if status == "not measured":
            return f"not measured, stretch ({text})"
        return f"{status}, stretch"

    item = items.get(row.name)
    if item is None:
        raise DatasheetError(f"report.json has no spec item for row {row.name}")
    reason = reason or item.get("pending")
    if item.get("status") == "pass":
        if not values:
            raise DatasheetError(f"row {row.name} passed but values.csv has no value for it")
        return "met"
    if item.get("status") != "fail":
        raise DatasheetError(f"row {row.name} has status {item.get('status')!r} in report.json")
    if values:
        return f"missed, pending: {reason}" if reason else "missed"
    return f"pending: {reason}" if reason else f"not measured ({item.get('text', '')})"


def row_lines(row, values, config, status):
    """One table line for each condition of the row, with a cell for each corner."""
    conditions = []
    for value in values:
        if value.condition not in conditions:
            conditions.append(value.condition)
    ran = config.ran(row)
    lines = []
    for condition in conditions or [""]:
        cells = []
        for corner in config.corners:
            found = [value for value in values if value.condition == condition and value.corner == corner]
            cells.append(corner_cell(row, found) if corner in ran and values else "")
        words = ", ".join(token.replace("=", " = ") for token in condition.split())
        name = f"{row.name} ({words})" if condition else row.name
        if row.about and not lines:
            name = [name, row.about]
        lines.append([name, limit_text(row), *cells, row.source, status])
    return lines


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def list_table(header, lines):
    # docutils refuses a list-table with a header and no body
    if not lines:
        return ["There are none.", ""]

    # A cell given as a list holds one paragraph an entry.
    text = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        for index, cell in enumerate(line):
            paragraphs = cell if isinstance(cell, list) else [cell or ""]
            text.append((("   * - " if index == 0 else "     - ") + paragraphs[0]).rstrip())
            for paragraph in paragraphs[1:]:
                text += ["", "       " + paragraph]
    return text + [""]


def results(config, run, signoff_rows):
    spec = Path(run) / "spec"
    values = read_values(spec / "values.csv", config.corners)
    verdict, items, notes = read_report(Path(run) / "report.json")

    known = {row.name: row for row in config.rows}
    strays = sorted({value.row for value in values if value.row not in known})
    if strays:
        raise DatasheetError(f"{spec / 'values.csv'}: rows in no configuration row: {' '.join(strays)}")
    for value in values:
        if value.unit != known[value.row].unit:
            raise DatasheetError(f"{spec / 'values.csv'}: row {value.row} in {value.unit!r}, "
                                 f"configuration says {known[value.row].unit!r}")

    lines = {}
    for row in config.rows:
        found = [value for value in values if value.row == row.name]
        status = row_status(row, found, items, notes, signoff_rows, config.name)
        lines[row.name] = row_lines(row, found, config, status)
    return verdict, lines


def render(root, run_folder, revision, core):
    signoff_rows, own_rows = read_pending(Path(root) / "signoff" / "pending")
    config = read_configuration(root, CONFIG)
    verdict, lines = results(config, Path(run_folder) / "build" / "signoff" / CONFIG, signoff_rows)
    header = ["Row", "Limit", *config.corners, "Source", "Status"]

    limits_rows = [row for row in config.rows if not row.stretch]
    included = read_toml(Path(root) / "signoff" / f"{CONFIG}.toml").get("include", [])
    locked = set()
    for part in [included] if isinstance(included, str) else included:
        locked |= {entry.get("name") for entry in read_toml(Path(root) / part).get("spec", [])}
    specification = [row for row in limits_rows if row.name in locked]
    design = [row for row in limits_rows if row.name not in locked]
    stretch = [row for row in config.rows if row.stretch]

    def table(rows):
        return list_table(header, [line for row in rows for line in lines[row.name]])

    text = [f".. Generated by hazel/datasheet.py from the sign-off run of revision {revision}",
            f"   (python3 -m hazel.datasheet RUN_FOLDER {revision}). Do not edit it by hand.",
            "",
            RESULTS_MARK,
            "",
            f"The rows of the specification are listed below, from ``signoff run signoff/{CONFIG}.toml``",
            f"of revision {revision}, which ended SIGNOFF {verdict}.",
            "",
            *table(specification),
            "The rows that the design adds for its blocks and for the findings of the design review",
            f"come from the same run of revision {revision}.",
            "",
            *table(design),
            "The stretch rows are printed and gate nothing.",
            "",
            *table(stretch)]

    core_run = Path(run_folder) / "build" / "signoff" / CORE_CONFIG
    if core:
        core_config = read_configuration(root, CORE_CONFIG)
        core_verdict, core_lines = results(core_config, core_run, signoff_rows)
        text += [f"The drawn blocks are judged alone, extracted, by ``signoff run signoff/{CORE_CONFIG}.toml``",
                 f"of revision {revision}, which ended SIGNOFF {core_verdict}.",
                 "",
                 *list_table(["Row", "Limit", *core_config.corners, "Source", "Status"],
                             [line for row in core_config.rows for line in core_lines[row.name]])]
    else:
        text += ["No drawn-core run was given, so the rows of the drawn core are not listed here.", ""]

    text += [OPEN_ITEMS_MARK,
             "",
             "The rows below stand in the pending list of the sign-off. Each is still run and printed,",
             "and while one of them fails the verdict is SIGNOFF OPEN, never PASS.",
             "",
             *list_table(["Key", "Reason"], [[f"``{key}``", reason] for key, reason in signoff_rows]),
             "The parts below are not built, not met, or met only in part.",
             "",
             *list_table(["Part", "Reason"], [[f"``{key}``", reason] for key, reason in own_rows])]
    return "\n".join(text).rstrip() + "\n"


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def check_revision(run_folder, revision):
    # A run folder that is a git clone must be at the revision named in the file.
    if not (Path(run_folder) / ".git").exists():
        return
    try:
        head = subprocess.run(["git", "-C", str(run_folder), "rev-parse", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"{run_folder}: git rev-parse failed ({error})") from None
    if not head.startswith(revision.lower()):
        raise DatasheetError(f"{run_folder} is at {head[:12]}, not at revision {revision}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet results tables from a sign-off run")
    parser.add_argument("run_folder", help="project root of the run, holding build/signoff/")
    parser.add_argument("revision")
    parser.add_argument("--out", required=True)
    parser.add_argument("--root", help="configuration and pending list, default the run folder")
    parser.add_argument("--no-core", action="store_true", help="leave out the drawn-core rows")
    args = parser.parse_args(argv)
    try:
        check_revision(args.run_folder, args.revision)
        text = render(args.root or args.run_folder, args.run_folder, args.revision, not args.no_core)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"written {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "segdom.toml"
SPECIFICATION = ROOT / "signoff" / "segdom.limits.toml"
TEMPLATE = ROOT / "doc" / "datasheet.in.md"
HEADER = ["row", "where", "value", "unit", "netlist"]
MARKERS = ("{{run}}", "{{commit}}", "{{spec_table}}", "{{spec_rows}}")

# Source of each row by its bench. The netlist column of values.csv reads schematic for
# every row, so it is not used.
EXTRACTED = "transistors, first integrator extracted"
SOURCES = {
    "model_sndr": "model",
    "ota1_loop": "schematic",
    "ota2_loop": "schematic",
    "conversion": EXTRACTED,
    "trim": EXTRACTED,
    "wakeup": EXTRACTED,
    "power": EXTRACTED,
    "pd_current": EXTRACTED,
    "qfg_line": EXTRACTED,
    "hv_oxide": EXTRACTED,
    "decimator_bench": "logic",
    "decimator_reset": "logic",
    "decimator_flow": "logic",
}


class DatasheetError(Exception):
    pass


def margin(value, low=None, high=None):
    """Distance inside the nearer limit, negative past it."""
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    return min(margins) if margins else None


def worst(values, low=None, high=None):
    """The (note, value) pair nearest to or furthest past its limit.

    With no limit the pair of largest magnitude is taken. The first of equals wins.
    """
    if not values:
        raise DatasheetError("no values to choose from")
    if low is None and high is None:
        return max(values, key=lambda pair: abs(pair[1]))
    return min(values, key=lambda pair: margin(pair[1], low, high))


def read_toml(path):
    try:
        with open(path, "rb") as file:
            return tomllib.load(file)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_rows(config, specification):
    """Every row by name, the specification's own row names in order, and the corners."""
    limits, own = read_toml(specification), read_toml(config)
    rows = {}
    try:
        for row in limits.get("spec", []) + own.get("spec", []):
            if row["name"] in rows:
                raise DatasheetError(f"row {row['name']} is written twice")
            if "." not in row["figure"]:
                raise DatasheetError(f"row {row['name']}: figure {row['figure']!r} names no bench")
            rows[row["name"]] = row
        corners = [corner["name"] for corner in limits.get("corner", [])]
    except (KeyError, TypeError) as error:
        raise DatasheetError(f"{specification} or {config}: a row or corner without {error}") from None
    if not corners:
        raise DatasheetError(f"{specification}: no corners")
    return rows, [row["name"] for row in limits.get("spec", [])], corners


def row_corners(row, corners):
    if "corners" in row:
        return list(row["corners"])
    if "samples" in row:
        return ["tt"]  # mismatch samples run at the typical corner
    return list(corners)


def expected_count(row):
    """Values that one corner of a row gives."""
    count = 1
    for setting in row.get("at", {}).values():
        count *= len(setting) if isinstance(setting, list) else 1
    if "samples" in row and "statistic" not in row:
        count *= row["samples"]
    return count


def read_values(path, rows, corners):
    """Values of values.csv as {row: {corner: [(note, value), ...]}}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    with open(path, newline="") as file:
        lines = list(csv.reader(file))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, {len(HEADER)} expected")
        name, where, text, unit, _ = fields
        if name not in rows:
            raise DatasheetError(f"{path}:{number}: unknown row {name!r}")
        corner, _, note = where.partition(" ")
        corner = corner.rstrip(",")
        if corner not in row_corners(rows[name], corners):
            raise DatasheetError(f"{path}:{number}: row {name} has no corner {corner!r}")
        if unit != rows[name].get("unit", ""):
            raise DatasheetError(f"{path}:{number}: unit {unit!r}, row {name} is in {rows[name].get('unit', '')!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: {text!r} is not finite")
        values.setdefault(name, {}).setdefault(corner, []).append((note.strip(), value))
    return values


def show(value):
    if value == int(value) and abs(value) < 1e12:
        return str(int(value))
    text = f"{value:.4g}"
    return f"{value:.0f}" if "e" in text and abs(value) >= 1 else text


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{show(low)} to {show(high)}"
    if low is not None:
        return f"at least {show(low)}"
    if high is not None:
        return f"at most {show(high)}"
    return "none"


def source(row):
    bench = row["figure"].partition(".")[0]
    if bench not in SOURCES:
        raise DatasheetError(f"row {row['name']}: no source known for bench {bench}")
    return SOURCES[bench]


def table_line(row, measured, corners):
    """One line of the table: the worst value at each corner and the status."""
    low, high = row.get("min"), row.get("max")
    wanted = row_corners(row, corners)
    cells, missed, missing = [], False, False
    for corner in corners:
        found = measured.get(corner, [])
        if corner not in wanted:
            cells.append("")
            continue
        if not found:
            cells.append("not measured" if measured else "")
            missing = True
            continue
        if len(found) > expected_count(row):
            raise DatasheetError(f"row {row['name']} has {len(found)} values at {corner}, {expected_count(row)} expected")
        note, value = worst(found, low, high)
        text = show(value) + (f" ({note})" if note else "")
        if len(found) < expected_count(row):
            text += f", {len(found)} of {expected_count(row)} values"
            missing = True
        cells.append(text)
        missed = missed or (margin(value, low, high) or 0) < 0

    if missed:
        status = "missed"
    elif missing:
        status = "not measured"
    elif low is None and high is None:
        status = "stretch" if row.get("stretch") else "reported"
    else:
        status = "met"
    if row.get("stretch") and status in ("met", "missed"):
        status = f"stretch, {status}"
    return [row["name"], limit_text(row)] + cells + [row.get("unit", ""), source(row), status]


def spec_table(rows, named, values, corners):
    lines = [["row", "limit"] + corners + ["unit", "source", "status"]]
    lines += [table_line(rows[name], values.get(name, {}), corners) for name in named]
    text = ["| " + " | ".join(lines[0]) + " |", "|" + "---|" * len(lines[0])]
    text += ["| " + " | ".join(line) + " |" for line in lines[1:]]
    return "\n".join(text)


def spec_rows(rows, named):
    """One line a row from its about text. A stretch row with a bare about names its twin."""
    lines = []
    for name in named:
        row, about = rows[name], rows[name].get("about", "").strip()
        twins = [other for other in named if other != name and rows[other]["figure"] == row["figure"]
                 and not rows[other].get("stretch")]
        if row.get("stretch") and ":" not in about and twins:
            about = f"as {twins[0]}, a stretch goal ({about})" if about else f"as {twins[0]}, a stretch goal"
        lines.append(f"- {name}: {about}")
    return "\n".join(lines)


def datasheet(run, commit, config=CONFIG, specification=SPECIFICATION, template=TEMPLATE):
    if not re.fullmatch(r"[0-9a-f]{7,40}", commit):
        raise DatasheetError(f"commit {commit!r} is not a git hash")
    rows, named, corners = read_rows(config, specification)
    values = read_values(Path(run) / "spec" / "values.csv", rows, corners)
    try:
        text = Path(template).read_text()
    except OSError as error:
        raise DatasheetError(f"{template}: {error}") from None
    for marker in MARKERS:
        if text.count(marker) < 1:
            raise DatasheetError(f"{template}: no {marker}")
    fills = {"{{run}}": str(run), "{{commit}}": commit,
             "{{spec_table}}": spec_table(rows, named, values, corners), "{{spec_rows}}": spec_rows(rows, named)}
    for marker, fill in fills.items():
        text = text.replace(marker, fill)
    banner = (f"<!-- Generated by doc/datasheet.py from doc/datasheet.in.md and the signoff run in {run}"
              f" of commit {commit}. Edit the template, not this file. -->\n")
    return banner + text


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: python3 doc/datasheet.py RUN_FOLDER COMMIT > doc/datasheet.md")
    try:
        sys.stdout.write(datasheet(*arguments))
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])

# ============================================================================
# datasheet.py  Result tables of a datasheet from a sign-off run
# ============================================================================

import argparse
import csv
import fnmatch
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

GENERATOR = "bidpoly.datasheet"
CORNERS = ("typ", "slow", "fast")


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_rows(config, root):
    """Spec rows of a configuration and of the files it includes, in order."""
    return read_config(config, root)[0]


def read_config(config, root):
    """Spec rows and corner names of a configuration and the files it includes."""
    rows, corners = [], []
    seen = set()

    def load(path):
        path = Path(path)
        if path in seen:
            raise DatasheetError(f"{path}: included twice")
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        included = data.get("include", [])
        for item in [included] if isinstance(included, str) else included:
            load(root / item)
        rows.extend(data.get("spec", []))
        corners.extend(corner["name"] for corner in data.get("corner", []) if "name" in corner)

    load(config)
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise DatasheetError(f"{config}: a spec row without name or figure")
    return rows, tuple(corners) or CORNERS


def read_values(run):
    """Values of every row from a run's spec/values.csv, as {row: [(where, value)]}."""
    path = Path(run) / "spec" / "values.csv"
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"{path}: {error.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0][:3] != ["row", "where", "value"]:
        raise DatasheetError(f"{path}: no header row,where,value")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) < 3:
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, not at least 3")
        row, where, text_value = fields[:3]
        try:
            value = float(text_value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text_value!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text_value} is not finite")
        values.setdefault(row, []).append((where, value))
    return values


def read_verdict(run):
    path = Path(run) / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None
    verdict = report.get("verdict")
    if not isinstance(verdict, str) or not verdict:
        raise DatasheetError(f"{path}: no verdict")
    return verdict


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def worst(row, values):
    """The value that lies nearest the row's bound: least for a min, greatest for a max."""
    numbers = [value for _, value in values]
    if "min" in row and "max" not in row:
        return min(numbers)
    if "max" in row and "min" not in row:
        return max(numbers)
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(numbers, key=lambda value: abs(value - middle))
    return min(numbers)


def corner_of(where, corners=CORNERS):
    first = where.split()[0] if where.split() else ""
    for corner in corners:
        if first == corner or first.startswith(f"{corner}_sample"):
            return corner
    return None


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}"
    elif "min" in row:
        text = f"at least {number(row['min'])}"
    elif "max" in row:
        text = f"at most {number(row['max'])}"
    else:
        text = "none"
    if row.get("stretch"):
        text += ", stretch"
    return text, unit


def number(value):
    if isinstance(value, float) and value.is_integer():
        value = int(value)
    if isinstance(value, int):
        return f"{value:,}"
    magnitude = abs(value)
    digits = 4 if magnitude < 1 else 5
    return f"{value:.{digits}g}"


def table(rows, values, corners=CORNERS):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Limit", "     - Unit"] + [f"     - {corner}" for corner in corners]
    for row in rows:
        name = row["name"]
        if name not in values:
            raise DatasheetError(f"row {name} has no value in the run")
        found = values[name]
        columns = []
        for corner in corners:
            here = [(where, value) for where, value in found if corner_of(where, corners) == corner]
            columns.append(number(worst(row, here)) if here else "")
        if not any(columns):
            columns[0] = number(worst(row, found))
        label = name
        if row.get("samples"):
            label += f", worst of {row['samples']} samples"
        if row.get("at"):
            label += ", at " + ", ".join(f"{key} = {value}" for key, value in row["at"].items())
        limit, unit = limit_text(row)
        lines += [f"   * - {label}", f"     - {limit}", f"     - {unit}"]
        lines += [f"     - {column}" for column in columns]
    return lines


def commit_of(root):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, timeout=30, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, timeout=30, check=True).stdout.strip()
    except (OSError, subprocess.SubprocessError) as error:
        raise DatasheetError(f"git: {error}") from None
    return head + (" with uncommitted changes" if dirty else "")


def select(rows, patterns):
    """The rows whose names match any of the patterns, in order; a pattern that matches none fails."""
    if not patterns:
        return rows
    for pattern in patterns:
        if not any(fnmatch.fnmatchcase(row["name"], pattern) for row in rows):
            raise DatasheetError(f"--rows: {pattern} matches no row")
    return [row for row in rows if any(fnmatch.fnmatchcase(row["name"], pattern) for pattern in patterns)]


def write(config, run, out, commit=None, root=Path("."), patterns=()):
    rows, corners = read_config(Path(config), Path(root))
    rows = select(rows, patterns)
    values = read_values(run)
    verdict = read_verdict(run)
    commit = commit or commit_of(root)
    text = [f".. Generated by {GENERATOR} from {run} and {config}. Do not edit.", "",
            f"The table below was generated from ``signoff run {config}`` at commit",
            f"{commit}, whose verdict was {verdict}. Each corner column gives the value",
            "nearest the row's bound over the runs at that corner.", ""]
    text += table(rows, values, corners)
    Path(out).write_text("\n".join(text) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m {GENERATOR}",
                                     description="write a datasheet result table from a sign-off run")
    parser.add_argument("config")
    parser.add_argument("run")
    parser.add_argument("out")
    parser.add_argument("--commit")
    parser.add_argument("--rows", help="rows to give, with commas between them; * and ? as in file names")
    arguments = parser.parse_args(argv)
    patterns = [] if arguments.rows is None else [pattern.strip() for pattern in arguments.rows.split(",")]
    try:
        if not all(patterns) and arguments.rows is not None:
            raise DatasheetError(f"--rows: '{arguments.rows}' holds an empty name")
        write(arguments.config, arguments.run, arguments.out, arguments.commit, patterns=patterns)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# compare.py  Sizing report against the schematic and extracted runs
# ============================================================================

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import datasheet, record

GENERATOR = "bidpoly.compare"
CORNERS = ("typ", "slow", "fast")
# misses are listed as compare:ROW/CORNER in the reason of this pending row,
# whose key is on the locked list
PENDING_ROW = "bidpoly:proof"
CONFIG = Path(__file__).resolve().parents[1] / "signoff" / "lf4.toml"
MISS = re.compile(r"\bcompare:(\w+/\w+)")


@dataclass(frozen=True)
class Figure:
    name:      str      # spec row of the run
    predicted: str      # key of the predicted_CORNER table of sizes.toml
    unit:      str
    relative:  float = None
    absolute:  float = None
    drawn:     str = None   # key of the prediction with the drawn wiring, held against the extracted run

    def tolerance(self):
        if self.relative is not None:
            return f"{self.relative:.0%}"
        if self.absolute is not None:
            return f"{self.absolute:g} {self.unit}"
        return "none set"


# fc is compared where the pin currents are fixed, at both ends of the range;
# the fc50 search lands on 50 MHz in either method
FIGURES = (
    Figure("fc_tune_low",     "fc_low_mhz",  "MHz", relative=0.03),
    Figure("fc_tune_high",    "fc_high_mhz", "MHz", relative=0.03),
    Figure("bw50",            "bw_mhz",      "MHz", relative=0.05),
    Figure("irr50",           "irr_min_db",  "dB",  absolute=3.0),
    Figure("idd50",           "idd_ma",      "mA",  relative=0.10),
    Figure("cm_phase_margin", "pm_deg",      "deg", drawn="pm_drawn_deg"),
    Figure("cm_gain_margin",  "gm_db",       "dB",  drawn="gm_drawn_db"),
)


class CompareError(Exception):
    pass


@dataclass(frozen=True)
class Comparison:
    figure:    Figure
    corner:    str
    predicted: float
    measured:  float

    @property
    def difference(self):
        if self.figure.relative is not None:
            return self.predicted / self.measured - 1.0
        return self.predicted - self.measured

    @property
    def within(self):
        if self.figure.relative is not None:
            return abs(self.difference) <= self.figure.relative
        if self.figure.absolute is not None:
            return abs(self.difference) <= self.figure.absolute
        return None

    def key(self):
        return f"compare:{self.figure.name}/{self.corner}"

    def difference_text(self):
        if self.figure.relative is not None:
            return f"{self.difference:+.1%}"
        return f"{self.difference:+.2f} {self.figure.unit}"


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def nominal(values, row, corner):
    """The run's value of a spec row (a dict of the configuration) at a corner,
    samples left out; the one nearest the row's bound where it is printed
    more than once there, as the datasheet takes it."""
    name = row["name"]
    found = [(where, value) for where, value in values.get(name, [])
             if where == corner or where.startswith(f"{corner} ") and "sample" not in where]
    if not found:
        raise CompareError(f"the run has no value of {name} at {corner}")
    return datasheet.worst(row, found)


def comparisons(sizes_path, run, config=CONFIG, loops=None):
    """Each figure of the sizing report against the run; with loops, a run of
    the extracted block, the loop margins with the drawn wiring against it."""
    try:
        _, tables = record.read(sizes_path)
    except record.RecordError as error:
        raise CompareError(str(error)) from None
    try:
        values = datasheet.read_values(run)
        extracted = datasheet.read_values(loops) if loops is not None else values
        # the configuration names its includes from the project root
        rows = {row["name"]: row for row in datasheet.read_rows(Path(config), Path(config).resolve().parents[1])}
    except datasheet.DatasheetError as error:
        raise CompareError(str(error)) from None
    missing = [figure.name for figure in FIGURES if figure.name not in rows]
    if missing:
        raise CompareError(f"{config}: no spec row {missing[0]}")
    result = []
    for corner in CORNERS:
        predicted = tables.get(f"predicted_{corner}")
        if not isinstance(predicted, dict):
            raise CompareError(f"{sizes_path}: no [predicted_{corner}] table")
        for figure in FIGURES:
            key, source = figure.predicted, values
            if loops is not None and figure.drawn:
                key, source = figure.drawn, extracted
            if key not in predicted:
                raise CompareError(f"{sizes_path}: [predicted_{corner}] has no {key}")
            value = predicted[key]
            if not isinstance(value, (int, float)) or isinstance(value, bool):
                raise CompareError(f"{sizes_path}: [predicted_{corner}] {key} is not a number")
            result.append(Comparison(figure, corner, float(value), nominal(source, rows[figure.name], corner)))
    return result


def pending_keys(path):
    """The misses compare:ROW/CORNER listed in the reason of PENDING_ROW."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CompareError(f"{path}: {error.strerror}") from None
    found = set()
    for line in lines:
        fields = line.split(maxsplit=1)
        if fields and fields[0] == PENDING_ROW and len(fields) > 1:
            found |= {f"compare:{item}" for item in MISS.findall(fields[1])}
    return found


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def table(items, commit, verdict, extracted=False):
    if extracted:
        source = (f"the schematic runs of ``signoff sim`` at commit {commit}, and its loop margins with the "
                  f"drawn wiring beside ``signoff run signoff/lf4.toml`` on the extracted block, whose verdict "
                  f"was {verdict}")
    else:
        source = f"``signoff run signoff/lf4.toml`` on the schematic at commit {commit}, whose verdict was {verdict}"
    lines = [f".. Generated by {GENERATOR} from views/lf4/sizes.toml and the runs in build/signoff. Do not edit.",
             "",
             f"The table below sets the sizing report of views/lf4/sizes.toml beside {source}. The "
             "difference is the prediction less the run, as a share of the run where the tolerance is one.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             ""]
    header = ("Row", "Corner", "Predicted", "Run", "Unit", "Difference", "Tolerance", "Within")
    lines.append("   * - " + "\n     - ".join(header))
    for item in items:
        within = {True: "yes", False: "no", None: "not judged"}[item.within]
        cells = (item.figure.name, item.corner, f"{item.predicted:.4g}", f"{item.measured:.4g}",
                 item.figure.unit, item.difference_text(), item.figure.tolerance(), within)
        lines.append("   * - " + "\n     - ".join(cells))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bidpoly.compare",
                                     description="the sizing report's predictions beside a schematic run")
    parser.add_argument("sizes")
    parser.add_argument("run", help="run folder with spec/values.csv")
    parser.add_argument("out")
    parser.add_argument("--loops", help="sign-off run of the extracted block, for the loop margins and the verdict")
    parser.add_argument("--commit")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--config", default=CONFIG, help="configuration that gives the rows' bounds")
    arguments = parser.parse_args(argv)
    try:
        items = comparisons(arguments.sizes, arguments.run, arguments.config, arguments.loops)
        verdict = datasheet.read_verdict(arguments.loops or arguments.run)
        listed = pending_keys(arguments.pending)
        commit = arguments.commit or datasheet.commit_of(Path("."))
    except (CompareError, datasheet.DatasheetError) as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    Path(arguments.out).write_text(table(items, commit, verdict, arguments.loops is not None))
    status = 0
    for item in items:
        if item.within is False:
            state = "listed" if item.key() in listed else f"NOT LISTED under {PENDING_ROW} in signoff/pending"
            print(f"compare: {item.figure.name} at {item.corner}: predicted {item.predicted:.4g}, "
                  f"run {item.measured:.4g} {item.figure.unit} ({item.difference_text()}, "
                  f"tolerance {item.figure.tolerance()}), {state}")
            status |= item.key() not in listed
    outside = {item.key() for item in items if item.within is False}
    for key in sorted(listed - outside):
        print(f"compare: {key} is listed under {PENDING_ROW} in signoff/pending but is within its tolerance; "
              "take it out")
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# bench_tune.py  Tune command time against the ngspice search
# ============================================================================
#
#   PDK=ihp-sg13g2 python3 benches/bench_tune.py [--workers N]
#
# Tunes a copy of the committed lf4 views for the wide-IF and low-IF
# requests with the device tables cached, then searches the schematic in
# ngspice for the currents of each request.

import argparse
import resource
import shutil
import sys
import tempfile
import time
from pathlib import Path

from bidpoly import spice_tune, tables, tune

ROOT = Path(__file__).resolve().parent.parent
VIEWS = ROOT / "views" / "lf4"
NETLIST = VIEWS / "lf4.spice"
REQUESTS = {"wide_if": (57.3e6, 22.4e6), "low_if": (35.4e6, 26.1e6)}


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description="time of the tune command and of the ngspice search")
    parser.add_argument("--workers", type=int, default=spice_tune.WORKERS)
    arguments = parser.parse_args(argv)

    tables.load([tune.CORNER])
    rows = []
    with tempfile.TemporaryDirectory(prefix="bench_tune_") as scratch:
        scratch = Path(scratch)
        block = scratch / "lf4"
        block.mkdir()
        for name in ("sizes.toml", "synthesis.toml"):
            shutil.copy(VIEWS / name, block)

        for name, (fc, bw) in REQUESTS.items():
            path = scratch / f"{name}.toml"
            path.write_text(f'[case]\nblock  = "{block}"\nirr_db = 35\nview   = "schematic"\n')
            try:
                start = time.perf_counter()
                solution = tune.tune(tune.read_case(path), fc, bw)[1]
                model = time.perf_counter() - start

                start, cpu = time.perf_counter(), cpu_seconds()
                found = spice_tune.search(NETLIST, block, fc, bw, scratch / f"{name}_runs",
                                          workers=arguments.workers)
                wall, cpu = time.perf_counter() - start, cpu_seconds() - cpu
            except (tune.TuneError, spice_tune.SpiceTuneError) as error:
                print(f"bench_tune: {name}: {error}", file=sys.stderr)
                return 1
            rows.append((name, fc, bw, solution, model, found, wall, cpu))

    print(f"bench_tune: lf4 schematic at typ, search with {arguments.workers} parallel ngspice runs")
    for name, fc, bw, solution, model, found, wall, cpu in rows:
        print(f"{name}: fc {fc / 1e6:g} MHz, bw {bw / 1e6:g} MHz")
        print(f"  tune command    IBA {solution.iba * 1e6:8.4f} uA  IBB {solution.ibb * 1e6:8.4f} uA"
              f"  {model:6.2f} s wall")
        print(f"  ngspice search  IBA {found.iba * 1e6:8.4f} uA  IBB {found.ibb * 1e6:8.4f} uA"
              f"  {wall:6.2f} s wall  {cpu:6.2f} s CPU  {found.runs} runs in {found.steps} steps")
        print(f"  ratio           IBA {found.iba / solution.iba:8.4f}     IBB {found.ibb / solution.ibb:8.4f}"
              f"     search / tune {wall / model:6.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

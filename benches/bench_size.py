# ============================================================================
# bench_size.py  Sizing time against one ngspice fc50 bench
# ============================================================================
#
#   PDK=ihp-sg13g2 python3 benches/bench_size.py [--jobs N]
#
# Sizes lf4 with the device tables cached, then runs the fc50 bench of the
# written block once at typ through signoff sim on the schematic.

import argparse
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from bidpoly import size, tables

ROOT = Path(__file__).resolve().parent.parent
REQUEST = ["--order", "4", "--proto", "butterworth", "--fc", "50MHz", "--bw", "22MHz", "--irr", "35dB",
           "--minimise", "area"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="time of the size command and of one fc50 bench")
    parser.add_argument("--jobs", default=None)
    arguments = parser.parse_args(argv)

    tables.load(list(size.CORNERS))
    with tempfile.TemporaryDirectory(prefix="bench_size_") as scratch:
        out = Path(scratch) / "lf4"
        options = REQUEST + ["--out", str(out)] + (["--jobs", arguments.jobs] if arguments.jobs else [])
        request = size.size_request(options)
        start = time.perf_counter()
        winner, runner_up, nearest, count, total, stages = size.run(request, progress=lambda line: None)
        sizing = time.perf_counter() - start
        size.write(request, winner, size.report(request, winner, runner_up, nearest, count, total))

        if shutil.which("signoff") is None:
            print("bench_size: signoff is not on PATH", file=sys.stderr)
            return 1
        start = time.perf_counter()
        result = subprocess.run(["signoff", "sim", "signoff/lf4.toml", "fc50", "--schematic", "--corner", "typ", "--samples", "0",
                                 "-D", f"netlist={out / 'lf4.spice'}", "-D", f"benches={out / 'benches'}"],
                                cwd=ROOT, capture_output=True, text=True)
        bench = time.perf_counter() - start
        if result.returncode != 0:
            print(f"bench_size: signoff sim failed: {result.stderr.strip()[-300:]}", file=sys.stderr)
            return 1

    print(f"bench_size: {count} of {total} candidates evaluated, winner {winner.area.area:.0f} um2")
    for name, seconds in stages:
        print(f"  {name:<8} {seconds:8.1f} s (cumulative)")
    print(f"sizing, tables cached   {sizing:8.1f} s")
    print(f"one fc50 bench at typ   {bench:8.1f} s")
    print(f"ratio                   {sizing / bench:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ============================================================================
# bench_tables.py  Device table build time per corner, cold and cached
# ============================================================================
#
#   PDK=ihp-sg13g2 PYTHONPATH=. python3 benches/bench_tables.py [corner ...]

import sys
import tempfile
import time

from bidpoly import tables


def timed(corner, out):
    start = time.perf_counter()
    tables.build([corner], out=out, jobs=len(tables.KINDS), progress=None)
    return time.perf_counter() - start


def main(names):
    names = names or list(tables.read_corners())
    print(f"bench_tables: seconds per corner, {len(tables.KINDS)} ngspice runs at once, one thread each")
    print(f"{'corner':<16} {'cold':>8} {'cached':>8}")
    total_cold = total_cached = 0.0
    with tempfile.TemporaryDirectory(prefix="bench_tables_") as out:
        for name in names:
            cold = timed(name, out)
            cached = timed(name, out)
            total_cold += cold
            total_cached += cached
            print(f"{name:<16} {cold:8.1f} {cached:8.3f}", flush=True)
    print(f"{'total':<16} {total_cold:8.1f} {total_cached:8.3f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except tables.TablesError as error:
        print(f"bench_tables: {error}", file=sys.stderr)
        sys.exit(1)

# ============================================================================
# bench_layout.py  Time to draw a section and to model its area
# ============================================================================
#
# Run under KLayout so that the SG13_dev PCell library is loaded:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout PYTHONPATH=. \
#     klayout -zz -r benches/bench_layout.py [-rd repeat=5]

import os
import sys
import time

import klayout.db as db

sys.path.insert(0, os.getcwd())

from bidpoly.layout import area, routing, section
from bidpoly.layout.tech import DBU


def best_of(repeat, work):
    """Least time of repeat runs, each planning afresh."""
    times = []
    for _ in range(repeat):
        routing.cached_plan.cache_clear()
        start = time.perf_counter()
        work()
        times.append(time.perf_counter() - start)
    return min(times)


def draw(sizes):
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    section.draw(layout, sizes)


def main(repeat):
    print(f"bench_layout: best of {repeat} runs, seconds")
    print(f"  {'cell':<16}{'draw':>9}{'area model':>12}{'ratio':>8}")
    for sizes in section.variants():
        drawn = best_of(repeat, lambda: draw(sizes))
        modelled = best_of(repeat, lambda: area.model(sizes))
        print(f"  {sizes.name:<16}{drawn:>9.3f}{modelled:>12.3f}{drawn / modelled:>8.1f}")


main(int(globals().get("repeat") or 3))

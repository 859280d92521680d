# ============================================================================
# bench_synth.py  Time of the prototype, leapfrog and complex mapping
# ============================================================================
#
#   PYTHONPATH=. python3 benches/bench_synth.py [repeat]

import sys
import time

import numpy as np

from bidpoly import synth

FC, BW, C0, IRR = 50e6, 22e6, 1e-12, 35.0
SWEEP = np.linspace(-80e6, 80e6, 1001)
KINDS = [("butterworth", None), ("chebyshev", 0.5)]


def best_of(repeat, work):
    times = []
    for _ in range(repeat):
        start = time.perf_counter()
        work()
        times.append(time.perf_counter() - start)
    return min(times)


def main(repeat):
    print(f"bench_synth: best of {repeat} runs, milliseconds, {SWEEP.size} points per response")
    print(f"{'proto':<12} {'n':>2} {'prototype':>10} {'leapfrog':>10} {'ladder':>10} "
          f"{'mapping':>10} {'response':>10} {'edge irr':>10} {'bw limit':>10}")
    for kind, ripple in KINDS:
        for order in range(2, 9):
            g = synth.prototype(kind, order, ripple)
            mapping = synth.map_filter(g, FC, BW, C0)
            times = [
                best_of(repeat, lambda: synth.prototype(kind, order, ripple)),
                best_of(repeat, lambda: synth.leapfrog_transfer(g)),
                best_of(repeat, lambda: synth.ladder_transfer(g)),
                best_of(repeat, lambda: synth.map_filter(g, FC, BW, C0)),
                best_of(repeat, lambda: synth.response(mapping, SWEEP)),
                best_of(repeat, lambda: synth.prototype_irr_db(kind, order, ripple, FC, BW)),
                best_of(repeat, lambda: synth.bandwidth_limit(kind, order, ripple, FC, IRR)),
            ]
            print(f"{kind:<12} {order:>2} " + " ".join(f"{1e3 * value:>10.3f}" for value in times))


if __name__ == "__main__":
    main(int(sys.argv[1]) if len(sys.argv) > 1 else 3)

# ============================================================================
# settling.py  Overshoot and ringing after the tran bench's steps
# ============================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import wrdata
from .netlist import spice_number

# share of the window, at its end, whose mean is taken as the settled level
FINAL_SHARE = 0.1

# a swing counts as the first once it passes this share of the largest one
FIRST_SHARE = 0.5

# A response still creeping towards its level in the last tenth crosses that
# tenth's mean by a trace, so a swing past the level below this share of the
# first is no overshoot.
OVERSHOOT_FLOOR = 1e-3


class SettlingError(Exception):
    pass


@dataclass
class Settling:
    first:     float      # first swing from the settled level, signed
    first_at:  float
    overshoot: float      # first swing past the settled level over the first swing
    over_at:   float
    ring:      float      # largest swing left ring_delay after the overshoot, over the first


def read_waveform(path, names=("vcm", "vdm")):
    """Time and one column per name from an ngspice wrdata file of a transient."""
    table = wrdata.read(path, ["time", *names], SettlingError, 2, "time points")
    if np.any(np.diff(table[:, 0]) < 0):
        raise SettlingError(f"{path}: time runs backwards")
    return table[:, 0], {name: table[:, 1 + index] for index, name in enumerate(names)}


def settling(time, value, start, end, ring_delay):
    """Overshoot and ringing of value after a step at start, up to end.

    The settled level is the mean over the last FINAL_SHARE of the window.
    The first swing is the extreme from that level on the side where the
    response first passes FIRST_SHARE of its largest swing, up to the next
    crossing of the level. The overshoot is the extreme on the other side up
    to the crossing after that, where it passes OVERSHOOT_FLOOR of the first
    swing, and the ringing the largest swing from ring_delay after the
    overshoot (after the first swing where there is none) to the end. Both
    are shares of the first swing.
    """
    if not start < end:
        raise SettlingError(f"the window from {start:g} s to {end:g} s is empty")
    if time[0] > start or time[-1] < end:
        raise SettlingError(f"the run from {time[0]:g} s to {time[-1]:g} s does not hold the window "
                            f"from {start:g} s to {end:g} s")
    inside = (time > start) & (time <= end)
    times, values = time[inside], value[inside]
    if times.size < 10:
        raise SettlingError(f"fewer than ten time points between {start:g} s and {end:g} s")

    tail = times >= end - FINAL_SHARE * (end - start)
    level = float(np.trapezoid(values[tail], times[tail]) / (times[tail][-1] - times[tail][0])) \
        if np.count_nonzero(tail) > 1 else float(values[-1])
    swing = values - level
    largest = float(np.max(np.abs(swing)))
    if largest == 0.0:
        raise SettlingError(f"no swing at all between {start:g} s and {end:g} s")

    begin = int(np.argmax(np.abs(swing) >= FIRST_SHARE * largest))
    side = 1.0 if swing[begin] > 0 else -1.0
    crossings = np.nonzero(side * swing[begin:] <= 0)[0]
    stop = begin + int(crossings[0]) if crossings.size else swing.size
    first_index = begin + int(np.argmax(side * swing[begin:stop]))
    first = float(swing[first_index])

    overshoot, over_index = 0.0, first_index
    if crossings.size:
        back = np.nonzero(side * swing[stop:] > 0)[0]
        after = stop + int(back[0]) if back.size else swing.size
        past = stop + int(np.argmax(-side * swing[stop:after]))
        if abs(swing[past]) > OVERSHOOT_FLOOR * abs(first):
            over_index = past
            overshoot = float(abs(swing[past]) / abs(first))

    ring_from = times[over_index] + ring_delay
    if ring_from >= end:
        raise SettlingError(f"the ringing window opens at {ring_from:g} s, after the end at {end:g} s")
    ringing = float(np.max(np.abs(swing[times >= ring_from])) / abs(first))
    return Settling(first, float(times[first_index]), overshoot, float(times[over_index]), ringing)


def _seconds(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    try:
        if text and text[-1] in scale:
            value = float(text[:-1]) * scale[text[-1]]
        else:
            value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time") from None
    if not math.isfinite(value) or value < 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not a time of at least 0")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bidpoly.settling",
                                     description="overshoot and ringing after the tran bench's steps")
    parser.add_argument("directory")
    parser.add_argument("--ends", default="low,high", help="IBB ends, one tran_END.dat each")
    parser.add_argument("--cm", type=_seconds, required=True, help="common-mode step time")
    parser.add_argument("--dm", type=_seconds, required=True, help="differential step time")
    parser.add_argument("--stop", type=_seconds, required=True, help="end of the run")
    parser.add_argument("--ring-delay", type=_seconds, default=100e-9)
    arguments = parser.parse_args(argv)
    lines = []
    try:
        for end in arguments.ends.split(","):
            time, columns = read_waveform(Path(arguments.directory) / f"tran_{end}.dat")
            for mode, start, stop in (("cm", arguments.cm, arguments.dm), ("dm", arguments.dm, arguments.stop)):
                try:
                    found = settling(time, columns[f"v{mode}"], start, stop, arguments.ring_delay)
                except SettlingError as error:
                    raise SettlingError(f"tran_{end}.dat, {mode} step: {error}") from None
                lines.append(f"* {mode} {end}: first swing {found.first * 1e3:.4g} mV at "
                             f"{spice_number(found.first_at)}s, overshoot at {spice_number(found.over_at)}s")
                lines.append(f"{mode}_overshoot_{end} = {found.overshoot:.6g}")
                lines.append(f"{mode}_ring_{end} = {found.ring:.6g}")
    except SettlingError as error:
        print(f"settling: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

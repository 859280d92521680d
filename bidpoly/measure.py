# ============================================================================
# measure.py  IRR and band-edge measurement
# ============================================================================

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import wrdata

HEADER = ["frequency", "yi", "yi", "yq", "yq"]
EDGE_DROP_DB = 3.0

# A single-frequency pair must sit this close to the found fc. The decks hand
# fc to ngspice with 6 significant digits, so the limit leaves 20 times that.
SINGLE_TOLERANCE = 1e-4

FIGURES = [
    ("fc",             "mhz"),
    ("bw",             "mhz"),
    ("irr_min",        "db"),
    ("irr_fc",         "db"),
    ("irr_closed",     "db"),
    ("irr_form_error", "db"),
    ("leak",           "db"),
    ("edges",          "found"),
]


class MeasureError(Exception):
    pass


@dataclass
class Pair:
    frequency: np.ndarray
    yi_a:      np.ndarray
    yq_a:      np.ndarray
    yi_b:      np.ndarray
    yq_b:      np.ndarray


@dataclass
class Passband:
    fc:          float
    bw:          float
    f_lo:        float
    f_hi:        float
    edges_found: bool


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def read_table(path):
    table = wrdata.read(path, HEADER, MeasureError)
    frequency = table[:, 0]
    if frequency[0] <= 0.0:
        raise MeasureError(f"{path}: frequency must be positive")
    if np.any(np.diff(frequency) <= 0.0):
        raise MeasureError(f"{path}: frequency is not increasing")

    yi = table[:, 1] + 1j * table[:, 2]
    yq = table[:, 3] + 1j * table[:, 4]
    return frequency, yi, yq


def read_runs(path_a, path_b):
    frequency_a, yi_a, yq_a = read_table(path_a)
    frequency_b, yi_b, yq_b = read_table(path_b)
    if not np.array_equal(frequency_a, frequency_b):
        raise MeasureError(f"{path_a}, {path_b}: different frequency grids")
    return Pair(frequency_a, yi_a, yq_a, yi_b, yq_b)


def read_pair(directory, stem):
    directory = Path(directory)
    return read_runs(directory / f"{stem}_a.dat", directory / f"{stem}_b.dat")


def read_single(directory, stem):
    directory = Path(directory)
    path_a = directory / f"{stem}_fa.dat"
    path_b = directory / f"{stem}_fb.dat"
    if not (path_a.exists() or path_b.exists()):
        return None

    single = read_runs(path_a, path_b)
    if single.frequency.size != 1:
        raise MeasureError(
            f"{directory / stem}: single-frequency runs hold {single.frequency.size} rows")
    return single


# ----------------------------------------------------------------------------
# Phasor figures
# ----------------------------------------------------------------------------

def positive_response(yi_a, yq_a):
    return np.abs(yi_a + 1j * yq_a) / 2.0


def irr_db(yi_a, yq_a, yi_b, yq_b):
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.minimum(np.abs(yi_a) / np.abs(yi_b), np.abs(yq_a) / np.abs(yq_b))
        return 20.0 * np.log10(ratio)


def leak_db(yi_a, yq_a, yi_b, yq_b):
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.abs(yi_a + 1j * yq_a) / np.abs(yi_b + 1j * yq_b)
        return 20.0 * np.log10(ratio)


def to_db(magnitude):
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(magnitude)


def interpolate(frequency, values, at):
    # Grid hits are returned as they are, so an infinite value survives.
    index = int(np.searchsorted(frequency, at))
    if index < frequency.size and frequency[index] == at:
        return float(values[index])
    if index == 0 or index == frequency.size:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    weight = (at - frequency[index - 1]) / (frequency[index] - frequency[index - 1])
    return float((1.0 - weight) * values[index - 1] + weight * values[index])


# ----------------------------------------------------------------------------
# Passband
# ----------------------------------------------------------------------------

def band_edges(frequency, response_db):
    peak = int(np.argmax(response_db))
    level = response_db[peak] - EDGE_DROP_DB
    below = response_db <= level

    left = np.nonzero(below[:peak])[0]
    right = np.nonzero(below[peak + 1:])[0]
    if left.size == 0 or right.size == 0:
        return None

    low = left[-1]
    f_lo = frequency[low] + (level - response_db[low]) * (
        (frequency[low + 1] - frequency[low]) / (response_db[low + 1] - response_db[low]))

    high = peak + 1 + right[0]
    f_hi = frequency[high - 1] + (response_db[high - 1] - level) * (
        (frequency[high] - frequency[high - 1]) / (response_db[high - 1] - response_db[high]))

    return float(f_lo), float(f_hi)


def passband(frequency, response_db, requested=None):
    edges = band_edges(frequency, response_db)
    if edges is not None:
        f_lo, f_hi = edges
        return Passband((f_lo + f_hi) / 2.0, f_hi - f_lo, f_lo, f_hi, True)

    if requested is None:
        raise MeasureError("no -3 dB edges in the sweep and no requested fc and bw")
    fc_requested, bw_requested = requested
    peak = float(frequency[int(np.argmax(response_db))])
    return Passband(peak, math.nan,
                    fc_requested - bw_requested / 2.0,
                    fc_requested + bw_requested / 2.0, False)


def irr_min_db(frequency, irr, f_lo, f_hi):
    # A window reaching past the sweep cannot be measured, so it reads nan.
    if f_lo < frequency[0] or f_hi > frequency[-1]:
        return math.nan

    inside = (frequency > f_lo) & (frequency < f_hi)
    values = [interpolate(frequency, irr, f_lo), interpolate(frequency, irr, f_hi)]
    values.extend(irr[inside])
    return float(np.min(values))


def irr_closed_form_db(fc, bw):
    fm0 = bw / 2.0
    return 10.0 * math.log10(1.0 + 4.0 * (fc / fm0) ** 2)


# ----------------------------------------------------------------------------
# Section figures
# ----------------------------------------------------------------------------

def section_figures(pair, single=None, requested=None):
    frequency = pair.frequency
    response = to_db(positive_response(pair.yi_a, pair.yq_a))
    irr = irr_db(pair.yi_a, pair.yq_a, pair.yi_b, pair.yq_b)
    band = passband(frequency, response, requested)

    if single is None:
        irr_fc = interpolate(frequency, irr, band.fc)
        leak_fc = interpolate(frequency,
                              leak_db(pair.yi_a, pair.yq_a, pair.yi_b, pair.yq_b), band.fc)
    else:
        f_single = float(single.frequency[0])
        if abs(f_single - band.fc) > SINGLE_TOLERANCE * band.fc:
            raise MeasureError(
                f"single-frequency runs at {f_single:g} Hz, found fc is {band.fc:g} Hz")
        irr_fc = float(irr_db(single.yi_a, single.yq_a, single.yi_b, single.yq_b)[0])
        leak_fc = float(leak_db(single.yi_a, single.yq_a, single.yi_b, single.yq_b)[0])

    if band.edges_found:
        irr_closed = irr_closed_form_db(band.fc, band.bw)
    else:
        irr_closed = math.nan

    return {
        "fc":             band.fc / 1e6,
        "bw":             band.bw / 1e6,
        "irr_min":        irr_min_db(frequency, irr, band.f_lo, band.f_hi),
        "irr_fc":         irr_fc,
        "irr_closed":     irr_closed,
        "irr_form_error": abs(irr_fc - irr_closed),
        "leak":           leak_fc,
        "edges":          int(band.edges_found),
    }


def figure_lines(figures, suffix):
    lines = []
    for name, unit in FIGURES:
        value = figures[name]
        text = str(value) if isinstance(value, int) else f"{value:.10g}"
        lines.append(f"{name}{suffix}_{unit} = {text}")
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def positive_mhz(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0.0:
        raise argparse.ArgumentTypeError(f"'{text}' is not a positive number of MHz")
    return value


def parse_pairs(texts):
    pairs = []
    for text in texts:
        suffix, separator, stem = text.partition("=")
        if not separator or not stem:
            raise MeasureError(f"'{text}' is not SUFFIX=STEM")
        if not re.fullmatch(r"(_\w+)?", suffix):
            raise MeasureError(f"suffix '{suffix}' must be empty or start with _")
        if suffix in (existing for existing, _ in pairs):
            raise MeasureError(f"suffix '{suffix}' is given twice")
        pairs.append((suffix, stem))
    return pairs


def main(argv=None):
    parser = Parser(prog="python3 -m bidpoly.measure")
    parser.add_argument("directory")
    parser.add_argument("--fc", type=positive_mhz, help="requested centre frequency, MHz")
    parser.add_argument("--bw", type=positive_mhz, help="requested bandwidth, MHz")
    parser.add_argument("pairs", nargs="+", metavar="SUFFIX=STEM")

    try:
        arguments = parser.parse_args(argv)
        if (arguments.fc is None) != (arguments.bw is None):
            raise MeasureError("--fc and --bw go together")
        requested = None
        if arguments.fc is not None:
            requested = (arguments.fc * 1e6, arguments.bw * 1e6)

        for suffix, stem in parse_pairs(arguments.pairs):
            pair = read_pair(arguments.directory, stem)
            single = read_single(arguments.directory, stem)
            try:
                figures = section_figures(pair, single, requested)
            except MeasureError as error:
                raise MeasureError(f"{Path(arguments.directory) / stem}: {error}") from None
            print("\n".join(figure_lines(figures, suffix)), flush=True)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

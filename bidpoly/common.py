# ============================================================================
# common.py  Laplace variable and request quantities
# ============================================================================

import argparse
import math
import re

import sympy

s = sympy.Symbol("s")


class RequestError(ValueError):
    """A bad request, with a one-line message."""


UNITS = {
    "frequency":   {"Hz": 1.0, "kHz": 1e3, "MHz": 1e6, "GHz": 1e9},
    "capacitance": {"F": 1.0, "nF": 1e-9, "pF": 1e-12, "fF": 1e-15},
    "ratio":       {"dB": 1.0},
}

NUMBER = re.compile(r"\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*([A-Za-z]*)\s*")


def quantity(text, kind, option, error=RequestError):
    """'50MHz' to 5e7. The unit is required, so that 50 never means 50 Hz."""
    units = UNITS[kind]
    known = ", ".join(units)
    match = NUMBER.fullmatch(text)
    if not match:
        raise error(f"{option}: '{text}' is not a number with a unit ({known})")
    number, unit = match.groups()
    if not unit:
        raise error(f"{option}: '{text}' has no unit ({known})")
    if unit not in units:
        raise error(f"{option}: unknown unit '{unit}' in '{text}' ({known})")
    value = float(number) * units[unit]
    if not math.isfinite(value) or value <= 0.0:
        raise error(f"{option}: '{text}' is not positive")
    return value


def whole(text, option, error=RequestError):
    if not re.fullmatch(r"\s*[+-]?\d+\s*", text):
        raise error(f"{option}: '{text}' is not a whole number")
    return int(text)


class Parser(argparse.ArgumentParser):
    """argparse that raises RequestError instead of printing usage and exiting."""

    def error(self, message):
        raise RequestError(message)

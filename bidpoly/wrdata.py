# ============================================================================
# wrdata.py  Tables that ngspice's wrdata writes
# ============================================================================

import math
from pathlib import Path

import numpy as np


def read(path, header, error, least=1, what="rows"):
    """Rows of a wrdata file under the given header, each a finite number,
    at least one, or two where least is 2 (what names them in the message).

    Every fault is raised as error with a one-line message naming the file.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as reason:
        raise error(f"{path}: cannot read ({reason.strerror})") from None
    if not lines:
        raise error(f"{path}: empty file")
    if lines[0].split() != list(header):
        raise error(f"{path}: header is not '{' '.join(header)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise error(f"{path}:{number}: {len(fields)} columns, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise error(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: not a finite number")
        rows.append(values)
    if not rows:
        raise error(f"{path}: no data rows")
    if least == 2 and len(rows) < 2:
        raise error(f"{path}: fewer than two {what}")
    return np.array(rows)

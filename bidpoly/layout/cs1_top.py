# ============================================================================
# cs1_top.py  Writes the cs1 layout GDS
# ============================================================================
#
# Run under KLayout so that the SG13_dev PCell library is loaded:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r bidpoly/layout/cs1_top.py -rd out=build/gds/cs1.gds

import os
import sys

import klayout.db as db

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from bidpoly import section as circuit
from bidpoly.layout import section
from bidpoly.layout.tech import DBU


def main(out):
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    drawn = section.draw(layout, circuit.CS1)
    shorts = drawn.canvas.shorts()
    if shorts:
        for layer, first, second in shorts:
            print(f"cs1_top: {first} and {second} touch on {layer}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out, db.SaveLayoutOptions())
    box = drawn.canvas.cell.bbox()
    print(f"cs1_top: wrote {out}, {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    return 0


out = globals().get("out") or "build/gds/cs1.gds"
status = main(out)
if status:
    sys.exit(status)

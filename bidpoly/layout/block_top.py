# ============================================================================
# block_top.py  Writes the GDS of a sized block
# ============================================================================
#
# Run under KLayout so that the SG13_dev PCell library is loaded:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \
#     klayout -zz -r bidpoly/layout/block_top.py -rd sizes=build/lf4/sizes.toml -rd out=build/lf4/lf4.gds

import os
import sys

import klayout.db as db

if __package__ in (None, ""):
    sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__)))))

from bidpoly import record
from bidpoly.layout import block as generator
from bidpoly.layout.floorplan import LayoutError
from bidpoly.layout.tech import DBU


def main(sizes, out):
    try:
        block = record.read(sizes)[0]
    except (OSError, record.RecordError) as error:
        print(f"block_top: {sizes}: {error}", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    try:
        drawn = generator.draw(layout, block)
    except LayoutError as error:
        print(f"block_top: {block.name}: {error}", file=sys.stderr)
        return 1
    shorts = drawn.canvas.shorts()
    for layer, first, second in shorts:
        print(f"block_top: {first} and {second} touch on {layer}", file=sys.stderr)
    if shorts:
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    layout.write(out, db.SaveLayoutOptions())
    box = drawn.canvas.cell.bbox()
    print(f"block_top: wrote {out}, {box.width() / 1000:.2f} x {box.height() / 1000:.2f} um")
    return 0


status = main(globals().get("sizes") or "build/lf4/sizes.toml", globals().get("out") or "build/lf4/lf4.gds")
if status:
    sys.exit(status)

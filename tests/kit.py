# ============================================================================
# kit.py  Typical-corner model lines of the kit for test decks
# ============================================================================

import os
from pathlib import Path

MODELS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"

# typical corner, as signoff writes it into a deck
HEADER = [
    f".lib {MODELS}/models/cornerMOSlv.lib mos_tt",
    f".lib {MODELS}/models/cornerMOShv.lib mos_tt",
    f".lib {MODELS}/models/cornerRES.lib res_typ",
    f".lib {MODELS}/models/cornerCAP.lib cap_typ",
    f".lib {MODELS}/models/cornerHBT.lib hbt_typ",
    f".lib {MODELS}/models/cornerDIO.lib dio_tt",
    ".temp 27",
    ".param vdd=3.3",
]

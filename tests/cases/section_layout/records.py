# ============================================================================
# records.py  Sizes records drawn by the section layout tests
# ============================================================================

from dataclasses import replace

from bidpoly import section as sec
from bidpoly.layout import section as layout


def past_a_row():
    """cs1 at 5 and 6 capacitor units per Z node, beside its own 4."""
    return (replace(sec.CS1, name="units5", cap_units=5),
            replace(sec.CS1, name="units6", cap_units=6))


def narrow():
    """The last lf4 section at C0 = 0.45 pF: two units per node, a half widened past
    its array and two npn rows."""
    return (sec.lf4_section("last", 0.7654, 0.45e-12, name="narrow_last"),)


def drawn():
    return layout.variants(layout.COMMITTED_SIZES) + past_a_row() + narrow()


def draw(folder, root, environment):
    """Run the variant writer under KLayout on the records of drawn(); returns the GDS path."""
    import os
    import subprocess
    from pathlib import Path

    env = dict(environment, PYTHONPATH=str(root),
               KLAYOUT_PATH=str(Path(environment["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout"))
    result = subprocess.run(["klayout", "-zz", "-r", "bidpoly/layout/sections_top.py",
                             "-rd", f"out={folder}", "-rd",
                             "records=tests.cases.section_layout.records:drawn"],
                            cwd=root, env=env, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise RuntimeError(f"sections_top failed: {result.stderr.strip()}")
    return Path(os.path.join(folder, "sections.gds"))

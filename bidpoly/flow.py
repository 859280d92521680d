# ============================================================================
# flow.py  Layout and sign-off commands of a block folder
# ============================================================================

import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

from . import record

ROOT = Path(__file__).resolve().parents[1]
KIT = "ihp-sg13g2"


class FlowError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise FlowError(message)


def sized_block(folder):
    """The block of a folder that the size command wrote."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FlowError(f"{folder} is not a folder")
    sizes = folder / "sizes.toml"
    if not sizes.is_file():
        raise FlowError(f"{folder} holds no sizes.toml, so it is not sized (bidpoly size writes it)")
    try:
        return record.read(sizes)[0]
    except record.RecordError as error:
        raise FlowError(f"{sizes}: {error}") from None


def kit_environment():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT).is_dir():
        raise FlowError(f"no {KIT} under PDK_ROOT ({root or 'not set'})")
    return dict(os.environ, PDK=KIT, KLAYOUT_PATH=str(Path(root) / KIT / "libs.tech" / "klayout"),
                PYTHONPATH=os.pathsep.join(filter(None, [str(ROOT), os.environ.get("PYTHONPATH")])))


# ----------------------------------------------------------------------------
# bidpoly layout FOLDER
# ----------------------------------------------------------------------------

def draw(folder, block):
    """GDS of the block into the folder, drawn by KLayout with the kit's PCells."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise FlowError("klayout is not on PATH")
    gds = Path(folder) / f"{block.name}.gds"
    environment = kit_environment()
    # the PCell library writes its modules to one fixed name in TMPDIR
    with tempfile.TemporaryDirectory() as scratch:
        environment["TMPDIR"] = scratch
        run = subprocess.run([klayout, "-zz", "-r", str(ROOT / "bidpoly" / "layout" / "block_top.py"),
                              "-rd", f"sizes={Path(folder) / 'sizes.toml'}", "-rd", f"out={gds}"],
                             env=environment, capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    if run.returncode != 0 or not gds.is_file():
        last = (run.stderr.strip().splitlines() or [f"exit {run.returncode}"])[-1]
        raise FlowError(f"the block generator failed: {last}")
    return gds


def layout_main(argv=None):
    from .layout import block as generator

    parser = Parser(prog="bidpoly layout", description="draw a sized block and check its symmetry")
    parser.add_argument("folder", help="block folder written by bidpoly size, such as build/lf4")
    try:
        arguments = parser.parse_args(argv)
        block = sized_block(arguments.folder)
        gds = draw(arguments.folder, block)
        lines, passed = generator.check_symmetry(gds, block)
    except FlowError as error:
        print(f"bidpoly layout: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines), flush=True)
    return 0 if passed else 1


# ----------------------------------------------------------------------------
# bidpoly signoff FOLDER
# ----------------------------------------------------------------------------

def decks(config):
    """File names of the decks that a configuration takes from $benches."""
    import tomllib

    try:
        benches = tomllib.loads(config.read_text()).get("bench", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise FlowError(f"{config}: {error}") from None
    return [Path(bench["deck"]).name for bench in benches if str(bench.get("deck", "")).startswith("$benches/")]


def signoff_main(argv=None):
    parser = Parser(prog="bidpoly signoff", description="sign off a drawn block with signoff run")
    parser.add_argument("folder", help="block folder written by bidpoly size and bidpoly layout")
    try:
        arguments = parser.parse_args(argv)
        block = sized_block(arguments.folder)
        config = ROOT / "signoff" / f"{block.name}.toml"
        if not config.is_file():
            raise FlowError(f"no sign-off configuration signoff/{block.name}.toml")
        if shutil.which("signoff") is None:
            raise FlowError("signoff is not on PATH")
        folder = Path(arguments.folder).resolve()
        if not (folder / f"{block.name}.gds").is_file():
            raise FlowError(f"{arguments.folder} holds no {block.name}.gds (bidpoly layout draws it)")
    except FlowError as error:
        print(f"bidpoly signoff: {error}", file=sys.stderr)
        return 2
    command = ["signoff", "run", str(config.relative_to(ROOT)), "-D", f"layout={folder}"]
    if (folder / f"{block.name}.spice").is_file():
        command += ["-D", f"netlist={folder / (block.name + '.spice')}"]
    # the size command writes the block's benches, the tuning cases' come from make lf4-cases
    missing = [deck for deck in decks(config) if not (folder / "benches" / deck).is_file()]
    if missing:
        print(f"bidpoly signoff: {arguments.folder}/benches has no {', '.join(missing)}, so the committed "
              "benches are run", flush=True)
    else:
        command += ["-D", f"benches={folder / 'benches'}"]
    print(f"bidpoly signoff: {' '.join(command)}", flush=True)
    run = subprocess.run(command, cwd=ROOT, env=dict(os.environ, PDK=KIT), stdout=subprocess.PIPE,
                         stderr=subprocess.STDOUT, text=True)
    lines = run.stdout.rstrip().splitlines()
    sys.stdout.write(run.stdout)
    if not lines or not lines[-1].startswith("SIGNOFF "):
        print(f"bidpoly signoff: signoff ended without a verdict (exit {run.returncode})", file=sys.stderr)
        return run.returncode or 1
    return run.returncode

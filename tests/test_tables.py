# ============================================================================
# test_tables.py  Tests of the device tables and their cache
# ============================================================================

import fcntl
import io
import json
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from pathlib import Path

import pytest

from bidpoly import tables
from bidpoly.tables import TablesError

ROOT = Path(__file__).resolve().parents[1]
KIT_ROOT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
MODELS = KIT_ROOT / "libs.tech" / "ngspice" / "models"

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# same structure as tables.SWEEP, a few points of each axis
SWEEP = {
    "frequency": 1e6,
    "npn": {"model": "npn13G2", "ic": [5e-6, 10e-6, 20e-6], "vce": [0.7, 1.0], "nx": [1, 2]},
    "nmos": {"model": "sg13_hv_nmos", "w": [2e-6, 4e-6], "l": [1e-6, 2e-6],
             "vgs": [0.9, 1.2], "vds": [0.6, 1.2]},
    "pmos": {"model": "sg13_hv_pmos", "w": [2e-6, 4e-6], "l": [1e-6, 2e-6],
             "vgs": [0.9, 1.2], "vds": [0.6, 1.2]},
}


@pytest.fixture(autouse=True)
def kit(monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("tables")
    return out, tables.build(["typ", "slow"], out=out, sweep=SWEEP, kit="ihp-sg13g2", progress=None)


@pytest.fixture
def counted(monkeypatch):
    calls = []
    original = tables.run_ngspice

    def counting(folder, deck, environment):
        calls.append(Path(folder).name)
        return original(folder, deck, environment)

    monkeypatch.setattr(tables, "run_ngspice", counting)
    return calls


def single_op(folder, body, names):
    """A plain operating point of its own, the printed values by name."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(KIT_ROOT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    lines = ["* single operating point", *body, ".control", "set num_threads = 1", "set numdgt = 12", "op"]
    lines += [f"print {name}" for name in names]
    lines += [".endc", ".end"]
    (folder / "op.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT_ROOT.parent)))
    values = {}
    for line in run.stdout.splitlines():
        match = re.fullmatch(r"(\S+) = (\S+)", line.strip())
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name.lower() not in values]
    assert not missing, f"the single op printed no {missing}"
    return {name: values[name.lower()] for name in names}


def corner_header(name):
    corner = tables.read_corners()[name]
    return tables.header(corner, MODELS)


# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

def test_corners_come_from_both_files():
    corners = tables.read_corners()
    assert list(corners)[:3] == ["typ", "slow", "fast"]
    assert {"slow_cold", "fast_hot_low", "tt_passives_bcs", "ff_passives_wcs"} <= set(corners)
    assert len(corners) == 11


def test_corner_maps_to_kit_sections():
    corners = tables.read_corners()
    assert dict(corners["slow"].sections()) == {
        "cornerMOSlv.lib": "mos_ss", "cornerMOShv.lib": "mos_ss", "cornerRES.lib": "res_wcs",
        "cornerCAP.lib": "cap_wcs", "cornerHBT.lib": "hbt_wcs", "cornerDIO.lib": "dio_ss"}
    # no hbt entry means typ
    assert dict(corners["tt_passives_bcs"].sections())["cornerHBT.lib"] == "hbt_typ"
    assert corners["fast"].temp == -40 and corners["fast"].vdd == 3.6


def test_corner_defined_twice_differently_is_refused(tmp_path):
    first, second = tmp_path / "a.toml", tmp_path / "b.toml"
    first.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n')
    second.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 3.3\ntemp = 28\n')
    with pytest.raises(TablesError, match="typ differs"):
        tables.read_corners((first, second))


def test_garbled_corner_is_refused(tmp_path):
    path = tmp_path / "a.toml"
    path.write_text('[[corner]]\nname = "typ"\nprocess = "tx"\nvdd = 3.3\ntemp = 27\n')
    with pytest.raises(TablesError, match="process 'tx'"):
        tables.read_corners((path,))
    path.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\nhbt = "worst"\n')
    with pytest.raises(TablesError, match="hbt = 'worst'"):
        tables.read_corners((path,))
    path.write_text('[[corner]\nname = "typ"\n')
    with pytest.raises(TablesError, match="a.toml"):
        tables.read_corners((path,))


def test_unknown_corner_is_refused(tmp_path):
    with pytest.raises(TablesError, match="unknown corner 'typical'"):
        tables.build(["typical"], out=tmp_path, sweep=SWEEP, progress=None)


# ----------------------------------------------------------------------------
# Table points against single operating points
# ----------------------------------------------------------------------------
# At 10 uA npn13G2 has nf = 1.018, RE = 28.5 ohm at Nx = 1 (gm RE about 1 %)
# and VER = 5.3 V (about 0.5 %), so gm sits near 0.96 Ic / VT. The band is
# 6 % below Ic / VT and never above it, since that would need an ideality
# below 1.

@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_npn_gm_at_10ua_is_ic_over_vt(built, corner):
    _, result = built
    point = result[corner].npn(10e-6, 1.0, 1)
    temperature = tables.read_corners()[corner].temp + 273.15
    vt = BOLTZMANN * temperature / CHARGE
    ratio = point["gm"] / (10e-6 / vt)
    assert 0.94 < ratio <= 1.0, f"gm = {ratio:.4f} Ic / VT"


def test_npn_point_matches_a_single_op(built, tmp_path):
    _, result = built
    point = result["typ"].npn(10e-6, 1.0, 1)
    step = 1e-4
    body = corner_header("typ")
    for name, vbe in (("lo", point["vbe"] - step), ("mid", point["vbe"]), ("hi", point["vbe"] + step)):
        body += [f"vb{name} b{name} 0 dc {vbe!r}", f"vc{name} c{name} 0 dc 1.0",
                 f"xq{name} c{name} b{name} 0 0 npn13G2 Nx=1"]
    names = ["i(vclo)", "i(vcmid)", "i(vchi)", "i(vbmid)", "@q.xqmid.qnpn13g2[beta]"]
    op = single_op(tmp_path, body, names)

    assert -op["i(vcmid)"] == pytest.approx(10e-6, rel=1e-3)
    assert op["@q.xqmid.qnpn13g2[beta]"] == pytest.approx(point["beta"], rel=2e-3)
    assert op["i(vcmid)"] / op["i(vbmid)"] == pytest.approx(point["beta"], rel=2e-3)

    # The table's gm is isothermal. The DC difference keeps self-heating, which
    # at 10 uW and RTH = 11 kK/W raises gm by under 1.2 % (0.07 / K times 0.11 K).
    gm = (op["i(vclo)"] - op["i(vchi)"]) / (2 * step)
    assert 1.0 < gm / point["gm"] < 1.012


@pytest.mark.parametrize("kind", ["nmos", "pmos"])
def test_mos_point_matches_a_single_op(built, tmp_path, kind):
    _, result = built
    point = result["typ"].mos(kind, 4e-6, 1e-6, 1.2, 1.2)
    sign = 1 if kind == "nmos" else -1
    model = SWEEP[kind]["model"]
    device = f"@n.xm1.n{model}"
    body = corner_header("typ") + [f"vg g 0 dc {sign * 1.2}", f"vd d 0 dc {sign * 1.2}",
                                   f"xm1 d g 0 0 {model} w=4e-6 l=1e-6 ng=1 m=1"]
    names = ["i(vd)"] + [f"{device}[{name}]" for name in
                         ("gm", "gds", "vth", "vdss", "cjd", "cgg", "cgsol", "cgdol", "cgd")]
    op = single_op(tmp_path, body, names)

    assert -sign * op["i(vd)"] == pytest.approx(point["id"], rel=1e-6)
    assert op[f"{device}[gm]"] == pytest.approx(point["gm"], rel=1e-4)
    assert op[f"{device}[gds]"] == pytest.approx(point["gds"], rel=1e-4)
    assert op[f"{device}[vth]"] == pytest.approx(point["vth"], abs=1e-6)
    assert op[f"{device}[vdss]"] == pytest.approx(point["vdsat"], abs=1e-6)
    assert op[f"{device}[cjd]"] == pytest.approx(point["cdb"], rel=1e-6)
    assert op[f"{device}[cgd]"] + op[f"{device}[cgdol]"] == pytest.approx(point["cgd"], rel=1e-3)

    # The sum matches the pmos Cgg exactly. For the nmos the table's Cgg is
    # 1.8 % above it, a part that the PSP operating point does not report.
    reported = op[f"{device}[cgg]"] + op[f"{device}[cgsol]"] + op[f"{device}[cgdol]"]
    assert reported * (1 - 1e-6) < point["cgg"] < 1.03 * reported


# ----------------------------------------------------------------------------
# Lookup
# ----------------------------------------------------------------------------

def test_lookup_on_a_grid_point_is_the_stored_value(built):
    _, result = built
    table = result["typ"]
    stored = table.data["npn"]["gm"][1, 1, 0]
    assert table.npn(10e-6, 1.0, 1)["gm"] == pytest.approx(stored, rel=1e-12)


def test_lookup_between_points_lies_between_them(built):
    _, result = built
    table = result["typ"]
    low, high = table.npn(10e-6, 0.7, 2), table.npn(20e-6, 0.7, 2)
    middle = table.npn(math.sqrt(200) * 1e-6, 0.7, 2)
    for name in ("gm", "vbe", "cbe"):
        assert min(low[name], high[name]) < middle[name] < max(low[name], high[name]), name
    # gm is interpolated in log-log, so it follows Ic here to within the degeneration
    assert middle["gm"] / low["gm"] == pytest.approx(math.sqrt(2), rel=0.01)

    narrow, wide = table.mos("nmos", 2e-6, 1e-6, 0.9, 0.6), table.mos("nmos", 4e-6, 1e-6, 0.9, 0.6)
    mid = table.mos("nmos", 3e-6, 1e-6, 0.9, 0.6)
    assert narrow["id"] < mid["id"] < wide["id"]


def test_lookup_just_past_each_limit_is_refused(built):
    _, result = built
    table = result["typ"]
    table.npn(20e-6, 1.0, 2)
    table.npn(5e-6, 0.7, 1)
    with pytest.raises(TablesError, match="npn Ic"):
        table.npn(20.01e-6, 1.0, 2)
    with pytest.raises(TablesError, match="npn Ic"):
        table.npn(4.99e-6, 1.0, 2)
    with pytest.raises(TablesError, match="npn Vce"):
        table.npn(10e-6, 1.001, 2)
    with pytest.raises(TablesError, match="npn Vce"):
        table.npn(10e-6, 0.699, 2)
    with pytest.raises(TablesError, match="Nx = 3"):
        table.npn(10e-6, 1.0, 3)
    table.mos("pmos", 4e-6, 2e-6, 1.2, 1.2)
    with pytest.raises(TablesError, match="pmos W"):
        table.mos("pmos", 4.01e-6, 2e-6, 1.2, 1.2)
    with pytest.raises(TablesError, match="pmos L"):
        table.mos("pmos", 4e-6, 0.99e-6, 1.2, 1.2)
    with pytest.raises(TablesError, match="pmos Vgs"):
        table.mos("pmos", 4e-6, 2e-6, 1.21, 1.2)
    with pytest.raises(TablesError, match="pmos Vds"):
        table.mos("pmos", 4e-6, 2e-6, 1.2, 0.59)
    with pytest.raises(TablesError, match="no MOS kind"):
        table.mos("nfet", 4e-6, 2e-6, 1.2, 1.2)


# ----------------------------------------------------------------------------
# Cache
# ----------------------------------------------------------------------------

def copy_of(built, tmp_path):
    out, _ = built
    target = tmp_path / "tables"
    shutil.copytree(out, target, ignore=shutil.ignore_patterns("runs"))
    return target


def test_good_cache_makes_no_ngspice_call(built, tmp_path, counted):
    out = copy_of(built, tmp_path)
    again = tables.build(["typ", "slow"], out=out, sweep=SWEEP, progress=None)
    assert counted == []
    assert again["typ"].npn(10e-6, 1.0, 1) == built[1]["typ"].npn(10e-6, 1.0, 1)


def damage_checksum(path):
    document = json.loads(path.read_text())
    document["data"]["npn"]["gm"][0][0][0] *= 1.01
    path.write_text(json.dumps(document))


def damage_truncate(path):
    text = path.read_text()
    path.write_text(text[:len(text) // 2])


def damage_key(path):
    document = json.loads(path.read_text())
    document["key"]["kit"] = "another release"
    path.write_text(json.dumps(document))


def damage_data(path):
    document = json.loads(path.read_text())
    del document["data"]
    path.write_text(json.dumps(document))


def test_stale_cache_is_rebuilt(built, tmp_path, counted):
    out = copy_of(built, tmp_path)
    damage_key(out / "typ.json")
    again = tables.build(["typ", "slow"], out=out, sweep=SWEEP, progress=None)
    assert sorted(counted) == ["typ_nmos", "typ_npn", "typ_pmos"]
    assert again["typ"].npn(5e-6, 0.7, 1) == built[1]["typ"].npn(5e-6, 0.7, 1)

    counted.clear()
    tables.build(["typ", "slow"], out=out, sweep=SWEEP, progress=None)
    assert counted == []


@pytest.mark.parametrize("damage, reason", [
    (damage_truncate, "not whole JSON"),
    (damage_checksum, "checksum does not match its data"),
    (damage_data,     "no data"),
])
def test_damaged_cache_is_refused(built, tmp_path, counted, damage, reason):
    out = copy_of(built, tmp_path)
    path = out / "typ.json"
    damage(path)
    text = path.read_text()
    with pytest.raises(TablesError) as raised:
        tables.build(["typ", "slow"], out=out, sweep=SWEEP, progress=None)
    assert str(raised.value) == f"{path}: damaged table ({reason}); delete it to rebuild"
    assert counted == []
    assert path.read_text() == text


def test_changed_sweep_is_rebuilt(built, tmp_path, counted):
    out = copy_of(built, tmp_path)
    changed = json.loads(json.dumps(SWEEP))
    changed["npn"]["vce"] = [0.7, 1.2]
    tables.build(["typ"], out=out, sweep=changed, progress=None)
    assert sorted(counted) == ["typ_nmos", "typ_npn", "typ_pmos"]


# ----------------------------------------------------------------------------
# Builds at the same time
# ----------------------------------------------------------------------------

def test_build_waits_for_a_held_lock_and_reuses_the_table(built, tmp_path, counted):
    out = copy_of(built, tmp_path)
    path = out / "typ.json"
    text = path.read_text()
    path.unlink()
    progress = io.StringIO()
    result = {}

    with open(out / "typ.lock", "a") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        waiting = threading.Thread(target=lambda: result.update(
            tables.build(["typ", "slow"], out=out, sweep=SWEEP, progress=progress)))
        waiting.start()
        deadline = time.monotonic() + 30
        while "waiting for another build" not in progress.getvalue():
            assert waiting.is_alive() and time.monotonic() < deadline, progress.getvalue()
            time.sleep(0.05)
        path.write_text(text)
    waiting.join(timeout=30)

    assert not waiting.is_alive()
    assert counted == []
    assert re.search(r"typ +cached", progress.getvalue())
    assert result["typ"].npn(5e-6, 0.7, 1) == built[1]["typ"].npn(5e-6, 0.7, 1)


def test_two_builds_of_one_corner_end_with_one_table(tmp_path, counted):
    out = tmp_path / "out"
    variables = dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "bidpoly.tables", "--out", str(out), "--corners", "typ"]
    runs = [subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                             env=variables, cwd=ROOT) for _ in range(2)]
    outputs = [run.communicate(timeout=300) for run in runs]

    assert [run.returncode for run in runs] == [0, 0], outputs
    built_by = [stderr for _, stderr in outputs if re.search(r"typ +built \(npn", stderr)]
    cached_by = [stderr for _, stderr in outputs if re.search(r"typ +cached", stderr)]
    assert len(built_by) == 1 and len(cached_by) == 1, outputs
    assert "waiting for another build" in cached_by[0]
    assert [stdout for stdout, _ in outputs] == [f"{out / 'typ.json'}\n"] * 2

    assert sorted(path.name for path in out.iterdir()) == ["runs", "typ.json", "typ.lock"]
    again = tables.build(["typ"], out=out, progress=None)
    assert counted == []
    assert again["typ"].npn(10e-6, 1.0, 1)["gm"] > 0


# ----------------------------------------------------------------------------
# Worker count
# ----------------------------------------------------------------------------

def test_default_jobs_follow_the_affinity(monkeypatch):
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {0, 2, 5}, raising=False)
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    assert tables.default_jobs() == 3
    monkeypatch.delattr(os, "sched_getaffinity")
    assert tables.default_jobs() == 64
    monkeypatch.setattr(os, "cpu_count", lambda: None)
    assert tables.default_jobs() == 1


def test_build_runs_as_many_threads_as_the_affinity(tmp_path, monkeypatch):
    sizes = []

    class Pool(tables.concurrent.futures.ThreadPoolExecutor):
        def __init__(self, max_workers):
            sizes.append(max_workers)
            super().__init__(max_workers=max_workers)

    monkeypatch.setattr(tables.concurrent.futures, "ThreadPoolExecutor", Pool)
    monkeypatch.setattr(os, "sched_getaffinity", lambda pid: {3, 4}, raising=False)
    monkeypatch.setattr(os, "cpu_count", lambda: 64)
    tables.build(["typ"], out=tmp_path / "out", sweep=SWEEP, progress=None)
    assert sizes == [2]


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

def cli(tmp_path, *arguments, **environment):
    variables = dict(os.environ, PDK="ihp-sg13g2", PYTHONPATH=str(ROOT))
    variables.update(environment)
    return subprocess.run([sys.executable, "-m", "bidpoly.tables", "--out", str(tmp_path / "out"), *arguments],
                          capture_output=True, text=True, env=variables, timeout=120, cwd=ROOT)


def one_line_error(run, text):
    assert run.returncode == 1
    lines = run.stderr.splitlines()
    assert len(lines) == 1, run.stderr
    assert lines[0].startswith("tables: ") and text in lines[0], lines[0]


def test_missing_ngspice_fails_with_one_line(tmp_path, monkeypatch):
    empty = tmp_path / "bin"
    empty.mkdir()
    one_line_error(cli(tmp_path, "--corners", "typ", PATH=str(empty)), "ngspice is not on PATH")
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(TablesError, match="ngspice is not on PATH"):
        tables.build(["typ"], out=tmp_path / "api", sweep=SWEEP, progress=None)


def test_missing_kit_fails_with_one_line(tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    one_line_error(cli(tmp_path, PDK_ROOT=str(empty)), f"kit ihp-sg13g2 not found under PDK_ROOT={empty}")


def test_unset_pdk_root_fails_with_one_line(tmp_path):
    one_line_error(cli(tmp_path, PDK_ROOT=""), "PDK_ROOT is not set")


def test_kit_without_release_heading_fails(tmp_path, monkeypatch):
    models = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerHBT.lib").write_text("* empty\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    with pytest.raises(TablesError, match="no readable CHANGELOG.md"):
        tables.build(["typ"], out=tmp_path / "out", sweep=SWEEP, progress=None)
    (models.parents[2] / "CHANGELOG.md").write_text("# Changelog\n\nnothing released\n")
    with pytest.raises(TablesError, match="no release heading"):
        tables.build(["typ"], out=tmp_path / "out", sweep=SWEEP, progress=None)


def test_kit_nokit_is_refused(tmp_path):
    one_line_error(cli(tmp_path, PDK="nokit"), "kit 'nokit' is not supported")
    with pytest.raises(TablesError, match="'nokit'"):
        tables.build(["typ"], out=tmp_path / "api", sweep=SWEEP, kit="nokit", progress=None)


def test_unknown_corner_fails_with_one_line(tmp_path):
    one_line_error(cli(tmp_path, "--corners", "typ,hot"), "unknown corner 'hot'")


def test_truncated_table_fails_with_one_line(built, tmp_path):
    source, _ = built
    path = tmp_path / "out" / "typ.json"
    path.parent.mkdir()
    text = (source / "typ.json").read_text()
    path.write_text(text[:len(text) // 2])
    one_line_error(cli(tmp_path, "--corners", "typ"), f"{path}: damaged table (not whole JSON); delete it to rebuild")
    assert path.read_text() == text[:len(text) // 2]


def fake_ngspice(folder, script):
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(0o755)
    return folder


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: no such model' ; exit 1\n", "ngspice exited with 1"),
    ("exit 0\n", "ngspice wrote no op.raw"),
    ("printf 'Title: x\\nNo. Variables: 2\\nNo. Points: 1\\nVariables:\\n\\t0\\tv(a)\\tvoltage\\n"
     "Values:\\n 0\\t1.0\\n' > op.raw ; cp op.raw ac.raw\n", "cannot read op.raw"),
    ("printf 'Title: x\\nFlags: real\\nNo. Variables: 1\\nNo. Points: 1\\nVariables:\\n\\t0\\tv(a)\\tvoltage\\n"
     "Values:\\n 0\\t1.0\\n' > op.raw ; sed 's/real/complex/; s/1.0$/1.0,0.0/' op.raw > ac.raw\n",
     "no value for"),
])
def test_failed_or_unreadable_run_is_an_error(tmp_path, monkeypatch, script, message):
    folder = fake_ngspice(tmp_path / "bin", script)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(TablesError, match=message):
        tables.build(["typ"], out=tmp_path / "out", sweep=SWEEP, jobs=1, progress=None)
    assert not (tmp_path / "out" / "typ.json").exists()


# ----------------------------------------------------------------------------
# Look-up against a blend worked in the test
# ----------------------------------------------------------------------------

def test_mos_lookup_against_the_grid_and_a_hand_blend(built):
    """At a grid point the look-up is the table's own value, per width times
    W for an extensive quantity; half way along Vds a linear quantity is the
    mean of its two neighbours and a growing one their geometric mean."""
    _, found = built
    table = found["typ"]
    grid = table.sweep["nmos"]
    w, l = grid["w"][-1], grid["l"][0]
    at = table.mos("nmos", w, l, grid["vgs"][1], grid["vds"][0])
    data = table.data["nmos"]
    index = (len(grid["w"]) - 1, 0, 1, 0)
    assert at["gm"] == pytest.approx(data["gm"][index], rel=1e-12)
    assert at["cgg"] == pytest.approx(data["cgg"][index], rel=1e-12)

    vds = (grid["vds"][0] + grid["vds"][1]) / 2
    middle = table.mos("nmos", w, l, grid["vgs"][1], vds)
    near, far = data["vth"][index], data["vth"][index[:3] + (1,)]
    assert middle["vth"] == pytest.approx((near + far) / 2, rel=1e-12)
    near, far = data["gm"][index], data["gm"][index[:3] + (1,)]
    assert middle["gm"] == pytest.approx((near * far) ** 0.5, rel=1e-12)

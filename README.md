# bidpoly

bidpoly sizes, lays out and signs off tunable complex (polyphase) IF filters
on IHP SG13G2. The filters are current-mode leapfrog ladders of
current-differencing transconductance cells: npn13G2 differential pairs with
split tails and emitter degeneration, sg13_hv bias mirrors and PMOS loads, and
cap_cmim integrating capacitors. The first block is cs1, one first-order
complex section, built from a sizes record into a schematic and a layout
that passes the kit's DRC and LVS and is simulated after extraction.

## 1. Fresh machine

The two commands below are run from the repository root. The first installs
the package with its `bidpoly` command, sizes lf4 for least area (writing
build/lf4), draws its layout and signs it off on the extraction, with the
committed lf4 views, which signoff holds equal to what the size command
wrote. Only a last line of SIGNOFF PASS is signed off. The second installs
what the package and its tests import and runs the tests.

    python3 -m pip install -e . && bidpoly size --order 4 --proto butterworth --fc 50MHz --bw 22MHz --irr 35dB --minimise area && bidpoly layout build/lf4 && bidpoly signoff build/lf4
    python3 -m pip install numpy sympy jinja2 matplotlib klayout pytest && python3 -m pip install -e . && make test

The editable install builds the package with setuptools, the build backend
that pyproject.toml names, which pip fetches for the build. `python3 -m
bidpoly` is the same program as `bidpoly`. `make cs1` builds and signs off
the first section, cs1.

The sized block is tuned and simulated by two more commands. `bidpoly tune`
solves the model of the block for the IBA and IBB of a request and writes
them into a case file (doc/tune.rst), and `bidpoly bench` runs the block's
testbenches through `signoff sim` and writes a table of every figure and the
datasheet plots into build/lf4/bench (doc/bench.rst).

    bidpoly tune cases/wide_if.toml --fc 57.3MHz --bw 22.4MHz
    bidpoly tune cases/low_if.toml --fc 35.4MHz --bw 26.1MHz
    bidpoly bench build/lf4 --corners typ,fast,slow --mc 40 --seed 7

`bidpoly layout build/lf4` draws the block from the size command's record
into build/lf4/lf4.gds and runs the I/Q symmetry check on it, and `bidpoly
signoff build/lf4` runs `signoff run signoff/lf4.toml` on that layout and
ends with signoff's last line (doc/layout.rst, doc/lf4.rst).

CI runs `bash .ci/run`, which installs what it uses, runs the tests, builds
every view and layout from source (the size command and the lf4 block among
them), checks the primitive and section variant cells (DRC, LVS,
common-mode loop margins after extraction, symmetry, area model, parasitic
balance), runs the whole sign-off of cs1 and of the extracted lf4 with their
planted faults, prints the sizing report's predictions beside the lf4
figures, the time of each group and signoff/pending.

## 2. Tools

The project needs the tools below on PATH, with the IHP SG13G2 PDK under
$PDK_ROOT. PDK must be ihp-sg13g2, which the Makefile sets.

| Tool | Used for |
|---|---|
| signoff | sign-off: DRC, LVS, extraction, corner and mismatch runs of the testbenches |
| ngspice 45 | testbenches and tests |
| xschem 3.4 | schematic and the netlist that LVS compares |
| KLayout 0.30 | layout generators (klayout.db with the kit's SG13_dev PCells) |
| Python 3.11 | the bidpoly package (numpy, sympy, jinja2, matplotlib for the plots of bidpoly bench, klayout; pytest for the tests; setuptools to install it) |

signoff is the project's sign-off. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in signoff/pending, which holds every figure not yet met and every
part not yet built.

## 3. Layout of the repository

The folders below hold the project.

| Folder | Contents |
|---|---|
| bidpoly/ | the Python package: leapfrog synthesis and mapping, device tables (`make tables`) and the non-ideal model, least-area sizing (`bidpoly size`), tuning (`bidpoly tune`) and testbench runs with their plots (`bidpoly bench`), mismatch and loop models, sizes record and circuit with its loop compensation, schematic, bench and datasheet writers, IRR, balance, loop-gain and settling measurement |
| bidpoly/layout/ | layout primitives, the section generator (floorplan, routing, drawing), the lf4 block generator, the area model and the symmetry check |
| bidpoly/templates/ | Jinja2 testbench templates |
| views/cs1/, views/lf4/ | committed schematics and netlists of cs1 and lf4, lf4's sizes record and sizing report (generated) |
| views/prims/, views/sections/ | netlists of the primitive and section variant test cells (generated) |
| benches/cs1/, benches/lf4/, benches/sections/ | committed testbenches of cs1, lf4 and the section variant cells (generated); bench_*.py time the generators |
| mk/ | make rules of the test cells |
| cases/ | tuning cases of lf4, written by `bidpoly tune` |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | pytest tests, with tests/cases, tests/fixtures and the planted faults in tests/faults |
| doc/ | datasheets, the design review table and notes |

Build output goes to build/ and is never committed.

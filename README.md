# bidpoly

bidpoly sizes, lays out and signs off tunable complex (polyphase) IF filters
on IHP SG13G2. The filters are current-mode leapfrog ladders of
current-differencing transconductance cells: npn13G2 differential pairs with
split tails and emitter degeneration, sg13_hv bias mirrors and PMOS loads, and
cap_cmim integrating capacitors. The first block is cs1, one first-order
complex section, built from a sizes record into a schematic and a layout
that passes the kit's DRC and LVS and is simulated after extraction.

## 1. Fresh machine

The two commands below are run from the repository root. The first builds
cs1 (schematic, netlist, testbenches and layout) and runs its sign-off. The
second installs what the package and its tests import and runs the tests.
Both run the package from the repository root.

    make cs1
    python3 -m pip install numpy sympy jinja2 klayout pytest && make test

CI runs `bash .ci/run`, which installs what it uses, runs the tests, builds
every view and layout from source, checks the primitive and section variant
cells (DRC, LVS, common-mode loop margins after extraction, symmetry, area
model, parasitic balance), runs the whole sign-off of cs1 with its planted
faults and prints signoff/pending.

## 2. Tools

The project needs the tools below on PATH, with the IHP SG13G2 PDK under
$PDK_ROOT. PDK must be ihp-sg13g2, which the Makefile sets.

| Tool | Used for |
|---|---|
| signoff | sign-off: DRC, LVS, extraction, corner and mismatch runs of the testbenches |
| ngspice 45 | testbenches and tests |
| xschem 3.4 | schematic and the netlist that LVS compares |
| KLayout 0.30 | layout generators (klayout.db with the kit's SG13_dev PCells) |
| Python 3.11 | the bidpoly package (numpy, sympy, jinja2, klayout; pytest for the tests) |

signoff is the project's sign-off. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in signoff/pending, which holds every figure not yet met and every
part not yet built.

## 3. Layout of the repository

The folders below hold the project.

| Folder | Contents |
|---|---|
| bidpoly/ | the Python package: leapfrog synthesis and mapping (`python3 -m bidpoly size`), device tables (`make tables`) and the non-ideal model, sizes record and circuit with its loop compensation, schematic, bench and datasheet writers, IRR, balance, loop-gain and settling measurement |
| bidpoly/layout/ | layout primitives, the section generator, its area model and the symmetry check |
| bidpoly/templates/ | Jinja2 testbench templates |
| views/cs1/ | committed schematic and netlist of cs1 (generated) |
| views/prims/, views/sections/ | netlists of the primitive and section variant test cells (generated) |
| benches/cs1/, benches/sections/ | committed testbenches of cs1 and of the section variant cells (generated) |
| mk/ | make rules of the test cells |
| signoff/ | sign-off configurations, locked limits and the pending list |
| tests/ | pytest tests, with tests/cases, tests/fixtures and the planted faults in tests/faults |
| doc/ | datasheets, the design review table and notes |

Build output goes to build/ and is never committed.

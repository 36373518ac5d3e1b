# Laptick — wide-range charge-pump PLL clock multiplier

A 50 MHz-reference charge-pump PLL for microcontroller dies, ported from the 0.65 um, 5 V design
in `docs/references/000_*.txt` to two open kits: **SKY130** (1.8 V) and **IHP SG13G2** (1.2 V).
One generic topology (`netlist/cells/*.sp`) is turned into each kit's SPICE by the per-kit tables
in `kits/`; the hand analysis (`analysis/pll.tcl`) sizes the loop filter and trims; benches write
measured figures that `check/check.tcl` holds against the fixed specification `spec/spec.tcl`.

## Set-up: the two commands

```
make          # main job: tools check, every bench at tt/ss/ff for KIT=sky130, the checker's table
make test     # CI short form for both kits; ends with "N passed, N failed"
```

`.ci/run` calls `make test`. `make help` lists every step (`KIT=sg13g2` for the other kit,
`MODE=full` or `make full` for the full forms of the benches).

## What is met: the unmet list and the committed results

`make unmet` prints ONE list of everything the brief asks for that is not built, not measured,
stale or failing: each spec row (the brief's nine of `spec/brief.tcl` and the design rows of
`spec/spec.tcl`) x kit x corner (tt, ss, ff) x view (schematic, extracted), each brief cell x
kit x DRC/LVS/extraction, each planted fault x kit, one line each:

```
UNMET <kit> <corner> <view> <row|cell|fault> best=<figure|none> limit=<limit> attempts=<n> <state>
N unmet
```

A figure counts only when it is measured in this run (`build/`) or read from a fresh committed
result (`results/<kit>/<corner>/<view>/<bench>.meas`); every result carries a header with the
hash of the inputs that made it (bench deck, the netlist cells it uses, kit table, hand analysis,
runner, the benches it uses, simulator version; for the extracted view the layout and extraction
scripts too: `check/prov.tcl`). A result whose inputs changed since is `stale`: its items are
listed. `spec/unmet.tcl` holds the items expected unmet, each with its best figure and its
recorded attempts; `make test` ends with the list and fails on an unmet item that file does not
list, on an item it lists that is met, and on a figure of this run that differs from the
committed result of the same inputs (`check/unmet.tcl -check 1`). `make results` keeps the
fresh results of a run under `results/` (commit them), `make datasheet` writes
`docs/datasheet-<kit>.md` from them, `make release TAG=..` tags only while every unmet item is
one proven out of reach. With nothing built and no results (as `tests/unmet_cases.tcl` runs
it) every item is listed: 268 row lines, 66 cell lines and 14 fault lines; a fresh clone has
the committed results, so its list holds only what those do not meet.

`make` runs every bench of KIT at tt/ss/ff, the closed loop included, and ends with the
checker's table; it fails honestly on any row that is missing or out of its limit. The closed
loop (`bench/pll_lock.spice`: the whole PLL, about 560 transistors and 3000 equations, 0.7 us
at 10 ps steps) takes 20 to 70 minutes per corner on this machine (SKY130 tt 28 min with five
other simulations running), so `make` takes hours; `make -j6` runs the corners side by side.

## Corners and gates

Every figure is measured at the spec's three corners (`spec(corner,*)` in `spec/spec.tcl`):

| corner | devices | R and C | temperature | supply |
|---|---|---|---|---|
| tt | typical | typical | 27 C | nominal (1.8 V, 1.2 V) |
| ss | slow | high | 125 C | -10 % |
| ff | fast | low | -40 C | +10 % |

Each kit table loads them through one corner deck (`kit(corner_deck)`, the kit's own model
files under `$PDK_ROOT`): SKY130 pairs `parameters_fet_ss` with `parameters_res_high` and
`parameters_cap_high` (the kit's own `ss` section loads nominal R and C), SG13G2 `mos_ss` with
`res_wcs` and `cap_wcs`. `tests/corner_cases.tcl` holds every kit's corners against the table:
temperature and supply from the record, the sections by what they load (`bench/corner_char`:
MOS drive, resistance and capacitance at 27 C and nominal supply against tt's), and planted kit
tables (SKY130 ss with nominal R/C, among others) must fail. `docs/porting.md` says which
corner is the worst case for which figure.

Every gate has a case just past its limit: `tests/gate_cases.tcl` generates from the spec, for
every row, kit, measured value and side, a checker case 1e-3 past the limit (must fail), at it
and 1e-3 inside (must pass), commits them as `tests/cases/gates.txt`, and checks that small
mutants of the checker's judge are caught; the layout faults (`signoff/faults/table.tcl`) hold
a metal1 block one grid step inside the spacing rule, a device one generator grid step past the
LVS tolerance and a one-grid-step slit through a guard ring, each beside a control just inside
that must pass; `tests/unmet_cases.tcl` holds an unmet item 1e-3 past its limit and a stale result.

## Fresh machine

The tools and kits come with the machine image (`chip` kind): ngspice, magic, netgen, klayout,
xschem, tclsh and `$PDK_ROOT` holding `sky130A` and `ihp-sg13g2`; `make tools` (run first by
`make` and `make test`) names whatever is missing. SG13G2 sign-off runs the kit's own
`run_drc.py`/`run_lvs.py` with `$PYTHON_EXE` (the image's Python with the klayout module).
The one Debian package the image does not carry, gnuplot-nox (the plots), is installed by
`make deps` (`apt-get update` and `apt-get install`, only when it is missing; `sudo` where not
root), which `make`, `make test` and `.ci/run` run first: a fresh machine needs nothing beyond
the two commands above. Nothing else is downloaded; the kits are referenced in place through
`$PDK_ROOT`.

## Layout of the repository

| folder | what |
|---|---|
| `kits/` | per-kit tables: supply, device names and formats, units, corners, mismatch, sizes, design inputs |
| `netlist/` | the one topology (`cells/*.sp`, one cell a file) and its generator `gen.tcl` |
| `analysis/` | hand analysis in Tcl (`tclsh analysis/pll.tcl [kit]`) |
| `bench/` | ngspice benches, one a file, and the runner `run.tcl` |
| `spec/` | the specification table |
| `check/` | the checker |
| `layout/<kit>/` | Magic Tcl cell scripts |
| `signoff/` | DRC, LVS, extraction and planted-fault scripts |
| `docs/` | references, porting record, milestone notes, generated datasheets |
| `tests/` | the CI runner, test list and `cases/` (inputs the project wrote) |
| `build/` | everything generated (git-ignored) |

## CI budget and measured run time of `make test`

`make test` must end within 60 minutes on 2 cores. Measured on 2026-12-17 (issue 13, commit
5c88ec6) with `bash .ci/run` on fresh clones, `../shared` beside each, an empty HOME, on an
8-core machine whose image lacked gnuplot (the first run installed it, the others found it):

| run | JOBS | cores | beside it | result | wall (s) | CPU (s) |
|---|---|---|---|---|---|---|
| alone | 2 | 2 (`taskset -c 0,1`) | nothing | 22 passed, 0 failed | 2455 | 4600 |
| 3 runs side by side | 2 | 2 each (0,1 / 2,3 / 4,5) | the JOBS=4 run | 22 passed, 0 failed (each) | 4118 / 4164 / 4194 | 7858 / 7956 / 8007 |
| side by side | 4 | 2 (6,7) | the three above | 22 passed, 0 failed | 4222 | 8088 |
| 3 runs side by side | 8, 8 and 4 | all 8, unpinned | each other, then the two below | 22 passed, 0 failed (each) | 4516 / 4563 / 4530 | 7201 / 7260 / 7447 |
| 2 runs side by side (started 21 min later) | 8 and 4 | all 8, unpinned | the three above | 22 passed, 0 failed (each) | 3919 / 3919 | 7824 / 7531 |

Alone on two cores the run takes 41 minutes: inside the budget. With all eight cores busy the
same work costs 1.7x the CPU time (the simulations share the memory system; one bench, the
SKY130 ff duty transient, took 293 s alone and 958 s in the full machine), so four or five CI
runs side by side on one machine take 65 to 76 minutes each: a CI host runs one at a time.
The unmet list at the end of every run held 160 items and agreed with `spec/unmet.tcl` (22 entries) and
the committed results. No test writes, or reads while it is written, a file of another: every
one that draws or reads `build/<kit>/layout` runs in one chain per kit (`tests/tests.tcl`),
the shared netlists and cells are built once before the tests start (`tests/run.tcl`), and
each bench has its own run folder; the ten runs above (four with 2 jobs, three with 4, three
with 8), all green, prove it.

It runs, for both kits: the front-end and VCO benches at tt/ss/ff (short forms), the
charge-balance SPO at tt/ss/ff and its Monte Carlo at tt, the cell sign-off (DRC, LVS, extraction of every leaf
cell), the whole PLL's sign-off (`make signoff-pll`: fill, full DRC with density, LVS,
extraction, guard rings), every planted netlist and layout fault that needs no closed loop
(whole-PLL layout faults included: `make faults-pll-layout`), the toolchain
confirmation, the hand analysis, the checker's, gates', corners', spec's and unmet list's own
cases, and ends with the unmet list. The closed loop is not in it: one locked transient of the
whole PLL takes 12 to 25 minutes on one core (SKY130 tt 811 s, SG13G2 tt/ss/ff 1014/713/1241 s,
ten runs side by side on eight cores) and four would run per kit: the budget cannot hold it
beside the rest. `make KIT=<kit> pll` and `make KIT=<kit> faults-pll` run it; `make results`
keeps its figures under `results/` with their provenance, and CI reads them from there while
they are fresh.

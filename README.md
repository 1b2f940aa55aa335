# guard-window

guard-window is a SKY130 standard-cell library of timing-error detection (TED) latches for
sky130_fd_sc_hd pipelines that run adaptive-voltage scaling, and the study that picks one
detector. Every cell is drawn here in Magic Tcl on a 2.72 um hd row frame, from
sky130_fd_pr devices made by magic::gencell. No kit layout is copied.

## Cells

| cell | function | sites | area | state |
|---|---|---|---|---|
| gw_tdp5_1 | five long-channel inverters (L 0.30 um) into an XNOR: Y pulses high on each edge of A | 19 | 23.77 um2 | drawn, and drc, abutment, lvs, lef, original, pex, rebuilt, yield pass |
| gw_dor4_1 | footed domino OR4 with a full keeper: X = CLK & (A \| B \| C \| D), evaluating while CLK is high; dynamic node DYN | 8 | 10.01 um2 | drawn, and drc, abutment, lvs, lef, original, pex, rebuilt, logic, yield pass |
| gw_tdtb_1 | Q: positive level-sensitive latch. ERROR: set by a D change while CLK is high, held until the next rising CLK edge; dynamic node K, pulse P | | | schematic and Verilog model only, layout not drawn (signoff/pending) |
| gw_ditd_1 | the second detector | | | not built (signoff/pending) |

Beside the kit: sky130_fd_sc_hd__or4_1, of gw_dor4_1's function, is 6 sites (7.51 um2). No hd
cell has gw_tdp5_1's function, and sky130_fd_sc_hd__xnor2_1 alone is 7 sites (8.76 um2). The
areas are signoff's CELL.area_um2 from `signoff run signoff/guard_window.toml` at 7e9d213, and
the sites the LEF's SIZE. The cells were 24 and 12 sites before neighbouring devices shared
their diffusion.

Each cell has its folder cells/CELL/: CELL.tcl (layout source), CELL.cdl (hand-written
schematic, hd port order), CELL.v (Verilog model), CELL.lef (generated, committed copy).
layout/gw_layout.tcl holds the frame and drawing procs. yield/rules.tsv is the yield-rule table,
and yield/check.tcl proves every built cell against it (doc/yield.rst).

## Bench figures

`make benches` runs the decks of benches/ on the netlists that `signoff extract` writes, at
tt_025C_1v80 and ss_100C_1v60. These figures are from that run at 7e9d213.

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| gw_dor4_1 CLK to X rise, 3.4 fF, 0.0531 ns input slew | 202 ps | 336 ps |
| sky130_fd_sc_hd__or4_1 A to X rise in the same deck | 87.6 ps | 127.7 ps |
| gw_dor4_1 A capacitance over or4_1's, charge over swing | 0.979 | 0.996 |
| gw_dor4_1 input level on all four inputs that lifts X past VDD/2 | 0.98 V | 0.95 V |
| gw_dor4_1 hold with the clock stopped, lesser of the two starts, capped at 10 ms | 10000 us | 10000 us |
| gw_tdp5_1 pulse after a rising and a falling A, 5 fF on Y | 558, 451 ps | 882, 710 ps |
| gw_tdp5_1 pulse peak after a falling A | 1.761 V | 1.580 V |

gw_dor4_1's rise misses its target of 1.4 times or4_1's, and signoff/pending gives the reason.

## Yield rules

`make yield` runs yield/check.tcl on every built cell and prints one report a cell, and
`make test` runs it beside signoff. A landing is doubled when it holds two or more cuts, and
single when a second cut does not fit (doc/yield.rst). With `make yield` at 7e9d213 both cells
pass, and `/usr/bin/time magic -dnull -noconsole -norcfile yield/check.tcl CELL` gives the
time, of which Magic's start takes 0.13 s.

| cell | doubled landings | single landings | checker time |
|---|---|---|---|
| gw_tdp5_1 | 22 | 38 | 0.3 s |
| gw_dor4_1 | 4 | 24 | 0.8 s |

## Set-up

Two commands, from the project's root:

    make          # builds every view of every cell under build/ (GDS, .mag, LEF)
    make test     # builds, signs off with signoff, runs the yield checker and pytest, prints signoff/pending

`make test` makes a virtual environment, build/venv, with the packages of
tests/requirements.txt on its first run, and runs pytest with it. No system Python changes.

CI runs none of the other targets:

| target | does |
|---|---|
| `make views` | copies the built LEF to cells/CELL/CELL.lef, the copy that signoff's [[rebuilt]] holds to a fresh build |
| `make lock` | copies the locked specification into signoff/guard_window.limits.toml |
| `make extracted` | writes each cell's netlist, extracted from its built GDS by `signoff extract`, to build/extracted/CELL.spice |
| `make benches` | after `make extracted`, runs the decks named in the Makefile's BENCHES with ngspice, one after another, each printing to build/benches/NAME.txt |

## Tools the project needs

- `signoff`, the sign-off command of this machine: `signoff run signoff/guard_window.toml`.
  Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
  that every failing item stands in signoff/pending. The exit status is 0 for PASS, OPEN and
  PARTIAL, 1 for FAIL and 2 for ERROR, so `make test` fails on FAIL and ERROR.
- Magic 8.3 with sky130A ($PDK_ROOT, default /opt/pdk), Netgen, ngspice 45, Icarus Verilog.
- Tcl 8.6 (tclsh), GNU make, Python 3.11 with its venv module. pytest and klayout come into
  build/venv from tests/requirements.txt.

.ci/run installs the Debian packages, checks that python3 is 3.11 and that the EDA tools are
on PATH, and runs `make test`.

## CI time

Measured on 2026-12-19 at 41a6a1a in clean clones (`git clone . /tmp/x`), each step timed alone
with /usr/bin/time and an empty HOME. The 2-core column ran under `taskset -c 0,1`.

| step | command | 8 cores | 2 cores |
|---|---|---|---|
| cells (two Magic runs) | `make -j8 cells` / `make -j2 cells` | 1.0 s | 0.8 s |
| test environment, first run only | `make build/venv/requirements.txt` | 7.3 s | not run |
| signoff, whole run | `signoff run signoff/guard_window.toml` | 11.9 s | 17.7 s |
| yield checker, both cells | `make -j8 yield` / `make -j2 yield` | 0.8 s | 0.6 s |
| pytest (55 tests) | `build/venv/bin/python -m pytest -q tests` | 9.3 s | 9.7 s |
| CI, whole, with apt-get and the test environment | `bash .ci/run` | 33 s | 36 s |
| benches, not in CI, in the working checkout at 7e9d213 | `make benches` | 124 s | not run |

Characterisation, routing and the study are not built yet. Each item that adds one renews this
table.

## Pending

signoff/pending lists every unmet figure and every cell, view, spec row and fault of the plan
not built yet, a row each with its reason. CI prints it. No release is cut while it holds a row.

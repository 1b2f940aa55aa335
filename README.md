# guard-window

guard-window is a SKY130 standard-cell library of timing-error detection (TED) latches for
sky130_fd_sc_hd pipelines that run adaptive-voltage scaling, and the study that picks one
detector. Every cell is drawn here in Magic Tcl on a 2.72 um hd row frame, from
sky130_fd_pr devices made by magic::gencell; no kit layout is copied.

## Cells

| cell | function | state |
|---|---|---|
| gw_tdp5_1 | five long-channel inverters (L 0.30 um) into an XNOR: Y pulses high on each edge of A | drawn; drc, abutment, lvs, lef, original, pex, rebuilt pass |
| gw_dor4_1 | footed domino OR4 with a full keeper: X = CLK & (A \| B \| C \| D), evaluating while CLK is high; dynamic node DYN | drawn; drc, abutment, lvs, lef, original, pex, rebuilt, logic pass |
| gw_tdtb_1, gw_ditd_1 | the two detectors | not built (signoff/pending) |

Each cell has its folder cells/CELL/: CELL.tcl (layout source), CELL.cdl (hand-written
schematic, hd port order), CELL.v (Verilog model), CELL.lef (generated, committed copy).
layout/gw_layout.tcl holds the frame and drawing procs; yield/rules.tsv the yield-rule table.

## Set-up

Two commands, from the project's root:

    make          # builds every view of every cell under build/ (GDS, .mag, LEF)
    make test     # builds, signs off with signoff, runs pytest, prints signoff/pending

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

Measured on 2026-12-19 at commit 'README: what the library is, set-up, tools, CI time', in a
clean clone (`git clone . /tmp/x`), each step timed alone with /usr/bin/time; the 2-core
column ran under `taskset -c 0,1`.

| step | command | 8 cores | 2 cores |
|---|---|---|---|
| cells (two Magic runs) | `make -j8 cells` / `make -j2 cells` | 0.6 s | 0.6 s |
| signoff, whole run (drc 5 s, abutment 8 s, logic 9 s, others under 2 s each, side by side) | `signoff run signoff/guard_window.toml` | 7.4 s | 10.8 s |
| pytest (16 tests) | `python3 -m pytest -q tests` | 0.9 s | 0.9 s |
| CI, whole, with apt-get and pip | `HOME=$(mktemp -d) bash .ci/run` | 14 s | not run |

Extraction, characterisation, routing and the study are not built yet; each item that adds
one renews this table.

## Pending

signoff/pending lists every unmet figure and every cell, view, spec row and fault of the plan
not built yet, a row each with its reason. CI prints it. No release is cut while it holds a row.

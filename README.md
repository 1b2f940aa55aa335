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

`make views` copies the built LEF to cells/CELL/CELL.lef; CI never runs it, so signoff's
[[rebuilt]] holds the committed copy to a fresh build. `make lock` copies the locked
specification into signoff/guard_window.limits.toml; CI never runs it.

## Tools the project needs

- `signoff`, the sign-off command of this machine: `signoff run signoff/guard_window.toml`.
  Its last line is the verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
  every failing item stands in signoff/pending; `make test` accepts OPEN and PASS and fails on
  FAIL and ERROR.
- Magic 8.3 with sky130A ($PDK_ROOT, default /opt/pdk), Netgen, ngspice 45, Icarus Verilog.
- Tcl 8.6 (tclsh), GNU make, Python 3.11 with pytest and klayout (tests/requirements.txt).

.ci/run installs the Debian packages and the Python packages, checks that the EDA tools are
on PATH, and runs `make test`.

## CI time

`make test` from a clean build, commit 'make test runs signoff, pytest and the pending list
in turn', on 2026-12-19:

| step | 8 cores (`bash .ci/run`, make -j8) | 2 cores (`taskset -c 0,1 make -j2 test`) |
|---|---|---|
| cells (two Magic runs) | 2 s | 3 s |
| signoff run, whole (drc 5 s, abutment 8 s, logic 9 s, the rest under 2 s each) | 8 s | 8 s |
| pytest (16 tests) | 1 s | 1 s |
| whole, with apt-get and pip | 14 s | 12 s (no installs) |

Extraction, characterisation, routing and the study are not built yet; each item that adds
one renews this table.

## Pending

signoff/pending lists every unmet figure and every cell, view, spec row and fault of the plan
not built yet, a row each with its reason. CI prints it. No release is cut while it holds a row.

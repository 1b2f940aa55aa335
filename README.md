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
| gw_tdtb_1 | Q: positive level-sensitive latch. ERROR: set by a D change while CLK is high, held until the next rising CLK edge; dynamic node K, pulse P | 41 | 51.30 um2 | drawn, and drc, abutment, lvs, lef, original, pex, rebuilt, logic, yield pass |
| gw_ditd_1 | the second detector | | | not built (signoff/pending) |

Beside the kit: sky130_fd_sc_hd__or4_1, of gw_dor4_1's function, is 6 sites (7.51 um2). No hd
cell has gw_tdp5_1's function, and sky130_fd_sc_hd__xnor2_1 alone is 7 sites (8.76 um2).
gw_tdtb_1 holds 52 devices in 3.4 times the area of sky130_fd_sc_hd__dlxtp_1 (12 sites,
15.01 um2, 18 devices), whose function is that of gw_tdtb_1's latch Q alone. The areas of
gw_tdp5_1 and gw_dor4_1 are signoff's CELL.area_um2 from `signoff run
signoff/guard_window.toml` at 7e9d213, that of gw_tdtb_1 from the same run at aced09e, and the
sites the LEF's SIZE. gw_tdp5_1 and gw_dor4_1 were 24 and 12 sites before neighbouring devices
shared their diffusion.

gw_tdtb_1 is drawn as five sections side by side: the pulse generator (D inverter, three
long-channel inverters and the XOR that makes P), the Q latch, the clock inverters, the ERROR
latch and the dynamic node K with its keeper. The two latches are one drawing, the ERROR latch
mirrored, so that each takes its data from its outer side and its clocks from the clock
inverters between them. P runs on met1 over the n diffusion from the pulse generator to the
dynamic node, and CLKP on met1 over the p diffusion of the ERROR latch.

Each cell has its folder cells/CELL/: CELL.tcl (layout source), CELL.cdl (hand-written
schematic, hd port order), CELL.v (Verilog model), CELL.lef (generated, committed copy).
layout/gw_layout.tcl holds the frame and drawing procs. yield/rules.tsv is the yield-rule table,
and yield/check.tcl proves every built cell against it (doc/yield.rst).

## Bench figures

`make benches` runs the decks of benches/ on the netlists that `signoff extract` writes, at
tt_025C_1v80 and ss_100C_1v60. The figures of gw_dor4_1 and gw_tdp5_1 are from that run at
7e9d213, and `make benches` at 7242bef gave the same. Those of gw_tdtb_1 are from
`ngspice -b benches/tdtb_phases.sp` on gw_tdtb_1 extracted at aced09e.

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| gw_dor4_1 CLK to X rise, 3.4 fF, 0.0531 ns input slew | 202 ps | 336 ps |
| sky130_fd_sc_hd__or4_1 A to X rise in the same deck | 87.6 ps | 127.7 ps |
| gw_dor4_1 A capacitance over or4_1's, charge over swing | 0.979 | 0.996 |
| gw_dor4_1 input level on all four inputs that lifts X past VDD/2 | 0.98 V | 0.95 V |
| gw_dor4_1 hold with the clock stopped, lesser of the two starts, capped at 10 ms | 10000 us | 10000 us |
| gw_tdp5_1 pulse after a rising and a falling A, 5 fF on Y | 558, 451 ps | 882, 710 ps |
| gw_tdp5_1 pulse peak after a falling A | 1.761 V | 1.580 V |
| gw_tdtb_1 ERROR before and after a D change 2 ns into CLK high | 0.0, 1.80 V | 0.0, 1.60 V |
| gw_tdtb_1 ERROR in the following CLK low, and after a D change 2 ns into it | 1.80, 1.80 V | 1.60, 1.60 V |
| gw_tdtb_1 ERROR after the next rising CLK edge with no D change | 0.0 V | 0.0 V |
| gw_tdtb_1 lowest K over the CLK low with the D change (charge sharing) | 1.781 V | 1.585 V |
| gw_tdtb_1 P pulse after a rising and a falling D, 5 fF on ERROR and Q | 320, 326 ps | 593, 578 ps |

gw_dor4_1's rise misses its target of 1.4 times or4_1's, and signoff/pending gives the reason.
gw_tdtb_1's P pulses are wider than on its schematic, where the same deck gives 227 and 205 ps
at tt_025C_1v80 (tests/test_tdtb_phases.py runs it there), because the wiring of the
long-channel chain slows it. The window study sizes the chain.

## Yield rules

`make yield` runs yield/check.tcl on every built cell and prints one report a cell, and
`make test` runs it beside signoff. A landing is doubled when it holds two or more cuts, and
single when a second cut does not fit (doc/yield.rst). With `make yield` at aced09e every cell
passes, and `/usr/bin/time magic -dnull -noconsole -norcfile yield/check.tcl CELL` gives the
time, the median of three runs, of which Magic's start takes 0.13 s.

| cell | doubled landings | single landings | checker time |
|---|---|---|---|
| gw_tdp5_1 | 22 | 38 | 0.2 s |
| gw_dor4_1 | 4 | 24 | 0.4 s |
| gw_tdtb_1 | 23 | 95 | 1.1 s |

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
- Magic 8.3 with sky130A under $PDK_ROOT, Netgen, ngspice 45, Icarus Verilog. The Makefile and
  benches/tdtb_phases.sp take the kit's root from the environment variable PDK_ROOT and stop
  without it. The other decks of benches/ still name the kit's folder.
- Tcl 8.6 (tclsh), GNU make, Python 3.11 with its venv module. pytest and klayout come into
  build/venv from tests/requirements.txt.

.ci/run installs the Debian packages, checks that python3 is 3.11 and that the EDA tools are
on PATH, and runs `make test`.

## CI time

Measured on 2026-12-20 at a60a22f in clean clones (`git clone . /tmp/x`), each step timed alone
with /usr/bin/time and an empty HOME. The 2-core column ran under `taskset -c 0,1`. Times of
the same step vary by up to a half from run to run on this machine: the same CI run at c31603a,
with the same tests, took 65 s on 8 cores.

| step | command | 8 cores | 2 cores |
|---|---|---|---|
| cells (three Magic runs) | `make -j8 cells` / `make -j2 cells` | 1.0 s | 2.5 s |
| test environment, first run only | `make build/venv/requirements.txt` | 5.0 s | 5.8 s |
| signoff, whole run | `signoff run signoff/guard_window.toml` | 8.7 s | 15.5 s |
| yield checker, three cells | `make -j8 yield` / `make -j2 yield` | 1.1 s | 1.3 s |
| pytest (69 tests, three ngspice runs side by side among them) | `build/venv/bin/python -m pytest -q tests` | 32.8 s | 33.4 s |
| CI, whole, with apt-get and the test environment | `bash .ci/run` | 57 s | 58 s |
| benches, not in CI, in the working checkout at a60a22f | `make benches` | 83 s | not run |

Characterisation, routing and the study are not built yet. Each item that adds one renews this
table.

## Pending

signoff/pending lists every unmet figure and every cell, view, spec row and fault of the plan
not built yet, a row each with its reason. CI prints it. No release is cut while it holds a row.

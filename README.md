# guard-window

guard-window is a SKY130 standard-cell library of timing-error detection (TED) latches for
sky130_fd_sc_hd pipelines that run adaptive-voltage scaling, and the study that picks one
detector. Every cell is drawn here in Magic Tcl on a 2.72 um hd row frame, from
sky130_fd_pr devices made by magic::gencell. No kit layout is copied.

## Cells

| cell | function | sites | area | state |
|---|---|---|---|---|
| gw_tdp5_1 | five long-channel inverters (L 0.30 um) into an XNOR: Y pulses high on each edge of A | 19 | 23.77 um2 | drawn and characterised, and drc, abutment, lvs, lef, original, pex, rebuilt, liberty, yield pass |
| gw_dor4_1 | footed domino OR4 with a full keeper: X = CLK & (A \| B \| C \| D), evaluating while CLK is high, with dynamic node DYN | 9 | 11.26 um2 | drawn and characterised, and drc, abutment, lvs, lef, original, pex, rebuilt, logic, liberty, arcs, yield pass |
| gw_tdtb_1 | Q: positive level-sensitive latch. ERROR: set by a D change while CLK is high, held until the next rising CLK edge, with dynamic node K and pulse P | 41 | 51.30 um2 | drawn, and drc, abutment, lvs, lef, original, pex, rebuilt, logic, yield pass |
| gw_ditd_1 | Q: positive level-sensitive latch. ERROR: set by a D change while CLK is high, cleared while RESET is high and by a D change while CLK is low, held in a static cell S written by the pulse X | 40 | 50.05 um2 | drawn, and drc, abutment, lvs, lef, original, pex, rebuilt, logic, yield pass |

The benches, the characteriser and signoff simulate the cells at tt_025C_1v80 and
ss_100C_1v60 only, and at no temperature below 25 C. gw_tdtb_1 fails at ss, 1.6 V and
-40 C, where a D change while CLK is high sets no ERROR.

Beside the kit: sky130_fd_sc_hd__or4_1, of gw_dor4_1's function, is 6 sites (7.51 um2), so
gw_dor4_1 takes 1.5 times its area. No hd cell has gw_tdp5_1's function, and
sky130_fd_sc_hd__xnor2_1 alone is 7 sites (8.76 um2). gw_tdtb_1 holds 52 devices in 3.4 times
the area of sky130_fd_sc_hd__dlxtp_1 (12 sites, 15.01 um2, 18 devices), whose function is that
of gw_tdtb_1's latch Q alone. gw_ditd_1 holds 51 devices in 3.3 times dlxtp_1's area, one site
less than gw_tdtb_1. The areas are signoff's CELL.area_um2 from `signoff run
signoff/guard_window.toml`, at 7e9d213 for gw_tdp5_1, at aced09e for gw_tdtb_1, at d3680cd for
gw_dor4_1 and at a597b35 for gw_ditd_1, and the sites are the LEF's SIZE. gw_tdp5_1 and
gw_dor4_1 were 24 and 12 sites before neighbouring devices shared their diffusion, and
gw_dor4_1 was 8 sites before its foot and output pfet were widened.

gw_dor4_1 is drawn as one n strip of seven gates, the four inputs, the keeper nfet MKN, the foot
and the output nfet, with DYN and the foot node F shared between neighbours. The pfets stand
over the last four columns: the keeper pfet MKP, whose 0.30 um gate sits left of MKN's column,
the precharge pfet over the foot, and the output pfet in two fingers of 0.96 um, the second in
a column of its own. The input columns carry no pfet. DYN runs on li1 above the n strip and F
on met1 over it. The foot is 0.68 um against the inputs' 0.58 um, so the strip steps on both
sides of it.

gw_tdtb_1 is drawn as five sections side by side: the pulse generator (D inverter, three
long-channel inverters and the XOR that makes P), the Q latch, the clock inverters, the ERROR
latch and the dynamic node K with its keeper. The two latches are one drawing, the ERROR latch
mirrored, so that each takes its data from its outer side and its clocks from the clock
inverters between them. P runs on met1 over the n diffusion from the pulse generator to the
dynamic node, and CLKP on met1 over the p diffusion of the ERROR latch.

gw_ditd_1 is drawn as four sections: the pulse generator (D inverter, five long-channel
inverters from D and the AOI22 whose output XN pulses low on each D edge), the Q latch, the
clock inverters, and the hold cell. Its pulse generator, Q latch and clock inverters are the
drawings of gw_tdtb_1, with two more chain stages, 0.59 um chain pfets and the chain taken
from D. The hold cell is one n strip of ten gates, the ERROR inverter's nfet, both write
stacks, the inverter pair S and SB, the NOR that makes X = NOR(XN, RESET), and the reset nfet.
Its five pfets stand in three islands over the ERROR inverter, the inverter pair and the NOR,
and the other five columns carry no pfet. XN runs on met1 over the n diffusion from the pulse
generator to the NOR. The chain's islands end 0.04 um past their cuts, 0.02 um short of the
frame's break pitch, which brings the cell from 41 sites to 40.

Each cell has its folder cells/CELL/: CELL.tcl (layout source), CELL.cdl (hand-written
schematic, hd port order), CELL.model.v (hand-written Verilog model, without delays), CELL.v
(generated, the model with its specify block), CELL.arcs (the characteriser's arcs, side
states and probed nets), and CELL.lef (generated). layout/gw_layout.tcl holds the frame and
drawing procs, layout/pulse.tcl the pulse generator and layout/latch.tcl the latch and the
clock inverters, which gw_tdtb_1 and gw_ditd_1 share. yield/rules.tsv is the yield-rule
table, and yield/check.tcl proves every built cell against it (doc/yield.rst). lib/ holds the
Liberty of each corner.

## Timing views

The characteriser in char/ writes the Liberty of gw_dor4_1 and gw_tdp5_1 at tt_025C_1v80
and ss_100C_1v60, and the specify blocks of their Verilog models. It simulates only the
netlists that `signoff extract` writes to build/extracted, which are the netlists that
signoff's arcs check simulates. char/deck.tcl writes one ngspice deck for each cell, corner
and arc group of cells/CELL/CELL.arcs. Each deck loads the models once and sweeps the side
states, input slews and loads in `.control` loops. char/run.tcl runs each deck with one
thread in a folder of its own under build/char, so that `make -j` shares the cores. A run
fails on an error line of ngspice, a failed, missing or garbled measure, or an output that
has not settled by the next input edge. char/liberty.tcl writes
build/lib/guard_window__CORNER.lib, and char/specify.tcl writes build/verilog/CELL.v.

The Liberty follows sky130_fd_sc_hd's:
- Delays are taken at 50% of VDD and slews from 20 to 80%, with a straight input ramp.
- Delay, slew and energy tables run over the kit's seven input slews, 0.01 to 1.5 ns, and
  its seven loads for a drive of 1, 0.5 to 167.6 fF.
- At each table point a delay is that of the slowest side state, and its slew is that
  state's.
- Internal energy is the supply energy of a transition beyond leakage, less half C V^2 of
  the load, as the kit splits it between rise and fall.
- Pin capacitance is the charge over swing of a rising and of a falling input at 0.0531 ns
  and 3.47 fF, and `capacitance` is their mean.
- Leakage is given for every input state, from one operating point with every source and a
  gmin of 1e-15 S. cell_leakage_power is the mean of the states.
- The header takes voltage and temperature from the corner, and the area is the LEF's size.

| cell | Liberty |
|---|---|
| gw_dor4_1 | function `(CLK&(A\|B\|C\|D))`, which signoff simulates with `precharge = "!CLK"`. CLK to X rise and fall, each the slowest of the 15 side states with one or more inputs high. A, B, C and D to X rise only, because an input can only raise X while CLK is high. The clock energy with every input low. |
| gw_tdp5_1 | no function on Y. A to Y arcs, non-unate, give the start of the pulse as the rise and its end as the fall, each the later of A's two edges. The tables stop at the kit's third load, 3.47 fF, and max_capacitance says so, because the pulse of a falling A stays below 80% of VDD into the fourth, 9.15 fF, at tt_025C_1v80. |
| gw_tdtb_1, gw_ditd_1 | not characterised yet. Their CELL.v is the model with no specify block. |

char/specify.tcl reads the committed lib/guard_window__tt_025C_1v80.lib and copies each delay
at the third slew and the third load of its table, 0.0531329 ns and 3.47293 fF, into the
specify block, so build/verilog changes only when the committed Liberty does.
tests/test_specify.py proves the table point. An arc with a rise table only becomes an
edge-sensitive path.

At that point the Liberty gives gw_dor4_1 beside the kit's Liberty of or4_1, from `make char`
at 15b9e1f:

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| gw_dor4_1 CLK to X rise, slowest side state | 144.7 ps | 230.9 ps |
| sky130_fd_sc_hd__or4_1 A to X rise, its Liberty | 104.4 ps | 196.9 ps |
| gw_dor4_1 CLK to X fall, slowest side state | 361.9 ps | 594.4 ps |
| sky130_fd_sc_hd__or4_1 A to X fall, its Liberty | 521.8 ps | 1246.9 ps |
| gw_dor4_1 A capacitance | 1.089 fF | 1.059 fF |
| sky130_fd_sc_hd__or4_1 A capacitance, its Liberty | 1.438 fF | 1.373 fF |

gw_dor4_1's CLK to X rise takes 1.39 times or4_1's A to X rise at tt_025C_1v80 and 1.17
times at ss_100C_1v60, its fall 0.69 and 0.48 times, and its A load is 0.76 and 0.77 times
or4_1's. CLK to X falls slowest with all four inputs high, when the precharge pfet charges
DYN and the foot node through the four input nfets. signoff's arcs check compares the tables
with its own ngspice runs. In `signoff run signoff/guard_window.toml` at 9e62ebc it passes 23
of 23 items of gw_dor4_1 at each corner, the worst delay 0.08% and the worst slew 0.16% from
ngspice. For gw_tdp5_1 its capacitance and leakage items pass, and it simulates no delay,
because Y has no level function (signoff/pending). Its liberty check notes that it checks
neither the senses nor the completeness of gw_tdp5_1's arcs, for the same reason.

## Bench figures

`make benches` runs the decks of benches/ on the netlists that `signoff extract` writes, at
tt_025C_1v80 and ss_100C_1v60. benches/dor4_vs_or4.sp sets gw_dor4_1 beside or4_1 extracted
from the kit's layout in the same way, and beside or4_1's plain netlist from the kit's SPICE
library, which has no junction areas and no wiring. The figures are from `make extracted
benches` in a clean clone at d3680cd, where those of gw_tdp5_1 and gw_tdtb_1 equal the earlier
runs at 7e9d213 and aced09e. gw_ditd_1's are from a clean clone at a597b35, where the other
cells' figures equal those at d3680cd.

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| gw_dor4_1 CLK to X rise, 3.4 fF, 0.0531 ns input slew | 141 ps | 224 ps |
| sky130_fd_sc_hd__or4_1 A to X rise in the same deck, extracted and plain | 112, 87.6 ps | 169, 127.7 ps |
| gw_dor4_1 rise over or4_1's, extracted and plain (target 1.4, extracted) | 1.26, 1.61 | 1.32, 1.75 |
| gw_dor4_1 CLK to X fall | 322 ps | 534 ps |
| A capacitance, charge over swing, gw_dor4_1 and or4_1 extracted | 1.19, 1.63 fF | 1.15, 1.58 fF |
| gw_dor4_1 input level on all four inputs that lifts X past VDD/2 | 0.85 V | 0.81 V |
| gw_dor4_1 hold with the clock stopped, lesser of the two starts, capped at 10 ms | 10000 us | 10000 us |
| gw_tdp5_1 pulse after a rising and a falling A, 5 fF on Y | 558, 451 ps | 882, 710 ps |
| gw_tdp5_1 pulse peak after a falling A | 1.761 V | 1.580 V |
| gw_tdtb_1 ERROR before and after a D change 2 ns into CLK high | 0.0, 1.80 V | 0.0, 1.60 V |
| gw_tdtb_1 ERROR in the following CLK low, and after a D change 2 ns into it | 1.80, 1.80 V | 1.60, 1.60 V |
| gw_tdtb_1 ERROR after the next rising CLK edge with no D change | 0.0 V | 0.0 V |
| gw_tdtb_1 lowest K over the CLK low with the D change (charge sharing) | 1.781 V | 1.585 V |
| gw_tdtb_1 P pulse after a rising and a falling D, 5 fF on ERROR and Q | 320, 326 ps | 593, 578 ps |
| gw_ditd_1 ERROR with the hold cell started set, after a RESET in CLK low, and before a D change 2 ns into CLK high | 1.80, 0.0, 0.0 V | not run |
| gw_ditd_1 ERROR after that change, after a D change 2 ns into the following CLK low, and after a second RESET | 1.80, 0.0, 0.0 V | not run |
| gw_ditd_1 X pulse after a rising and a falling D, 5 fF on ERROR and Q | 597, 339 ps | not run |

tests/test_dor4_vs_or4.py runs benches/dor4_vs_or4.sp on the built cells in `make test` and
holds gw_dor4_1's rise to 1.4 times or4_1's and A's load to or4_1's, both extracted.
gw_tdtb_1's P pulses are wider than on its schematic, where the same deck gives 227 and 205 ps
at tt_025C_1v80 (tests/test_tdtb_phases.py runs it there), because the wiring of the
long-channel chain slows it. The window study sizes the chain. benches/ditd_phases.sp runs at
tt_025C_1v80 only. On gw_ditd_1's schematic it gives X pulses of 359 and 237 ps
(tests/test_ditd_phases.py runs it there). The falling D's pulse is the shorter because it
ends at S4, one long stage before S5.

## Yield rules

`make yield` runs yield/check.tcl on every built cell and prints one report a cell, and
`make test` runs it beside signoff. A landing is doubled when it holds two or more cuts, and
single when a second cut does not fit (doc/yield.rst). With `make yield` at d3680cd, and at
a597b35 for gw_ditd_1, every cell passes, and `/usr/bin/time magic -dnull -noconsole -norcfile
yield/check.tcl CELL` gives the time, the median of three runs, of which Magic's start takes
0.08 s.

| cell | doubled landings | single landings | checker time |
|---|---|---|---|
| gw_tdp5_1 | 22 | 38 | 0.35 s |
| gw_dor4_1 | 5 | 24 | 0.79 s |
| gw_tdtb_1 | 23 | 95 | 2.11 s |
| gw_ditd_1 | 33 | 81 | 2.08 s |

## Set-up

Two commands, from the project's root:

    make          # builds every view of every cell under build/: GDS, LEF, extracted netlists, Liberty, Verilog
    make test     # builds, extracts, signs off with signoff, runs the yield checker and pytest, prints signoff/pending

`make test` makes a virtual environment, build/venv, with the packages of
tests/requirements.txt on its first run, and runs pytest with it. No system Python changes.

The other targets are below. CI runs `make extracted`, `make char` and `make verilog`, through
`make test`, and none of the others.

| target | does |
|---|---|
| `make views` | copies the built LEF to cells/CELL/CELL.lef and the built Liberty to lib/, then writes the Verilog from that Liberty and copies it to cells/CELL/CELL.v. These are the copies that signoff's [[rebuilt]] holds to a fresh build |
| `make lock` | copies the locked specification into signoff/guard_window.limits.toml |
| `make extracted` | writes each cell's netlist, extracted from its built GDS by `signoff extract`, to build/extracted/CELL.spice, and or4_1's from the kit's layout |
| `make char` | after `make extracted`, runs the characteriser's sessions, one for each cell, corner and arc group, and writes build/lib/guard_window__CORNER.lib |
| `make verilog` | writes build/verilog/CELL.v from cells/CELL/CELL.model.v and the committed tt Liberty |
| `make benches` | after `make extracted`, runs the decks named in the Makefile's BENCHES with ngspice, one after another, each printing to build/benches/NAME.txt |

## Tools the project needs

- `signoff`, the sign-off command of this machine: `signoff run signoff/guard_window.toml`.
  Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
  that every failing item stands in signoff/pending. The exit status is 0 for PASS, OPEN and
  PARTIAL, 1 for FAIL and 2 for ERROR, so `make test` fails on FAIL and ERROR.
- Magic 8.3 with sky130A under $PDK_ROOT, Netgen, ngspice 45, Icarus Verilog. The Makefile,
  the characteriser, the decks of benches/ and the tests take the kit's root from the
  environment variable PDK_ROOT and stop without it.
- Tcl 8.6 (tclsh), GNU make, Python 3.11 with its venv module. pytest and klayout come into
  build/venv from tests/requirements.txt.

.ci/run installs the Debian packages, checks that python3 is 3.11 and that the EDA tools are
on PATH, and runs `make test`.

## CI time

Measured on 2026-12-20 at 9e62ebc in clean clones (`git clone . /tmp/x`), each step timed alone
with an empty HOME. The 2-core column ran under `taskset -c 0,1`. Times of the same step vary by
up to a half from run to run on this machine. pytest runs its long ngspice fixtures one after
the other, so it gains little from 8 cores.

| step | command | 8 cores | 2 cores |
|---|---|---|---|
| cells (four Magic runs) | `make -j8 cells` / `make -j2 cells` | 1.4 s | 2.7 s |
| test environment, first run only | `make build/venv/requirements.txt` | 6.7 s | 9.1 s |
| extracted netlists, four cells and or4_1 | `make -j8 extracted` / `make -j2 extracted` | 1.5 s | 5.2 s |
| characterisation, 18 sessions of two cells | `make -j8 char` / `make -j2 char` | 126 s | 223 s |
| Verilog with specify blocks | `make verilog` | 0.1 s | 0.1 s |
| signoff, whole run | `signoff run signoff/guard_window.toml` | 20.9 s | 49.0 s |
| yield checker, four cells | `make -j8 yield` / `make -j2 yield` | 2.5 s | 3.2 s |
| pytest, 180 tests at 9e62ebc | `build/venv/bin/python -m pytest -q tests` | 110 s | 147 s |
| CI, whole, with apt-get and the test environment | `bash .ci/run` | 288 s | 391 s |
| benches, not in CI, in a clean clone | `make extracted benches` | 174 s at a597b35 | not run |

Each characterisation session runs one ngspice with one thread. In the 8-core run the longest
took 116 s, gw_dor4_1's CLK group at ss_100C_1v60, which sweeps 15 side states over 49 table
points. The same group took 57 s at tt_025C_1v80, and every other session 5 to 16 s. In the
2-core run they took 129 s and 79 s. Routing and the study are not built yet. Each item
that adds one renews this table.

## Pending

signoff/pending lists every unmet figure and every cell, view, spec row and fault of the plan
not built yet, a row each with its reason. CI prints it. No release is cut while it holds a row.

# guard-window: review table

Scope. This table lists each finding of "guard-window: design review of the plan" and each case of the second review (issue 7). For each it names the test or run that covers it, or the item of the Order in "guard-window: architecture" that will. "Order N" below is item N of that Order.

Rule. A row states only what was run. A check that is not built is named with its Order item, never as a pass.

Built. This landing builds:
- the row frame, layout/gw_layout.tcl;
- gw_tdp5_1 and gw_dor4_1, each with hand-written CDL, Magic-Tcl layout, Verilog model and LEF;
- signoff's drawn checks (drc, abutment, lvs, lef, original, pex) and [[rebuilt]] on the LEF, run in CI through `make test`.

Not built. gw_tdtb_1, gw_ditd_1, Liberty, the characteriser, the study deck, the block, the faults, the datasheets, the report, the yield checker (yield/check.tcl, next issue).

Status words:
- run: the covering check runs in CI through `make test` now.
- part: one part runs now; the rest is named with its Order item.
- fixed: the circuit carries the fix; the run named in the row compares it.
- planned: nothing runs yet; the Order item is named.

## Design review

| finding | case in one line | covered by | status |
|---|---|---|---|
| O1 | `make test` writes cells/CELL/CELL.lef and lib/*.lib in place, so [[rebuilt]] compares a file with itself and a stale commit passes. | [[rebuilt]] pairs cells/CELL/CELL.lef with build/lef/CELL.lef now; `make views` copies build/ to the committed paths and CI never runs it. Liberty and Verilog specify pairs: Order 4. Test that compares datasheets and report with their committed copies: Order 12. | part |
| O2/L2 | A fault patch leaves the copy's build/gds stale, LVS fails and the row never runs; a fault with two targets or a stretch target never fails. | No [[fault]] yet. yield_contact_deleted: with the yield checker, Order 1 (next issue). ditd_d_clk_swapped: Order 6. keeper_removed: Order 10. tdp5_one_stage: Order 12. Each has `build` that remakes only the patched cell's GDS and LEF. | planned |
| O3 | The deck probes inner nets that are not labelled in the top cell, so a run under a layout fault is void. | gw_dor4_1's DYN is named DYN in CDL and layout and labelled on li1 in the top cell; signoff's lvs matches it. tests/test_probe_labels.py checks that every net of tests/cases/probed_nets.tsv is an li1 label in the built top cell, and fails on a copy of gw_dor4_1 with the DYN label deleted. The study deck's own probe list: Order 8. K, P: with gw_tdtb_1, Order 2. X, S: with gw_ditd_1, Order 3. | part |
| O4 | magic::gencell draws nfet, pfet, pfethvt, which write no areaid.sc (81/4), and no signoff check looks for the marker. | The frame procs in layout/gw_layout.tcl draw every device with magic::gencell and gate_type scnfet / scpfethvt, flatten it, and set FIXED_BBOX to the cell box, so Magic writes areaid.sc (81/4) over the cell. The frame row of yield/rules.tsv states it. Checker that proves it, and its test on a copy without the marker: Order 1 (next issue). | part |
| O5 | The source's pick (fewest stages, longest L) gives a DITD pulse of about 20 FO4, so a D change 15 FO4 before the rising edge writes 1. | Chain study and band tests: Order 12. gw_tdp5_1 starts at L = 0.30 um (k = 2); the reason is in the header of its CDL. | planned |
| L1 | With CLK high and D quiet, pfet leakage keeps K high for 100 us without a keeper, so keeper_removed is never caught. | gw_tdtb_1: Order 2 (cell, full keeper); Order 10 (hold from K high and from K low, the lesser). | planned |
| L3 | A search that steps past failure voids its corner; a search that misses at its first step reports 0 and makes a margin infinite. | Study searches with may_fail and both bracket ends checked, and their tests: Order 8, 9, 11. | planned |
| L4 | gw_ditd_1's hold cell starts wherever .op lands; at 1, every step reads ERROR = 1 and a dead write path passes. | Start states (RESET pulse, quiet rising CLK edge, ERROR below 10% of VDD): Order 8, 9, 11. signoff's `start` and `vectors` for both TED cells: Order 5, 6. | planned |
| L5 | An on-time D change soon after the falling CLK edge clears gw_ditd_1's ERROR before gw_dor4_1 captures it. | Block SDC on bits 4 to 7: Order 7. Study measure of the least falling-edge-to-clearing-D delay: Order 9. | planned |
| B1 | One study session at ss with 1 ps window steps and 1 ps walks runs past signoff's 30 minutes. | Study deck, at most 5 minutes per corner on one thread, time printed by CI: Order 8 to 11. | planned |
| B2 | Every spec fault re-runs benches/study.sp at both corners: 6 to 8 study sessions per CI. | Study deck bound: Order 8 to 11. Smallest `build` per fault: with each fault (see O2/L2). | planned |
| B3 | Setup and hold by bisection on 7 by 7 grids: about 9,900 transients per corner. | Characteriser, 3 by 3 for setup and hold, at most 5 minutes per session: Order 4. | planned |
| B4 | A 100 us hold at tmax 1 ps is 1e8 points (hours, about 80 GB). | Study deck: step and tmax from each supply's FO4, `save` of measured nodes only, `destroy all`, at most 4 GiB per session: Order 8 to 11. | planned |
| B5 | The characteriser for four cells and the whole study, one Order item each, would not fit three hours. | The Order splits them (Order 4 to 6, Order 8 to 11). The README's CI time table, started in this landing with the measured time of `make test`. | part |

## Second review (issue 7)

Source. Issue 7 states four cases. Nothing was simulated in it.

| finding | case in one line | covered by | status |
|---|---|---|---|
| 1 | RESET wins over a write: a RESET pulse in CLK high clears a fresh error in gw_ditd_1 before gw_dor4_1 captures it. | Rule for the block and the datasheet: every RESET pulse lies wholly in CLK low, after gw_dor4_1 has captured; both acknowledge edges are timed that way in the block's SDC and simulated (gw_ditd_1: Order 3, 6; block: Order 7). Row in signoff/pending. | planned |
| 2 | Liberty's latch lets OpenSTA borrow time through CLK high, so timing accepts D arrivals that the cells report as errors. | Rule: the block's SDC and the datasheet forbid time borrowing on D of both TED cells and require D to settle before the rising CLK edge by the measured guard time (Liberty: Order 4 to 6; block SDC: Order 7). Row in signoff/pending. | planned |
| 3 | With the clock stopped, no keeper holds gw_dor4_1's DYN low after its inputs fall, so a captured error leaks away. | `ngspice -b benches/dor4_keeper_low.sp` (ss, 100 C, 1.60 V; CLK high for 100 us after A's 1 ns pulse): without MKN, DYN rises to 66 mV and X stays high (the run does not show which leakage holds DYN there). The cell keeps MKN, an nfet_01v8 from DYN to the foot node F gated by X, which holds DYN at 0.15 mV. Study row dor4_hold measures both holds and reports the lesser: Order 10. Row in signoff/pending. | wrong at ss_100C_1v60 for this sizing; MKN kept |
| 4 | The ditd_margin bench measures only writing 1. | Rule: measure the least pulse for each write, 0 to 1 and 1 to 0; ditd_margin takes the longer of the two against the shorter own pulse of both D edges: Order 9. Row in signoff/pending. | planned |

Case 3 figures, `ngspice -b benches/dor4_keeper_low.sp` (1 min 27 s, tmax 100 ps over the span):

| figure | with MKN | without MKN |
|---|---|---|
| DYN past VDD/2 after A falls | none in 100 us | none in 100 us |
| DYN's highest level in 100 us | 0.15 mV | 66 mV, still rising |
| X at 100 us | 1.60 V | 1.60 V |

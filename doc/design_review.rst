guard-window: review table
==========================

This table lists every finding of "guard-window: design review of the plan", all four
rounds, the four cases of the second review (issue 7), the unequal comparison of gw_dor4_1
with or4_1 that the third round reviewed, and gw_tdp5_1 on four RESET pins. Each row gives
the failing case, its severity, the fix or the reason for none, and the test or run that
covers it. A row states only what was run. A part that is not built yet is named by its
item of the Order in "guard-window: architecture", written "Order N", and is not counted as
a pass. Severity is high where the failure passes a broken cell or loses an error, medium
where a figure or a run is wrong or void, and low for budgets and housekeeping.

.. list-table::
   :header-rows: 1
   :widths: 10 30 8 30 22

   * - finding
     - failing case
     - severity
     - fix or the reason for none
     - test or run that covers it
   * - O1
     - ``make test`` writes cells/CELL/CELL.lef and lib/\*.lib in place, so ``[[rebuilt]]``
       compares a file with itself and a stale commit passes.
     - high
     - Generated views are written under build/ and ``[[rebuilt]]`` pairs each with its
       committed copy, which only ``make views`` updates and CI does not run. Datasheets
       and the report are written after the run and compared with their committed copies
       by a project test.
     - ``make test``, signoff's rebuilt check on cells/\*/\*.lef against build/lef/\*.lef,
       lib/\*.lib against build/lib/\*.lib and ``cells/*/gw_*_[0-9].v`` against
       build/verilog/\*.v, all passing at 15b9e1f. Datasheet and report test not built yet,
       Order 12.
   * - O2/L2
     - A fault patch leaves the copy's build/gds stale, so LVS fails and the row never
       runs, and a fault with two targets or a stretch target cannot fail.
     - medium
     - Each ``[[fault]]`` has a ``build`` that remakes only the patched cell's GDS and LEF,
       and one gating target (keeper_removed spec:tdtb_hold, tdp5_one_stage
       spec:tdp5_margin, ditd_d_clk_swapped logic). yield_contact_deleted is a
       ``command`` fault that runs the yield checker on the rebuilt GDS.
     - yield_contact_deleted: signoff's faults check, which shows it caught. The others
       not built yet, Order 6 (ditd_d_clk_swapped), Order 10 (keeper_removed) and
       Order 12 (tdp5_one_stage).
   * - O3
     - The deck probes inner nets that are not labelled in the top cell, so signoff
       cannot probe them under a layout fault and the run is void.
     - medium
     - The probed inner nets (K, P, X, S and DYN) have the same names in CDL and layout
       and are labelled on li1 in the top cell. gw_dor4_1's DYN, gw_tdtb_1's K and P and
       gw_ditd_1's X and S are labelled.
     - tests/test_probe_labels.py, test_probed_nets_are_labelled and
       test_a_copy_without_the_dyn_label_is_caught, over tests/cases/probed_nets.tsv,
       which lists DYN, K, P, X and S. benches/tdtb_phases.sp probes K and P on the
       extracted gw_tdtb_1, and benches/ditd_phases.sp probes X and S on the extracted
       gw_ditd_1. tests/test_ditd_phases.py fails the deck on a netlist without X. The
       study deck's probe list, Order 8.
   * - O4
     - magic::gencell draws nfet, pfet and pfethvt, from which Magic writes no
       areaid.sc (81/4), and no signoff check looks for the marker.
     - high
     - layout/gw_layout.tcl retypes each device to scnfet, scpfet or scpfethvt and sets
       FIXED_BBOX to the cell box, so Magic writes 81/4 over the cell. Row yf_sc of
       yield/rules.tsv states the rule.
     - ``make yield`` runs row yf_sc on every built cell. tests/test_yield.py,
       test_a_copy_without_areaid_sc_fails, test_a_marker_one_step_past_the_cell_box_fails
       and test_the_marker_must_cover_the_cell_box.
   * - O5
     - The source's pick (fewest stages, longest L) gives a DITD pulse of about 20 FO4,
       so a D change 15 FO4 before the rising edge writes 1 and ditd_wrong_mid fails.
     - medium
     - The chain pick is bounded at tt and ss (each pulse at least twice its least
       working pulse, and short enough that a D change 10 FO4 before the rising edge
       can neither write nor discharge), with the least energy inside that band.
       gw_tdp5_1 starts at L = 0.30 um (k = 2), and the header of its CDL gives the
       reason.
     - Chain study and a test just past each bound not built yet, Order 12.
   * - L1
     - With CLK high and D quiet, K sits between an off precharge pfet and an off stack
       and holds for 100 us without a keeper, so keeper_removed is not caught.
     - high
     - gw_tdtb_1 gets a full keeper, and its hold test holds K high after the worst
       charge sharing and K low after a detection, and reports the lesser. D6 replaces
       the 100 us bound.
     - gw_tdtb_1's schematic has the full keeper: MKP, and MKN with a foot of its own,
       and signoff's lvs matches the layout to it device for device. Hold rows and
       keeper_removed not built yet, Order 10.
   * - L3
     - A search that steps past failure fails a ``meas`` and voids its corner, and a
       search that misses at its first step reports 0, which makes a margin infinite and
       passes a dead detector.
     - high
     - Search measures are listed in the bench's may_fail, and a search prints its figure
       only when its first point passes and its last fails. Otherwise its row fails.
     - Study searches and their tests (a search that does not bracket, a failed measure)
       not built yet, Order 8, 9 and 11.
   * - L4
     - gw_ditd_1's hold cell starts wherever .op lands, and at 1 each step reads
       ERROR = 1, so a cell whose X cannot write passes.
     - high
     - Each step starts with a RESET pulse (gw_ditd_1) or a quiet rising CLK edge
       (gw_tdtb_1) and needs ERROR below 10% of VDD before the D change, or the step is a
       failed measure. Both TED cells give signoff ``start`` on their storage nets and
       ``vectors`` that do not move D and CLK together.
     - benches/ditd_phases.sp starts gw_ditd_1's hold cell set (S at VDD), and
       tests/test_ditd_phases.py requires ERROR above 90% of VDD before the first RESET,
       below 10% after it and before the D change in CLK high, and above 90% after that
       change, a write from 0 to 1. It runs on the schematic in ``make test`` and on the
       extracted cell in ``make benches``. The study's start states not built yet,
       Order 8, 9 and 11. signoff's ``start`` and ``vectors`` not built yet, Order 5
       and 6.
   * - L5
     - An on-time D change soon after the falling CLK edge clears gw_ditd_1's ERROR
       before gw_dor4_1 captures it, and the block loses the error.
     - high
     - The study measures the least delay from the falling CLK edge to a clearing D
       change that gw_dor4_1 still captures, the datasheet states it, and the block's SDC
       holds bits 4 to 7 to it. RESET's least pulse width is characterised, and row
       tdp5_reset_margin holds gw_tdp5_1's pulse on four RESET loads to twice it.
     - Block SDC not built yet, Order 7. RESET pulse width not built yet, Order 6. Study
       measure and tdp5_reset_margin not built yet, Order 9.
   * - B1
     - One study session at ss, with 520 window transients at a 1 ps step and 1 ps walks
       for the least pulses, runs past signoff's 30 minutes.
     - low
     - Least pulses are found by bisection with both ends checked, window steps are 1 FO4
       at tmax about FO4/10, and the deck takes at most 5 minutes per corner on one
       thread, with its time printed by CI.
     - Study deck not built yet, Order 8 to 11.
   * - B2
     - Each spec fault re-runs benches/study.sp at both corners, so CI runs 6 to 8 study
       sessions.
     - low
     - The study deck keeps its 5-minute bound, ditd_d_clk_swapped targets logic, and each
       fault's ``build`` remakes only the patched cell.
     - Study deck not built yet, Order 8 to 11. Each fault's ``build`` comes with the
       fault (see O2/L2).
   * - B3
     - Setup and hold by bisection on 7 by 7 grids need about 9,900 transients per corner,
       33 min to 2 h on 2 cores.
     - low
     - Delays, slews and energy stay 7 by 7, setup and hold are 3 by 3 as in hd's latch,
       and each ngspice session (one per cell, corner and arc group) takes at most
       5 minutes.
     - char/ at 15b9e1f, for gw_dor4_1 and gw_tdp5_1: the longest session is gw_dor4_1's
       CLK group at ss_100C_1v60 (README.md, section "CI time"). Setup and hold tables not
       built yet, Order 5 and 6.
   * - B4
     - A 100 us hold at tmax 1 ps is 1e8 points (hours, about 80 GB), and a Vmin trial at
       0.5 V lasts 14 us per period.
     - low
     - Step and tmax are set per analysis from that supply's FO4, only measured nodes are
       saved, ``destroy all`` follows each measurement, and a session stays under 4 GiB.
     - Study deck not built yet, Order 8 to 11.
   * - B5
     - The characteriser for four cells and the whole study, one Order item each with runs
       of 30 to 60 minutes, do not fit three hours.
     - low
     - The Order splits characterisation into three items (Order 4 to 6) and the study
       into four (Order 8 to 11). Each item states its measured run time, and the README
       keeps the CI time table on 2 cores.
     - README.md, section "CI time", with the timed steps of ``make test`` on 8 and
       2 cores. Each later item renews it.
   * - D1
     - Between a 0.65 um nfet and a 0.90 um pfet the band holds one row of gate contacts,
       so a 0.64 um precharge pfet over 0.65 um input nfets breaks licon.14 and poly.2, or
       the devices must shrink below their simulated sizes.
     - medium
     - An nfet and a pfet driven by one signal share a column and its gate contact, and a
       second row is used only where the column's widths add up to about 1.2 um or less.
       gw_dor4_1's input columns carry no pfet.
     - cells/gw_dor4_1/gw_dor4_1.tcl: MKP, MPRE and MPO1 stand over the MKN, MFOOT and MNO
       columns, each sharing its column's gate contact, MPO2 has a column of its own, and
       the input columns carry no pfet.
       signoff's drc and lvs pass on it in ``make test``. tests/test_frame_geometry.py
       holds the pitch procs to hand values.
   * - D2
     - With ``vectors`` signoff simulates no constraint, so a characteriser that bisects
       setup at the rising CLK edge, or swaps setup and hold, writes a Liberty that every
       check accepts, and the block is timed with wrong numbers.
     - high
     - A project test re-simulates one setup and one hold of each TED cell, and
       gw_ditd_1's RESET pulse width and recovery, in a deck apart from the
       characteriser's. The cell must work at each value and be disturbed 30% short of it.
     - Not built yet, Order 5 (gw_tdtb_1) and Order 6 (gw_ditd_1).
   * - D3
     - After a capture the input falls, X is high and the pfet keeper is off, so only MKN
       holds DYN low, yet the plan's hold row started only from DYN high and a re-sizing
       could drop MKN and still pass.
     - high
     - MKN stays, and the hold row measures both starts (DYN high, and DYN low after the
       input falls) and reports the lesser, as the second review's case 3 asks.
     - benches/dor4_keeper_low.sp in ``make extracted benches`` at d3680cd: DYN stays in
       its band for 10000 us from both starts at tt_025C_1v80 and ss_100C_1v60. Study row
       dor4_hold not built yet, Order 10.
   * - D4
     - gw_ditd_1's Liberty had RESET arcs only, though ERROR rises on a D change in CLK
       high and falls on an on-time D change in CLK low, so signoff's liberty check fails
       and OpenSTA would time ERROR of bits 4 to 7 from RESET alone.
     - medium
     - gw_ditd_1's Liberty gets D to ERROR arcs as gw_tdtb_1's, rising while CLK is high
       and falling while CLK is low.
     - Not built yet, Order 6.
   * - D5
     - A 20 ps setup found by bisection to 1 ps can land one step apart on two machines,
       past the 1% or 0.5 ps that ``[[rebuilt]]`` allows, and the specify block, compared
       as text, fails on any change of rounding.
     - medium
     - Constraints are bisected to 0.25 ps and printed at a fixed precision, and the
       specify writer reads the committed Liberty, so build/verilog changes only when the
       committed Liberty does.
     - char/specify.tcl reads lib/guard_window__tt_025C_1v80.lib, and
       tests/test_specify.py proves the table point that it copies. Bisection to 0.25 ps
       not built yet, Order 5 and 6.
   * - D6
     - In the kit's SPICE models an off pfet_01v8_hvt and an off nfet_01v8 leak about
       equally, so a node without a keeper drifts towards mid-rail over milliseconds and
       holds either level for 100 us, and keeper_removed and a gw_dor4_1 without MKN pass.
     - high
     - tdtb_hold and dor4_hold require 10 ms with the clock stopped, each node within 20%
       of VDD of its rail, from both starts, and the quiet span runs at tmax 1 us.
       Leakage figures come from ngspice only.
     - benches/dor4_keeper_low.sp in ``make extracted benches`` at d3680cd: a copy of
       gw_dor4_1 without MKN leaves the band after 4076 us at tt_025C_1v80, but at
       ss_100C_1v60 its DYN stays in the band for 10 ms, so this bench tells a missing MKN
       at tt only. The deck sets gmin to 1e-15 S because ngspice's default of 1e-12 S
       leaks as much as the devices. tdtb_hold, dor4_hold and keeper_removed not built
       yet, Order 10.
   * - E1
     - A DITD error captured by gw_dor4_1 is cleared by the bit's next on-time change in
       CLK low, and a model written as CLK&(A|B|C|D) drops X while the cell holds it.
     - high
     - MKN holds DYN low, so X stays high until gw_dor4_1's clock falls, in the cell and in
       its Verilog model. The Liberty function holds for inputs that only rise.
     - cells/gw_dor4_1/gw_dor4_1.model.v holds X until CLK falls. benches/dor4_keeper_low.sp
       holds DYN low after the only high input has fallen (row D3). The block's gate-level
       test not built yet, Order 7, row plan:review3:captured_error_held in signoff/pending.
   * - E2
     - A DITD error on a bit that keeps its value is captured again in every cycle until
       acknowledged, so one late arrival counts more than once on bits 4 to 7.
     - high
     - gw_tdp5_1 clears the DITDs in every CLK low after the capture, and the block's SDC
       places its pulse there.
     - Not built yet, Order 7. Row plan:review3:ditd_cleared_each_cycle in signoff/pending.
   * - E3
     - A delay chain is slower for one D direction, so t_a exceeds t_edge without mismatch
       and a cross-check one step outside t_edge fails on a correct cell.
     - medium
     - t_a and t_edge are taken for each D direction and the wider of each printed.
     - Not built yet, Order 8. Row plan:review3:window_per_direction in signoff/pending.
   * - E4
     - abc maps static glue such as (a|b|c|d)&e onto gw_dor4_1 with a data net on CLK, and
       neither LVS nor a gate-level run with the same model notices.
     - high
     - Every library cell is kept out of synthesis, and a test counts the library's
       instances in the synthesised netlist.
     - Not built yet, Order 7. Row plan:review3:synthesis_dont_use in signoff/pending.
   * - F1
     - At ss_100C_1v60, 14 of 192 window-sweep runs stopped with "Timestep too small", all
       at steps 10 FO4 from an edge, so the wrong_mid rows and the chain band get no figure
       at ss.
     - high
     - Every D change of the window sweep, the wrong_mid steps and the chain band sits
       1 ps nearer its CLK edge than the FO4 grid. A solver stop stays a failed measure.
     - Not built yet, Orders 8 and 8a. Row plan:review4:ss_steps_off_grid in
       signoff/pending.
   * - F2
     - The chain band used least pulses measured only at the two sign-off corners, on
       chain-only netlists without the K stack or the hold cell, and tested the rising edge
       alone.
     - high
     - The band runs each rival's schematic with the candidate chain and measures, at each
       corner and supply, the least working pulse by bisection and the changes 10 FO4 from
       both edges in both directions. The extracted cells are judged again after the
       re-drawing.
     - Not built yet, Orders 8a and 8b. Row plan:review4:band_on_schematics in
       signoff/pending.
   * - F3
     - At 0.8 V only k = 1 points can hold the band, and gw_tdp5_1 has no point at all, yet
       the plan had no rule for an empty band.
     - medium
     - The band at the two sign-off corners binds. Elsewhere the pick is the point that
       holds down to the lowest supply, least energy at 1.8 V breaking ties, and each supply
       it fails is listed in signoff/pending.
     - Not built yet, Order 8a. Row plan:review4:empty_band_rule in signoff/pending.
   * - F4
     - gw_tdp5_1's RESET pulse, started after the falling edge, lasts 118 FO4 at 0.6 V
       against a 65 FO4 low phase, so RESET stays high into CLK high and a late change on
       bits 4 to 7 is lost.
     - high
     - At each corner and supply the pulse on four RESET loads must end a RESET recovery
       time before the next rising edge, and the datasheet states the lowest supply at
       which it does.
     - Not built yet, Orders 8a and 12. Row plan:review4:reset_fits_clk_low in
       signoff/pending. The Liberty at 9e62ebc already limits gw_tdp5_1's load to 3.47 fF,
       because a larger load truncates its pulse at tt_025C_1v80.
   * - F5
     - A Vmin judged by mid-phase changes alone passes gw_tdtb_1 at 0.40 V, where its
       pulse margin is under 2 or K discharges.
     - high
     - A Vmin trial passes only where the changes 10 FO4 from both edges give no wrong
       outcome and both pulse margins are 2 or more.
     - Not built yet, Order 11. Row plan:review4:vmin_shares_band_test in signoff/pending.
   * - gw_dor4_1 against or4_1
     - benches/dor4_vs_or4.sp set gw_dor4_1's extracted netlist beside or4_1's plain kit
       netlist, which has no junction areas and no wiring. That netlist is 22% faster at
       tt_025C_1v80 than or4_1's own layout, so the 8-site cell's ratio read 2.30 where the
       fair one was 1.81, and each resizing was judged against the wrong figure.
     - medium
     - The bench extracts or4_1 from the kit's layout with ``signoff extract`` and sets it
       beside gw_dor4_1 and the plain netlist in one deck, and the extracted ratio is the
       figure. gw_dor4_1 is redrawn in 9 sites with 0.58 um inputs, a 0.68 um foot, a
       0.30 um long MKP and MPO in two fingers of 0.96 um.
     - benches/dor4_vs_or4.sp in ``make extracted benches`` at d3680cd: CLK to X rise
       1.26 times or4_1's extracted A to X rise at tt_025C_1v80 and 1.32 times at
       ss_100C_1v60, with A's load 0.73 times or4_1's. tests/test_dor4_vs_or4.py holds
       both ratios to the 1.4 target and A's load to or4_1's in ``make test``, and holds
       the bench's rises of both cells and or4_1's load to a second deck,
       tests/cases/or4_rise_check.sp.
   * - second review, case 1
     - A RESET pulse in CLK high clears a fresh error in gw_ditd_1 before gw_dor4_1
       captures it, because RESET wins over a write.
     - high
     - RESET pulses lie wholly in CLK low, after gw_dor4_1 has captured. The block's SDC
       times both acknowledge edges that way, a run simulates it, and the datasheet states
       it.
     - Not built yet, Order 3 and 6 (gw_ditd_1) and Order 7 (block). Row
       plan:review2:ditd_reset_in_clk_low in signoff/pending.
   * - second review, case 2
     - Liberty's latch lets OpenSTA borrow time through CLK high, so timing accepts D
       arrivals that the cells report as errors.
     - medium
     - The block's SDC and the datasheet forbid time borrowing on D of gw_tdtb_1 and
       gw_ditd_1, and require D to settle before the rising CLK edge by the measured guard
       time.
     - Not built yet, Order 4 to 6 (Liberty) and Order 7 (block SDC). Row
       plan:review2:no_time_borrowing in signoff/pending.
   * - second review, case 3
     - With the clock stopped, no keeper holds gw_dor4_1's DYN low after its inputs fall,
       so a captured error leaks away.
     - high
     - The cell keeps MKN, an nfet_01v8 from DYN to the foot node F gated by X, which holds
       DYN low while X is high. It meets VGND only through the foot, so it does not fight
       the precharge.
     - benches/dor4_keeper_low.sp in ``make extracted benches`` at d3680cd: with MKN, DYN
       stays in its band for 10000 us from both starts at both corners. Study row dor4_hold not built
       yet, Order 10.
   * - second review, case 4
     - The ditd_margin bench measures only the write of 1, so a cell whose write of 0
       needs a longer pulse gets a margin that is too large.
     - medium
     - The bench measures the least pulse for each write, 0 to 1 and 1 to 0, and
       ditd_margin takes the longer of the two against the shorter of the cell's own
       pulses for the two D edges.
     - Not built yet, Order 9. Row spec:ditd_margin in signoff/pending.
   * - gw_tdp5_1 on four RESET pins
     - After a falling A, the pulse on four gw_ditd_1 RESET pins stays well below VDD and
       clears no hold cell at tt_025C_1v80 and ss_100C_1v60.
     - high
     - None yet (Order 9).
     - Row spec:tdp5_reset_margin in signoff/pending.

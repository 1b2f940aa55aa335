"""The characteriser's own checks: its reading of ngspice's printout, its table picks and bounds."""

import re
import shutil
import subprocess

import pytest

from conftest import ROOT, kit_root

EVENTS = {
    1: ["end_X"],
    2: ["delay_rise_X", "slew_rise_X", "end_X"],
    3: ["end_X"],
}
CHARGES = ["charge_power", "charge_well", "charge_input", "current_power", "current_well"]


def printout(change=None):
    """A whole printout of gw_dor4_1's arc group a, as its deck prints it: X rises at event 2."""
    lines = ["Circuit: * gw_dor4_1 a at tt_025c_1v80"]
    for slew in range(7):
        for load in range(7):
            for event, names in EVENTS.items():
                for name in names + CHARGES:
                    value = {"delay_rise_X": "1.2E-10", "slew_rise_X": "4.1E-11"}.get(name, "-1.5E-14")
                    if name == "end_X":
                        value = "1.8" if event > 1 else "1.4E-08"
                    lines.append(f"r 0 {slew} {load} {event} {name} {value}")
            lines.append(f"w 0 {slew} {load} span 1.6E-09")
    lines.append("done")
    text = "\n".join(lines) + "\n"
    return change(text) if change else text


def tcl(script, tmp_path):
    path = tmp_path / "check.tcl"
    path.write_text(f"source {ROOT / 'char' / 'run.tcl'}\ncd {ROOT}\n{script}\n")
    return subprocess.run(["tclsh", str(path)], capture_output=True, text=True, timeout=60)


def parse(text, tmp_path):
    (tmp_path / "ngspice.out").write_text(text)
    script = f"""
set arcs [deck::arcs cells/gw_dor4_1/gw_dor4_1.arcs]
if {{[catch {{run::parse_group [deck::read_file {tmp_path / 'ngspice.out'}] $arcs a 1.8}} message]}} {{
    puts stderr $message
    exit 1
}}
"""
    return tcl(script, tmp_path)


def test_whole_printout_passes(tmp_path):
    done = parse(printout(), tmp_path)
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("r 0 3 3 2 delay_rise_X 1.2E-10", "r 0 3 3 2 delay_rise_X 1.2E-1O"), "garbled line"),
    (lambda text: text.replace("r 0 3 3 2 slew_rise_X 4.1E-11", "r 0 3 3 2 slew_rise_X -1E+99"), "measure slew_rise_X failed"),
    (lambda text: text.replace("r 0 6 6 2 delay_rise_X 1.2E-10\n", ""), "no delay_rise_X at side state 0, slew 6, load 6"),
    (lambda text: text.replace("w 0 0 0 span 1.6E-09\n", ""), "no span"),
    (lambda text: text.replace("\ndone\n", "\n"), "stopped before the end"),
    (lambda text: "Error: measure  slew_rise  trig(TARG) : out of interval\n" + text, "ngspice: Error"),
    (lambda text: text.replace("r 0 2 5 2 end_X 1.8", "r 0 2 5 2 end_X 1.61"), "X did not settle after event 2"),
    (lambda text: text.replace("r 0 1 1 2 slew_rise_X 4.1E-11", "r 0 1 1 2 slew_rise_X 0"), "slew_rise_X is not positive"),
])
def test_bad_printout_fails(tmp_path, change, says):
    done = parse(printout(change), tmp_path)
    assert done.returncode == 1
    assert says in done.stderr


def test_settling_bound(tmp_path):
    """X must reach 90% of VDD: 1.62 V passes and 1.615 V fails."""
    good = parse(printout(lambda text: text.replace("r 0 2 5 2 end_X 1.8", "r 0 2 5 2 end_X 1.62")), tmp_path)
    assert good.returncode == 0, good.stderr
    bad = parse(printout(lambda text: text.replace("r 0 2 5 2 end_X 1.8", "r 0 2 5 2 end_X 1.615")), tmp_path)
    assert bad.returncode == 1


@pytest.mark.parametrize("count, passes", [(1, False), (2, True), (7, True), (8, False), ("seven", False)])
def test_load_count_bounds(tmp_path, count, passes):
    done = tcl(f"if {{[catch {{deck::columns {{loads {count}}}}} message]}} {{puts stderr $message; exit 1}}", tmp_path)
    assert (done.returncode == 0) == passes, done.stderr


WORST = """
source {liberty}
proc result {{delays slews}} {{
    set values {{}}
    foreach delay $delays slew $slews state {{0 1}} {{
        for {{set i 0}} {{$i < 7}} {{incr i}} {{
            for {{set j 0}} {{$j < 3}} {{incr j}} {{
                dict set values [list $state $i $j 1 delay_rise_X] $delay
                dict set values [list $state $i $j 1 slew_rise_X] $slew
                foreach name {{charge_power charge_well current_power current_well}} {{
                    dict set values [list $state $i $j 1 $name] 0.0
                }}
            }}
        }}
    }}
    set spans {{}}
    for {{set i 0}} {{$i < 7}} {{incr i}} {{
        for {{set j 0}} {{$j < 3}} {{incr j}} {{
            dict set spans [list 0 $i $j] 1e-9
            dict set spans [list 1 $i $j] 1e-9
        }}
    }}
    return [dict create values $values spans $spans sides {{{{A 1}} {{B 1}}}}]
}}
{body}
"""


@pytest.mark.parametrize("delays, slews", [("{1e-10 2e-10}", "{1e-11 3e-11}"), ("{2e-10 1e-10}", "{3e-11 1e-11}")])
def test_worst_side_state_either_order(tmp_path, delays, slews):
    """The slowest side state gives the delay and its own slew, whichever state it is."""
    body = f"puts [dict get [liberty::worst [list [result {delays} {slews}] 1] rise X 1.8 3] {{4 2}}]"
    done = tcl(WORST.format(liberty=ROOT / "char" / "liberty.tcl", body=body), tmp_path)
    assert done.returncode == 0, done.stderr
    delay, slew, _ = (float(word) for word in done.stdout.split())
    assert (delay, slew) == (2e-10, 3e-11)


def test_table_with_a_hole_fails(tmp_path):
    body = ("set r [result {1e-10 2e-10} {1e-11 3e-11}]\n"
            "dict unset r values {1 5 2 1 delay_rise_X}\n"
            "if {[catch {liberty::worst [list $r 1] rise X 1.8 3} message]} {puts stderr $message; exit 1}")
    done = tcl(WORST.format(liberty=ROOT / "char" / "liberty.tcl", body=body), tmp_path)
    assert done.returncode == 1
    assert "no figure for 1 5 2 1 delay_rise_X" in done.stderr


def test_pulse_truncated_one_load_past_the_table(tmp_path):
    """gw_tdp5_1's tables stop at the kit's third load: one load further, the pulse of a falling A
    stays below 80% of VDD at tt_025C_1v80, so a run over four loads fails."""
    kit_root()
    netlist = ROOT / "build" / "extracted" / "gw_tdp5_1.spice"
    if not netlist.is_file():
        pytest.fail("build/extracted/gw_tdp5_1.spice is missing: run `make extracted` first")
    for name in ("char", "signoff", "cells/gw_tdp5_1", "build/extracted"):
        (tmp_path / name).mkdir(parents=True, exist_ok=True)
    for name in ("deck.tcl", "run.tcl"):
        shutil.copy(ROOT / "char" / name, tmp_path / "char" / name)
    shutil.copy(ROOT / "signoff" / "guard_window.limits.toml", tmp_path / "signoff")
    shutil.copy(netlist, tmp_path / "build" / "extracted")
    arcs = (ROOT / "cells" / "gw_tdp5_1" / "gw_tdp5_1.arcs").read_text()
    assert "\nloads 3\n" in arcs
    (tmp_path / "cells" / "gw_tdp5_1" / "gw_tdp5_1.arcs").write_text(arcs.replace("\nloads 3\n", "\nloads 4\n"))
    done = subprocess.run(["tclsh", "char/run.tcl", "gw_tdp5_1", "tt_025C_1v80", "a"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode == 1
    assert re.search(r"measure slew_(rise|fall)_Y failed at side state 0, slew \d, load 3, event 2", done.stderr), \
        done.stderr


def fails(script, tmp_path):
    """Run script in tclsh after char/run.tcl; the exit status and the error message."""
    done = tcl(f"if {{[catch {{{script}}} message]}} {{puts stderr $message; exit 1}}\nputs $message", tmp_path)
    return done.returncode, done.stderr.strip() or done.stdout.strip()


@pytest.mark.parametrize("levels, level", [
    ("{CLK 1 A 1 B 0 C 0 D 0}", "0"), ("{CLK 1 A 0 B 0 C 0 D 0}", "1"), ("{CLK 0 A 1 B 1 C 1 D 1}", "1")])
def test_leakage_nodeset_expression(tmp_path, levels, level):
    """DYN's level from the arcs file: low only while CLK is high and an input is high."""
    status, said = fails(f"deck::evaluate {{!(CLK&(A|B|C|D))}} {levels}", tmp_path)
    assert (status, said) == (0, level)


@pytest.mark.parametrize("script, says", [
    ("deck::evaluate {!(CLK&(A|E))} {CLK 1 A 0}", "pin E has no level"),
    ("deck::evaluate {!(CLK&(A|))} {CLK 1 A 0}", "cannot evaluate"),
])
def test_bad_expression_fails(tmp_path, script, says):
    status, said = fails(script, tmp_path)
    assert status == 1 and says in said


def arcs_copy(tmp_path, old, new):
    text = (ROOT / "cells" / "gw_dor4_1" / "gw_dor4_1.arcs").read_text()
    assert old in text
    path = tmp_path / "gw_dor4_1.arcs"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, says", [
    ("loads 7\n", "", "has no loads"),
    ("loads 7\n", "loads 7\nspeed 1\n", "unknown key speed"),
    ("probed {dyn}", "probed {dyn", "not a dict"),
])
def test_bad_arcs_file_fails(tmp_path, old, new, says):
    status, said = fails(f"deck::arcs {arcs_copy(tmp_path, old, new)}", tmp_path)
    assert status == 1 and says in said


def test_input_both_moved_and_held_fails(tmp_path):
    path = arcs_copy(tmp_path, "start {A 0 CLK 0}\n        sides {{B 0 C 0 D 0}}",
                     "start {A 0 CLK 0}\n        sides {{A 0 B 0 C 0 D 0}}")
    script = (f"deck::group gw_dor4_1 {{name tt process tt vdd 1.8 temp 25}} a [deck::arcs {path}] "
              f"{ROOT / 'build' / 'extracted' / 'gw_dor4_1.spice'} /kit")
    status, said = fails(script, tmp_path)
    assert status == 1 and "input A must be in exactly one of start and the side state" in said


@pytest.mark.parametrize("text, passes", [
    (".subckt gw_dor4_1 A B X\n.ends\n", True),
    (".subckt gw_dor4_1 A B X\n.ends\n.subckt gw_dor4_1 A B X\n.ends\n", False),
    (".subckt other A B X\n.ends\n", False),
    ("* no subcircuit\n", False),
])
def test_netlist_must_hold_the_one_cell(tmp_path, text, passes):
    (tmp_path / "cell.spice").write_text(text)
    status, said = fails(f"deck::ports {tmp_path / 'cell.spice'} gw_dor4_1", tmp_path)
    assert (status == 0) == passes, said


@pytest.mark.parametrize("old, new, says", [
    ("vdd = 1.80", "vdd = 1.8O", "has vdd '1.8O'"),
    ("temp = 25\n", "\n", "a corner without temp"),
])
def test_garbled_corner_fails(tmp_path, old, new, says):
    text = (ROOT / "signoff" / "guard_window.limits.toml").read_text()
    assert old in text
    (tmp_path / "limits.toml").write_text(text.replace(old, new, 1))
    status, said = fails(f"deck::limits {tmp_path / 'limits.toml'}", tmp_path)
    assert status == 1 and says in said


LEAKAGE = "".join(f"l {state} 5.4E-12\n" for state in range(4)) + "done\n"


@pytest.mark.parametrize("text, says", [
    (LEAKAGE, ""),
    (LEAKAGE.replace("l 2 5.4E-12\n", ""), "no leakage for state 2"),
    (LEAKAGE.replace("l 2 5.4E-12", "l 2 5.4E-1Z"), "garbled line"),
    (LEAKAGE.replace("done\n", ""), "stopped before the end"),
    ("Error: singular matrix\n" + LEAKAGE, "ngspice: Error"),
])
def test_leakage_printout(tmp_path, text, says):
    (tmp_path / "leakage.out").write_text(text)
    status, said = fails(f"run::parse_leakage [deck::read_file {tmp_path / 'leakage.out'}] 4", tmp_path)
    assert (status == 0) == (says == ""), said
    assert says in said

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

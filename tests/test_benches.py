"""The keeper bench's filter, which deletes gw_dor4_1's keeper nfet, on hand-written netlists."""

import re
import shutil
import subprocess

import pytest

from conftest import ROOT

NETLIST = ROOT / "tests" / "cases" / "gw_dor4_1_schematic.spice"
KEEPER = "X7 dyn X f VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15\n"


def keeper_bench(tmp_path, netlist):
    """Run benches/dor4_keeper_low.sp in a copy of the project's layout with the netlist given."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "dor4_keeper_low.sp", tmp_path / "benches")
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "gw_dor4_1.spice").write_text(netlist)
    return subprocess.run(["ngspice", "-b", "benches/dor4_keeper_low.sp"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("change", ["missing", "doubled"])
def test_a_netlist_without_exactly_one_keeper_fails(tmp_path, change):
    text = NETLIST.read_text()
    text = text.replace(KEEPER, "") if change == "missing" else text.replace(KEEPER, KEEPER + KEEPER.replace("X7", "X11"))
    done = keeper_bench(tmp_path, text)
    assert done.returncode != 0
    assert "the keeper nfet filter does not match exactly one line" in done.stdout + done.stderr


def test_the_filter_matches_the_keeper_alone():
    deck = (ROOT / "benches" / "dor4_keeper_low.sp").read_text()
    pattern = next(line for line in deck.splitlines() if line.startswith("set keeper = ")).split("'")[1]
    hits = [line for line in NETLIST.read_text().splitlines(keepends=True) if re.search(pattern, line, re.I)]
    assert hits == [KEEPER]

"""The keeper bench's filter, which deletes gw_dor4_1's keeper nfet, on hand-written netlists, and
the decks of benches/ without the kit's root."""

import os
import re

import pytest

from conftest import ROOT, finish, start

NETLIST = ROOT / "tests" / "cases" / "gw_dor4_1_schematic.spice"
KEEPER = "X7 dyn X f VNB sky130_fd_pr__nfet_01v8 w=0.58 l=0.15\n"


def keeper_bench(tmp_path, netlist):
    """Run benches/dor4_keeper_low.sp in a copy of the project's layout with the netlist given."""
    return finish(start(tmp_path, ROOT / "benches" / "dor4_keeper_low.sp", {"gw_dor4_1.spice": netlist}))


@pytest.mark.parametrize("deck", sorted(path.name for path in (ROOT / "benches").glob("*.sp")))
def test_a_deck_without_pdk_root_fails(tmp_path, deck):
    netlists = {path.name: path.read_text() for path in (ROOT / "build" / "extracted").glob("*.spice")}
    if not netlists:
        pytest.fail("build/extracted holds no netlist: run `make extracted` first")
    environment = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    done = finish(start(tmp_path, ROOT / "benches" / deck, netlists, environment))
    assert done.returncode != 0
    assert re.search(r"could not find (library|include) file /sky130A/", done.stdout, flags=re.I)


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

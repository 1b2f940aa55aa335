"""benches/dor4_vs_or4.sp on the built gw_dor4_1 and the extracted or4_1: the rise target, the
rises and or4_1's load against a second deck, and the netlists it must refuse."""

import re

import pytest

from conftest import ROOT, figures, finish, start

BENCH = ROOT / "benches" / "dor4_vs_or4.sp"
CHECK = ROOT / "tests" / "cases" / "or4_rise_check.sp"
EXTRACTED = ROOT / "build" / "extracted"
OR4 = "sky130_fd_sc_hd__or4_1.spice"
DOR4 = "gw_dor4_1.spice"


def netlist(name):
    path = EXTRACTED / name
    if not path.is_file():
        pytest.fail(f"build/extracted/{name} is missing: run `make extracted` first")
    return path.read_text()


def netlists(or4):
    """The built gw_dor4_1 with or4 as the extracted or4_1, or with no or4_1 where or4 is None."""
    files = {DOR4: netlist(DOR4)}
    if or4 is not None:
        files[OR4] = or4
    return files


def garbled(change):
    text = netlist(OR4)
    subckt = re.search(r"^\.subckt .*\n", text, flags=re.M | re.I).group(0)
    return {"missing": None,
            "no_subckt": text.replace(subckt, ""),
            "two_subckt": text.replace(subckt, subckt + subckt),
            "no_ends": re.sub(r"^\.ends.*\n", "", text, flags=re.M | re.I)}[change]


REFUSED = ["missing", "no_subckt", "two_subckt", "no_ends"]

# gw_dor4_1's CLK to X rise against or4_1's A to X rise, both extracted
RISE_TARGET = 1.4


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The bench and the second deck on the extracted netlists, and the bench on each refused or4_1,
    run side by side, one thread each."""
    started = {"bench": start(tmp_path_factory.mktemp("bench"), BENCH, netlists(netlist(OR4))),
               "check": start(tmp_path_factory.mktemp("check"), CHECK, netlists(netlist(OR4)))}
    started.update({change: start(tmp_path_factory.mktemp(change), BENCH, netlists(garbled(change)))
                    for change in REFUSED})
    return {name: finish(process) for name, process in started.items()}


def test_extracted_cells_match_a_second_deck(runs):
    bench, check = figures(runs["bench"]), figures(runs["check"])
    assert bench["or4_a_x_rise_ps_tt"] == pytest.approx(check["or4_a_x_rise_ps_tt"], rel=0.02)
    assert bench["dor4_clk_x_rise_ps_tt"] == pytest.approx(check["dor4_clk_x_rise_ps_tt"], rel=0.02)
    # The ac sum and the charge integral are both the charge between settled states, so 2% is
    # well under A's largest coupling alone (0.16 fF to the NOR node, 10%).
    assert bench["or4_a_cap_ff_tt"] == pytest.approx(check["or4_a_cap_ff_tt"], rel=0.02)


@pytest.mark.parametrize("change", REFUSED)
def test_a_missing_or_garbled_or4_netlist_fails(runs, change):
    done = runs[change]
    assert done.returncode != 0
    assert "does not hold exactly one .subckt line" in done.stdout
    assert "could not find include file" in done.stdout.lower()


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_dor4_rise_and_load_against_or4(runs, corner):
    bench = figures(runs["bench"])
    assert bench[f"dor4_over_or4_rise_{corner}"] <= RISE_TARGET
    assert bench[f"dor4_over_or4_a_cap_{corner}"] <= 1.0

"""benches/ditd_phases.sp on gw_ditd_1's schematic: its figures against a second deck, and the
runs it must refuse."""

import re

import pytest

from conftest import ROOT, figures, finish, start

BENCH = ROOT / "benches" / "ditd_phases.sp"
CHECK = ROOT / "tests" / "cases" / "ditd_phases_check.sp"
NETLIST = "gw_ditd_1.spice"
VDD = 1.8
LOW = ["error_after_first_reset_tt", "error_before_high_change_tt", "error_after_low_change_tt",
       "error_after_second_reset_tt"]
HIGH = ["error_before_first_reset_tt", "error_after_high_change_tt"]


def schematic():
    """gw_ditd_1's CDL with its M lines as X lines, because the kit's devices are subcircuits."""
    text = (ROOT / "cells" / "gw_ditd_1" / "gw_ditd_1.cdl").read_text()
    return re.sub(r"^M", "XM", text, flags=re.M)


def misses(bench, vdd):
    """The ERROR figures outside their band: below 10% of VDD for LOW, above 90% for HIGH.
    A figure that is missing counts as a miss."""
    low = [name for name in LOW if not bench.get(name, vdd) < 0.1 * vdd]
    high = [name for name in HIGH if not bench.get(name, 0.0) > 0.9 * vdd]
    return low + high


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The bench and the second deck on the schematic and on a netlist without X, run side by
    side, one thread each."""
    without_x = re.sub(r"\bX\b", "X2", schematic())
    started = {
        "bench": start(tmp_path_factory.mktemp("bench"), BENCH, {NETLIST: schematic()}),
        "check": start(tmp_path_factory.mktemp("check"), CHECK, {NETLIST: schematic()}),
        "no_x": start(tmp_path_factory.mktemp("no_x"), BENCH, {NETLIST: without_x}),
        "check_no_x": start(tmp_path_factory.mktemp("check_no_x"), CHECK, {NETLIST: without_x}),
    }
    return {name: finish(process) for name, process in started.items()}


@pytest.fixture(scope="module")
def bench(runs):
    return figures(runs["bench"])


def test_error_is_cleared_by_reset_set_in_clk_high_and_cleared_in_clk_low(bench):
    # The bench starts the hold cell set, so the first RESET has an ERROR to clear.
    assert misses(bench, VDD) == []


def test_q_follows_d_in_clk_high(bench):
    assert bench["q_after_high_change_tt"] > 0.9 * VDD


@pytest.mark.parametrize("name", LOW + HIGH)
def test_a_level_just_past_its_limit_is_caught(name):
    passing = {**{low: 0.1 * VDD - 0.001 for low in LOW}, **{high: 0.9 * VDD + 0.001 for high in HIGH}}
    assert misses(passing, VDD) == []
    past = dict(passing, **{name: 0.1 * VDD + 0.001 if name in LOW else 0.9 * VDD - 0.001})
    assert misses(past, VDD) == [name]


@pytest.mark.parametrize("name", LOW + HIGH)
def test_a_missing_level_is_caught(name):
    passing = {**{low: 0.0 for low in LOW}, **{high: VDD for high in HIGH}}
    del passing[name]
    assert misses(passing, VDD) == [name]


def test_pulse_widths_match_a_second_deck(bench, runs):
    # The second deck counts X's 1 ps samples above half VDD.
    check = figures(runs["check"])
    for edge in ("rise", "fall"):
        assert bench[f"x_width_{edge}_tt"] == pytest.approx(check[f"x_width_{edge}_tt"], rel=0.02)


def test_a_missing_netlist_fails(tmp_path):
    done = finish(start(tmp_path, BENCH, {}))
    assert done.returncode != 0
    assert "could not find include file" in done.stdout.lower()


def test_a_netlist_without_x_fails(runs):
    assert runs["no_x"].returncode != 0
    assert "error: measure xwr failed at tt" in runs["no_x"].stdout


def test_the_second_deck_without_x_fails(runs):
    assert runs["check_no_x"].returncode != 0
    assert "error: x_width_rise failed" in runs["check_no_x"].stdout

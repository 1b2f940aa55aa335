"""benches/tdtb_phases.sp on gw_tdtb_1's schematic: its figures against a second deck, and the
runs it must refuse."""

import re

import pytest

from conftest import ROOT, figures, finish, start

BENCH = ROOT / "benches" / "tdtb_phases.sp"
CHECK = ROOT / "tests" / "cases" / "tdtb_phases_check.sp"
NETLIST = "gw_tdtb_1.spice"


def schematic():
    """gw_tdtb_1's CDL with its M lines as X lines, because the kit's devices are subcircuits."""
    text = (ROOT / "cells" / "gw_tdtb_1" / "gw_tdtb_1.cdl").read_text()
    return re.sub(r"^M", "XM", text, flags=re.M)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The bench and the second deck on the schematic, and the bench on a netlist without K,
    run side by side, one thread each."""
    started = {
        "bench": start(tmp_path_factory.mktemp("bench"), BENCH, {NETLIST: schematic()}),
        "check": start(tmp_path_factory.mktemp("check"), CHECK, {NETLIST: schematic()}),
        "no_k": start(tmp_path_factory.mktemp("no_k"), BENCH, {NETLIST: re.sub(r"\bK\b", "K2", schematic())}),
    }
    return {name: finish(process) for name, process in started.items()}


@pytest.fixture(scope="module")
def bench(runs):
    return figures(runs["bench"])


@pytest.mark.parametrize("corner, vdd", [("tt", 1.8), ("ss", 1.6)])
def test_error_rises_in_clk_high_holds_and_clears(bench, corner, vdd):
    assert bench[f"error_before_high_change_{corner}"] < 0.1 * vdd
    assert bench[f"error_after_high_change_{corner}"] > 0.9 * vdd
    assert bench[f"error_low_phase_{corner}"] > 0.9 * vdd
    assert bench[f"error_after_low_change_{corner}"] > 0.9 * vdd
    assert bench[f"error_after_next_rise_{corner}"] < 0.1 * vdd


def test_pulse_width_and_k_match_a_second_deck(bench, runs):
    # The second deck counts P's 1 ps samples above half VDD and takes K's least sample.
    check = figures(runs["check"])
    for edge in ("rise", "fall"):
        assert bench[f"p_width_{edge}_tt"] == pytest.approx(check[f"p_width_{edge}_tt"], rel=0.02)
    assert bench["k_min_low_change_tt"] == pytest.approx(check["k_min_low_change_tt"], abs=0.005)


def test_a_missing_netlist_fails(tmp_path):
    done = finish(start(tmp_path, BENCH, {}))
    assert done.returncode != 0
    assert "could not find include file" in done.stdout.lower()


def test_a_netlist_without_k_fails(runs):
    assert runs["no_k"].returncode != 0
    assert "error: measure klow failed at tt" in runs["no_k"].stdout

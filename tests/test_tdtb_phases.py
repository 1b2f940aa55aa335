"""benches/tdtb_phases.sp on gw_tdtb_1's schematic: its figures against a second deck, and the
runs it must refuse."""

import re
import shutil
import subprocess

import pytest

from conftest import ROOT

BENCH = ROOT / "benches" / "tdtb_phases.sp"
CHECK = ROOT / "tests" / "cases" / "tdtb_phases_check.sp"


def schematic():
    """gw_tdtb_1's CDL with its M lines as X lines, because the kit's devices are subcircuits."""
    text = (ROOT / "cells" / "gw_tdtb_1" / "gw_tdtb_1.cdl").read_text()
    return re.sub(r"^M", "XM", text, flags=re.M)


def run(tmp_path, deck, netlist):
    """Run deck in a copy of the project's layout with netlist as the extracted cell."""
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "benches").mkdir(exist_ok=True)
    shutil.copy(deck, tmp_path / "benches" / deck.name)
    extracted = tmp_path / "build" / "extracted"
    extracted.mkdir(parents=True, exist_ok=True)
    if netlist is not None:
        (extracted / "gw_tdtb_1.spice").write_text(netlist)
    return subprocess.run(["ngspice", "-b", f"benches/{deck.name}"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=600, stdin=subprocess.DEVNULL)


def figures(done):
    """{name: value} of the deck's `name = value` lines; a run that failed has none."""
    if done.returncode != 0:
        raise AssertionError(f"ngspice exited with {done.returncode}: {done.stdout[-2000:]}")
    found = re.findall(r"^([a-z][a-z0-9_]*) = (\S+)$", done.stdout, flags=re.M)
    return {name: float(value) for name, value in found}


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return figures(run(tmp_path_factory.mktemp("bench"), BENCH, schematic()))


@pytest.mark.parametrize("corner, vdd", [("tt", 1.8), ("ss", 1.6)])
def test_error_rises_in_clk_high_holds_and_clears(bench, corner, vdd):
    assert bench[f"error_before_high_change_{corner}"] < 0.1 * vdd
    assert bench[f"error_after_high_change_{corner}"] > 0.9 * vdd
    assert bench[f"error_low_phase_{corner}"] > 0.9 * vdd
    assert bench[f"error_after_low_change_{corner}"] > 0.9 * vdd
    assert bench[f"error_after_next_rise_{corner}"] < 0.1 * vdd


def test_pulse_width_and_k_match_a_second_deck(bench, tmp_path):
    # The second deck counts P's 1 ps samples above half VDD and takes K's least sample.
    check = figures(run(tmp_path, CHECK, schematic()))
    for edge in ("rise", "fall"):
        assert bench[f"p_width_{edge}_tt"] == pytest.approx(check[f"p_width_{edge}_tt"], rel=0.02)
    assert bench["k_min_low_change_tt"] == pytest.approx(check["k_min_low_change_tt"], abs=0.005)


def test_a_missing_netlist_fails(tmp_path):
    done = run(tmp_path, BENCH, None)
    assert done.returncode != 0
    assert "could not find include file" in (done.stdout + done.stderr).lower()


def test_a_netlist_without_k_fails(tmp_path):
    done = run(tmp_path, BENCH, re.sub(r"\bK\b", "K2", schematic()))
    assert done.returncode != 0
    assert "error: measure klow failed at tt" in done.stdout

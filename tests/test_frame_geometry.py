"""The frame procs' arithmetic against hand calculations and the yield table."""

import pytest

from conftest import numbers, tcl, yield_rules

LI_SPACE = float(yield_rules()["ys_li"]["required"])


def test_contact_column_right_of_a_gate_by_hand():
    # gate half-length 0.075 + licon-to-gate 0.06 = 0.135; + licon 0.17 = 0.305
    assert numbers(tcl("puts [gw::sd 1.0 0.15 1]").stdout) == pytest.approx([1.135, 1.305])
    assert numbers(tcl("puts [gw::sd 1.0 0.30 -1]").stdout) == pytest.approx([0.62, 0.79])


def test_gate_contact_centre_by_hand():
    # left of the gate: 1.0 - 0.125 - 0.085 = 0.79; row A: 1.125 + 0.085 = 1.21
    assert numbers(tcl("puts [gw::pad_at 1.0 -1 A]").stdout) == pytest.approx([0.79, 1.21])
    assert numbers(tcl("puts [gw::pad_at 1.0 1 B]").stdout) == pytest.approx([1.21, 1.555])


def side_gap(l, pad_gap=None):
    """li1 gap between a left gate contact's pad and the contact column right of the gate."""
    change = f"dict set gw::rule pad_gap {pad_gap}" if pad_gap is not None else ""
    out = tcl(f"""{change}
        lassign [gw::pad_at 1.0 -1 A] cx -
        set pad_right [expr {{$cx + [gw::r licon] / 2.0 + [gw::r li_licon_end]}}]
        puts [expr {{[lindex [gw::sd 1.0 {l} 1] 0] - $pad_right}}]""").stdout
    return float(out)


@pytest.mark.parametrize("l", [0.15, 0.30])
def test_side_contact_keeps_the_yield_li_space(l):
    assert side_gap(l) >= LI_SPACE - 1e-9


def test_side_contact_one_grid_step_closer_breaks_the_li_space():
    assert side_gap(0.15, pad_gap=0.12) < LI_SPACE - 1e-9


def row_b_room(wp):
    """pfet diffusion bottom minus (row B licon top + licon-to-pdiff spacing)."""
    return float(tcl(f"puts [expr {{[gw::f pdiff_y1] - {wp} - [gw::row_y B] - [gw::r licon] - [gw::r pc_pdiff]}}]").stdout)


def test_row_b_fits_under_a_056_pfet_and_not_a_step_wider():
    assert row_b_room(0.56) >= -1e-9
    assert row_b_room(0.565) < -1e-9


def test_unknown_row_fails():
    done = tcl("gw::row_y Z", check=False)
    assert done.returncode != 0 and "unknown row Z" in done.stderr


def test_garbled_side_fails():
    done = tcl("gw::pad_at 1.0 2 A", check=False)
    assert done.returncode != 0 and "side is -1, 0 or 1" in done.stderr

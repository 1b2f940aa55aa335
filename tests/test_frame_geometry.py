"""The frame procs' arithmetic against hand calculations and the yield table."""

import shutil
import subprocess

import pytest

from conftest import MAGICRC, ROOT, numbers, tcl, yield_rules

LI_SPACE = float(yield_rules()["ys_li"]["required"])
DIFF_SPACE = float(yield_rules()["ys_diff"]["required"])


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


def pitch(name, la, lb, change=""):
    """A pitch proc's value in tclsh, after an optional rule change."""
    return float(tcl(f"{change}\nputs [gw::{name} {la} {lb}]").stdout)


def rule(key):
    return float(tcl(f"puts [gw::r {key}]").stdout)


def test_contacted_pitch_by_hand():
    # 0.075 + 0.06 + 0.17 + 0.06 + 0.075 = 0.44
    assert pitch("contacted_pitch", 0.15, 0.15) == pytest.approx(0.44)
    # 0.15 + 0.06 + 0.17 + 0.06 + 0.075 = 0.515
    assert pitch("contacted_pitch", 0.30, 0.15) == pytest.approx(0.515)


def test_step_pitch_by_hand():
    # 0.075 + 0.25 + 0.075 + 0.075 = 0.475
    assert pitch("step_pitch", 0.15, 0.15) == pytest.approx(0.475)
    # 0.15 + 0.25 + 0.075 + 0.075 = 0.55
    assert pitch("step_pitch", 0.30, 0.15) == pytest.approx(0.55)


def test_break_pitch_by_hand():
    # 0.075 + 2 * (0.06 + 0.17 + 0.06) + 0.275 + 0.075 = 1.005
    assert pitch("break_pitch", 0.15, 0.15) == pytest.approx(1.005)
    # 0.15 + 2 * (0.06 + 0.17 + 0.06) + 0.275 + 0.075 = 1.08
    assert pitch("break_pitch", 0.30, 0.15) == pytest.approx(1.08)


def test_break_pitch_moves_with_the_yield_diff_space():
    before = pitch("break_pitch", 0.15, 0.15)
    after = pitch("break_pitch", 0.15, 0.15, change="dict set gw::rule diff_space 0.270")
    assert before - after == pytest.approx(0.005, abs=1e-9)


@pytest.mark.parametrize("la, lb", [(0.15, 0.15), (0.30, 0.15)])
def test_pitches_keep_their_spacings(la, lb):
    gates = la / 2 + lb / 2
    contact = rule("licon")
    island = rule("licon_gate") + contact + rule("licon_diff_end")
    assert pitch("contacted_pitch", la, lb) - gates - contact >= 2 * rule("licon_gate") - 1e-9
    assert pitch("step_pitch", la, lb) - gates >= rule("diff_ext") + rule("poly_diff") - 1e-9
    assert pitch("break_pitch", la, lb) - gates - 2 * island == pytest.approx(DIFF_SPACE, abs=1e-9)


def magic(tmp_path, script):
    """Run Magic in batch on gw_layout.tcl, a new 8-site cell and script, and return its result lines."""
    if not shutil.which("magic"):
        pytest.fail("magic is not on PATH")
    path = tmp_path / "probe.tcl"
    path.write_text(f"source {ROOT / 'layout' / 'gw_layout.tcl'}\ngw::cell_begin gw_probe 8\n{script}\nquit -noprompt\n")
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(path)],
                          cwd=tmp_path, capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr
    return [line.removeprefix("result: ") for line in done.stdout.splitlines() if line.startswith("result: ")]


def caught(call):
    """A Magic script line that prints ok, or the error that call raised."""
    return f'if {{[catch {{{call}}} message]}} {{ puts "result: error $message" }} else {{ puts "result: ok" }}'


def painted():
    """Magic script lines that print the layers painted over the 8-site frame."""
    return 'gw::box -1 -1 5 4\nselect area\nputs "result: [lindex [what -list] 0]"'


@pytest.mark.parametrize("side", ["n", "p"])
def test_step_at_step_pitch_passes(tmp_path, side):
    # 1.475 - 1.0 = 0.475, the step pitch of two 0.15 um gates
    assert magic(tmp_path, caught(f"gw::step {side} 1.0 0.15 0.65 1.475 0.15 0.42")) == ["ok"]


@pytest.mark.parametrize("side", ["n", "p"])
def test_step_one_grid_step_closer_fails_and_names_both_gates(tmp_path, side):
    out = magic(tmp_path, caught(f"gw::step {side} 1.0 0.15 0.65 1.47 0.15 0.42"))
    assert out == ["error gw::step: gates at 1.0 and 1.47 are too close for a width step"]


def test_step_of_equal_widths_draws_nothing_even_when_closer(tmp_path):
    out = magic(tmp_path, caught("gw::step n 1.0 0.15 0.42 1.47 0.15 0.42") + "\n" + painted())
    assert out == ["ok", ""]


def test_pad_li1_box_by_hand(tmp_path):
    out = magic(tmp_path, 'puts "result: [gw::pad 1.085 0.15 1.0 1.2 x]"\nputs "result: [gw::pad 1.085 0.15 1.0 1.2 y]"')
    # x from 1.0 - 0.08 = 0.92 to 1.0 + 0.17 + 0.08 = 1.25, y from 1.2 to 1.37
    assert numbers(out[0]) == pytest.approx([0.92, 1.2, 1.25, 1.37])
    # x from 1.0 to 1.17, y from 1.2 - 0.08 = 1.12 to 1.2 + 0.17 + 0.08 = 1.45
    assert numbers(out[1]) == pytest.approx([1.0, 1.12, 1.17, 1.45])


def test_pad_with_a_bad_enc_fails(tmp_path):
    assert magic(tmp_path, caught("gw::pad 1.085 0.15 1.0 1.2 z")) == ["error gw::pad: enc is x or y"]

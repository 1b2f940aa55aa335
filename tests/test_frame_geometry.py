"""The frame procs' arithmetic against hand calculations and the yield table."""

import shutil
import subprocess

import pytest

from conftest import ROOT, magicrc, numbers, tcl, yield_rules

DIFF_SPACE = float(yield_rules()["ys_diff"]["required"])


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
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(path)],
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

"""The characteriser's tt Liberty for gw_dor4_1 against a second deck, a hand calculation of A's
capacitance and half C V^2, and deck::limits on a wrong kit."""

import re
import subprocess

import pytest

from conftest import ROOT, figures, finish, kit_root, start

LIBERTY = ROOT / "lib" / "guard_window__tt_025C_1v80.lib"
CHECK = ROOT / "tests" / "cases" / "dor4_clk_check.sp"
NETLIST = ROOT / "build" / "extracted" / "gw_dor4_1.spice"
LIMITS = ROOT / "signoff" / "guard_window.limits.toml"
SLEWS = [0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.6507428, 1.5]
LOADS = [0.0005, 0.00131775, 0.00347293, 0.009152908, 0.02412249, 0.06357482, 0.1675515]
STATES = ["a", "b", "c", "d", "ab", "ac", "ad", "bc", "bd", "cd", "abc", "abd", "acd", "bcd", "abcd"]
VDD = 1.8
EPSILON_OX = 3.9 * 8.854e-12

GROUP = re.compile(r'^(\w+)\s*\(\s*"?([^"]*?)"?\s*\)\s*\{$')
SIMPLE = re.compile(r"^(\w+)\s*:\s*(.+?)\s*;$")
COMPLEX = re.compile(r"^(\w+)\s*\((.*)\)\s*;$")


def liberty(text):
    """A Liberty file as nested groups, each {type, name, attributes, groups}. Every line must
    open or close a group or hold one attribute."""
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"\\\n", " ", text)
    root = {"type": "", "name": "", "attributes": {}, "groups": []}
    stack = [root]
    for line in (line.strip() for line in text.splitlines()):
        if not line:
            continue
        if line == "}":
            if len(stack) == 1:
                raise ValueError("a } closes no group")
            stack.pop()
        elif match := GROUP.match(line):
            group = {"type": match[1], "name": match[2], "attributes": {}, "groups": []}
            stack[-1]["groups"].append(group)
            stack.append(group)
        elif match := SIMPLE.match(line):
            stack[-1]["attributes"].setdefault(match[1], []).append(match[2].strip('"'))
        elif match := COMPLEX.match(line):
            stack[-1]["attributes"].setdefault(match[1], []).append(match[2].strip())
        else:
            raise ValueError(f"unparsed Liberty line: {line}")
    if len(stack) != 1:
        raise ValueError(f"group {stack[-1]['type']} ({stack[-1]['name']}) is not closed")
    return root


def only(found, what):
    if len(found) != 1:
        raise LookupError(f"{len(found)} of {what}, not one")
    return found[0]


def child(group, kind, name=None):
    return only([each for each in group["groups"] if each["type"] == kind and name in (None, each["name"])],
                f"{kind} ({name}) in {group['type']} ({group['name']})")


def attribute(group, key):
    return only(group["attributes"].get(key, []), f"{key} in {group['type']} ({group['name']})")


def related(group, kind, pin):
    return only([each for each in group["groups"] if each["type"] == kind
                 and each["attributes"].get("related_pin") == [pin]], f"{kind} of {pin} in {group['name']}")


def table(group, kind):
    """A 7 by 7 table, checked against the kit's slews and loads."""
    found = child(group, kind)
    index_1 = [float(word) for word in attribute(found, "index_1").strip('"').split(",")]
    index_2 = [float(word) for word in attribute(found, "index_2").strip('"').split(",")]
    if index_1 != pytest.approx(SLEWS, rel=1e-6) or index_2 != pytest.approx(LOADS, rel=1e-6):
        raise ValueError(f"{kind} is not on the kit's slews and loads")
    quoted = re.findall(r'"([^"]*)"', attribute(found, "values"))
    rows = [[float(word) for word in row.split(",")] for row in quoted]
    if len(rows) != 7 or any(len(row) != 7 for row in rows):
        raise ValueError(f"{kind} is not 7 by 7")
    return rows


def output_x(text):
    return child(child(child(liberty(text), "library"), "cell", "gw_dor4_1"), "pin", "X")


def agrees(deck_ps, liberty_ps):
    """Within 2% of the Liberty's figure or 2 ps, whichever is larger."""
    return abs(deck_ps - liberty_ps) <= max(0.02 * liberty_ps, 2.0)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The second deck on the extracted gw_dor4_1 and on a copy whose X port is renamed, run side
    by side, one thread each."""
    if not NETLIST.is_file():
        pytest.fail("build/extracted/gw_dor4_1.spice is missing: run `make extracted` first")
    text = NETLIST.read_text()
    without_x = re.sub(r"^(\.subckt gw_dor4_1 .*) X$", r"\1 X2", text, flags=re.M)
    assert without_x != text
    started = {"check": start(tmp_path_factory.mktemp("check"), CHECK, {NETLIST.name: text}),
               "no_x": start(tmp_path_factory.mktemp("no_x"), CHECK, {NETLIST.name: without_x})}
    return {name: finish(process) for name, process in started.items()}


def test_clk_delays_match_a_second_deck(runs):
    deck = figures(runs["check"])
    timing = related(output_x(LIBERTY.read_text()), "timing", "CLK")
    for edge in ("rise", "fall"):
        states = [deck[f"clk_x_{edge}_ps_{state}"] for state in STATES]
        assert deck[f"clk_x_{edge}_ps_tt"] == max(states)
        liberty_ps = table(timing, f"cell_{edge}")[2][2] * 1000
        assert agrees(deck[f"clk_x_{edge}_ps_tt"], liberty_ps), \
            f"{edge}: deck {deck[f'clk_x_{edge}_ps_tt']} ps, Liberty {liberty_ps} ps"


@pytest.mark.parametrize("deck_ps, liberty_ps, agreed", [
    (51.99, 50.0, True), (52.01, 50.0, False), (48.01, 50.0, True), (47.99, 50.0, False),
    (305.99, 300.0, True), (306.01, 300.0, False), (294.01, 300.0, True), (293.99, 300.0, False)])
def test_agreement_is_the_larger_of_2_percent_and_2_ps(deck_ps, liberty_ps, agreed):
    assert agrees(deck_ps, liberty_ps) == agreed


def test_the_second_deck_without_x_fails(runs):
    assert runs["no_x"].returncode != 0
    assert "error: a measure of xa failed" in runs["no_x"].stdout


def test_the_second_deck_without_a_netlist_fails(tmp_path):
    done = finish(start(tmp_path, CHECK, {}))
    assert done.returncode != 0
    assert "could not find include file" in done.stdout.lower()


def changed_x(old, new):
    """The tt Liberty with the first old after gw_dor4_1's pin X made new."""
    text = LIBERTY.read_text()
    pin = text.index('pin ("X")', text.index('cell ("gw_dor4_1")'))
    changed = text[:pin] + text[pin:].replace(old, new, 1)
    assert changed != text
    return changed


@pytest.mark.parametrize("old, new", [
    ("cell_fall (", "cell_fell ("), ("0.3618970000", "0.36189x0000"), (", 0.3618970000", ""),
    ("cell_fall (", "cell_fall ( {"),
    ('"CLK";\n                timing_sense', '"CLKB";\n                timing_sense')])
def test_a_missing_or_garbled_liberty_fails(old, new):
    with pytest.raises((LookupError, ValueError)):
        table(related(output_x(changed_x(old, new)), "timing", "CLK"), "cell_fall")


def test_an_unclosed_liberty_fails():
    text = LIBERTY.read_text()
    with pytest.raises(ValueError):
        liberty(text[:text.rindex("}")])


def a_load(netlist):
    """The gate area in um^2 of every device whose gate is A, and the sum of Cw to A in F."""
    area, wiring, ports = 0.0, 0.0, None
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "gw_dor4_1":
            ports = words[2:]
        elif words[0].lower() == ".ends":
            continue
        elif words[0].startswith("X") and len(words) >= 8:
            sizes = dict(word.split("=", 1) for word in words[6:])
            if words[2] == "A":
                area += float(sizes["w"]) * float(sizes["l"])
        elif words[0].startswith("Cw") and len(words) == 4:
            if "A" in words[1:3]:
                wiring += float(words[3])
        else:
            raise ValueError(f"unparsed netlist line: {line}")
    if ports is None or "A" not in ports:
        raise ValueError("no gw_dor4_1 subcircuit with a port A")
    if area <= 0:
        raise ValueError("no device has A as its gate")
    return area, wiring


def tt_nfet(kit):
    """The text of sky130_fd_pr__nfet_01v8's subcircuit in the files of the kit's tt section."""
    combined = kit / "sky130A" / "libs.tech" / "combined"
    section = re.search(r"^\.lib tt\s*$(.*?)^\.endl tt\s*$", (combined / "sky130.lib.spice").read_text(),
                        flags=re.M | re.S)
    if section is None:
        raise LookupError("the kit's library has no tt section")
    found = []
    for include in re.findall(r'^\.include\s+"?([^"\s]+)"?', section[1], flags=re.M):
        found += re.findall(r"^\.subckt\s+sky130_fd_pr__nfet_01v8\s.*?^\.ends\b",
                            (combined / include).read_text(), flags=re.M | re.S)
    return only(found, "sky130_fd_pr__nfet_01v8 subcircuits in the tt section")


def oxide(subcircuit):
    """toxe in m, which every bin of the subcircuit must give as the same number."""
    models = len(re.findall(r"^\.model\s", subcircuit, flags=re.M))
    values = re.findall(r"\btoxe\s*=\s*(\S+)", subcircuit)
    if models == 0 or len(values) != models:
        raise ValueError(f"{len(values)} toxe for {models} models")
    thicknesses = {float(value) for value in values}
    if len(thicknesses) != 1:
        raise ValueError(f"toxe differs between bins: {sorted(thicknesses)}")
    return thicknesses.pop()


def within(hand, liberty_value, band):
    return abs(hand - liberty_value) <= band * liberty_value


def test_a_capacitance_matches_a_hand_calculation():
    # toxe is taken as the models' literal, because their deltox line is commented out and the
    # corner's sw_tox_lv_corner scales only the overlap capacitances
    thickness = oxide(tt_nfet(kit_root()))
    area, wiring = a_load(NETLIST.read_text())
    hand_pf = (area * 1e-12 * EPSILON_OX / thickness + wiring) * 1e12
    cell = child(child(liberty(LIBERTY.read_text()), "library"), "cell", "gw_dor4_1")
    liberty_pf = float(attribute(child(cell, "pin", "A"), "capacitance"))
    assert within(hand_pf, liberty_pf, 0.25), (
        f"hand {hand_pf:.6f} pF (gates {area:.4f} um2 at toxe {thickness:g} m, wiring {wiring:.4g} F), "
        f"Liberty {liberty_pf:.6f} pF")


@pytest.mark.parametrize("hand, agreed", [(1.249, True), (1.251, False), (0.751, True), (0.749, False)])
def test_capacitance_band_is_25_percent(hand, agreed):
    assert within(hand, 1.0, 0.25) == agreed


@pytest.mark.parametrize("change", ["no_gate", "no_port", "unparsed", "no_width"])
def test_a_missing_or_garbled_netlist_fails(change):
    text = NETLIST.read_text()
    changed = {"no_gate": re.sub(r"^(X\d+ \S+) A ", r"\1 A2 ", text, flags=re.M),
               "no_port": text.replace(".subckt gw_dor4_1 A ", ".subckt gw_dor4_1 A2 "),
               "unparsed": text.replace("Cw0 A B", "Cw0 A B 1", 1),
               "no_width": re.sub(r"^(X\d+ \S+ A .*) w=\S+", r"\1", text, flags=re.M)}[change]
    assert changed != text
    with pytest.raises((KeyError, ValueError)):
        a_load(changed)


@pytest.mark.parametrize("change", ["binned", "expression", "missing"])
def test_an_oxide_that_is_binned_or_unparsed_fails(change):
    subcircuit = {"binned": ".model one.1 nmos\n+ toxe = 4.148E-9\n.model one.2 nmos\n+ toxe = 4.2E-9\n",
                  "expression": ".model one.1 nmos\n+ toxe = {sw_tox_lv}\n",
                  "missing": ".model one.1 nmos\n+ toxm = 4.148E-9\n"}[change]
    with pytest.raises(ValueError):
        oxide(subcircuit)


def energy_ratios(rise, fall):
    """Per slew row, the change of rise_power and of fall_power from the sixth load to the last,
    over half C V^2 of that change of load."""
    half = 0.5 * (LOADS[6] - LOADS[5]) * VDD**2
    return [((r[6] - r[5]) / half, (f[6] - f[5]) / half) for r, f in zip(rise, fall, strict=True)]


def energy_misses(rise, fall):
    """The slew rows whose rise ratio is outside 0.9 to 1.1 or fall ratio outside -1.1 to -0.9."""
    return [row for row, (up, down) in enumerate(energy_ratios(rise, fall))
            if not (0.9 <= up <= 1.1 and -1.1 <= down <= -0.9)]


def test_clk_energy_grows_by_half_c_v_squared():
    power = related(output_x(LIBERTY.read_text()), "internal_power", "CLK")
    rise, fall = table(power, "rise_power"), table(power, "fall_power")
    assert energy_misses(rise, fall) == [], energy_ratios(rise, fall)


def tables(up, down):
    """Seven equal rows whose rise and fall change by up and down times half C V^2 at the last load."""
    half = 0.5 * (LOADS[6] - LOADS[5]) * VDD**2
    return [[0.02] * 6 + [0.02 + up * half]] * 7, [[0.03] * 6 + [0.03 + down * half]] * 7


@pytest.mark.parametrize("up, down, missed", [
    (1.0, -1.0, []), (1.099, -1.099, []), (0.901, -0.901, []),
    (1.101, -1.0, list(range(7))), (0.899, -1.0, list(range(7))),
    (1.0, -1.101, list(range(7))), (1.0, -0.899, list(range(7))),
    (2.0, -1.0, list(range(7))), (1.0, -2.0, list(range(7))), (-1.0, 1.0, list(range(7)))])
def test_energy_band_catches_a_factor_of_2_and_a_swapped_sign(up, down, missed):
    assert energy_misses(*tables(up, down)) == missed


def test_one_row_past_the_energy_band_is_caught():
    rise, fall = tables(1.0, -1.0)
    half = 0.5 * (LOADS[6] - LOADS[5]) * VDD**2
    rise[3] = [0.02] * 6 + [0.02 + 1.101 * half]
    assert energy_misses(rise, fall) == [3]


def test_missing_fall_power_fails():
    with pytest.raises(LookupError):
        table(related(output_x(changed_x("fall_power (", "fall_powder (")), "internal_power", "CLK"), "fall_power")


def limits(path, folder):
    """tclsh on char/deck.tcl's deck::limits of path, from the project's root."""
    # the script goes in a file, because tclsh reading stdin carries on past an error and exits 0
    script = folder / "limits.tcl"
    script.write_text(f"source char/deck.tcl\nputs [deck::limits {path}]\n")
    return subprocess.run(["tclsh", str(script)], cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_the_real_limits_pass(tmp_path):
    done = limits(LIMITS, tmp_path)
    assert done.returncode == 0, done.stderr
    assert "tt_025C_1v80" in done.stdout and "ss_100C_1v60" in done.stdout


def test_a_wrong_kit_fails_naming_it(tmp_path):
    text = LIMITS.read_text()
    path = tmp_path / "nokit.limits.toml"
    path.write_text(text.replace('kit = "sky130"', 'kit = "nokit"'))
    assert path.read_text().count('kit = "nokit"') == 1
    done = limits(path, tmp_path)
    assert done.returncode != 0
    assert "nokit" in done.stderr


def test_a_missing_limits_file_fails(tmp_path):
    done = limits(tmp_path / "none.toml", tmp_path)
    assert done.returncode != 0
    assert "cannot read" in done.stderr

import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT, magicrc

CASES = ROOT / "tests" / "cases" / "yield_cases.tcl"
TABLE = ROOT / "yield" / "rules.tsv"


def check(*arguments):
    return subprocess.run(
        ["magic", "-dnull", "-noconsole", "-norcfile", str(ROOT / "yield" / "check.tcl"), *map(str, arguments)],
        capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL, cwd=ROOT)


def report(out, cell):
    return (out / f"{cell}.txt").read_text().splitlines()


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """Reports of every drawn case, by name."""
    base = tmp_path_factory.mktemp("yield")
    gds, library, out = base / "gds", base / "library", base / "out"
    drawn = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(CASES), str(gds)],
                           capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)
    names = sorted(path.stem for path in gds.glob("*.gds"))
    assert drawn.returncode == 0 and len(names) == 25, drawn.stdout[-2000:] + drawn.stderr[-2000:]
    for name in names:
        (library / name).mkdir(parents=True)
        (library / name / f"{name}.tcl").write_text(f"# drawn by {CASES.relative_to(ROOT)}\n")
    done = check("-library", library, "-gds", gds, "-out", out, *names)
    assert done.returncode == 1, done.stderr
    return {name: report(out, name) for name in names}


def verdict(lines):
    return lines[0].split(":")[0].split()[1]


def broken(lines):
    return [line.split()[0] for line in lines[1:]]


@pytest.mark.parametrize("layer, rule", [("poly", "ys_poly"), ("diff", "ys_diff"), ("li", "ys_li"), ("met1", "ys_met1")])
def test_spacing_at_the_required_value_passes_and_one_step_under_fails(cases, layer, rule):
    assert verdict(cases[f"spacing_{layer}_at"]) == "pass"
    assert broken(cases[f"spacing_{layer}_under"]) == [rule]


def test_corners_are_euclidean(cases):
    assert verdict(cases["spacing_corner_far"]) == "pass"
    assert broken(cases["spacing_corner_near"]) == ["ys_li"]


@pytest.mark.parametrize("case", ["spacing_least_x", "spacing_least_y"])
def test_the_least_of_two_gaps_is_reported_in_either_order(cases, case):
    lines = cases[case]
    assert len(lines) == 2 and "0.165 um between two li1 shapes" in lines[1]


@pytest.mark.parametrize("kind, rule", [("mcon", "yc_mcon"), ("diff", "yc_diff"), ("poly", "yc_poly")])
def test_one_cut_fails_where_two_just_fit_and_passes_one_step_short(cases, kind, rule):
    assert broken(cases[f"{kind}_fits_one"]) == [rule]
    short = cases[f"{kind}_short_one"]
    assert verdict(short) == "pass" and "0 doubled and 1 single" in short[0]


def test_two_cuts_where_two_fit_pass(cases):
    lines = cases["mcon_fits_two"]
    assert verdict(lines) == "pass" and "1 doubled and 0 single" in lines[0]


def test_the_upper_layer_grows_only_clear_of_other_shapes(cases):
    assert broken(cases["mcon_met1_clear"]) == ["yc_mcon"]
    assert verdict(cases["mcon_met1_close"]) == "pass"


def test_a_gate_bounds_the_diffusion_landing(cases):
    assert broken(cases["diff_gate_clear"]) == ["yc_diff"]
    assert verdict(cases["diff_gate_close"]) == "pass"


def test_the_marker_must_cover_the_cell_box(cases):
    assert verdict(cases["frame_marker"]) == "pass"
    assert broken(cases["frame_bare"]) == ["yf_sc"]


def marker_copy(built, folder, change):
    layout = db.Layout()
    layout.read(str(built / "gw_dor4_1.gds"))
    shapes = layout.cell("gw_dor4_1").shapes(layout.find_layer(81, 4))
    change(shapes)
    folder.mkdir()
    layout.write(str(folder / "gw_dor4_1.gds"))
    return folder


def test_a_copy_without_areaid_sc_fails(built, tmp_path):
    folder = marker_copy(built, tmp_path / "gds", lambda shapes: shapes.clear())
    done = check("-gds", folder, "-out", tmp_path / "out", "gw_dor4_1")
    assert done.returncode == 1
    assert broken(report(tmp_path / "out", "gw_dor4_1")) == ["yf_sc"]


def test_a_marker_one_step_past_the_cell_box_fails(built, tmp_path):
    def grow(shapes):
        box = next(iter(shapes.each())).box
        shapes.clear()
        shapes.insert(db.Box(box.left, box.bottom, box.right + 5, box.top))
    folder = marker_copy(built, tmp_path / "gds", grow)
    done = check("-gds", folder, "-out", tmp_path / "out", "gw_dor4_1")
    assert done.returncode == 1
    assert broken(report(tmp_path / "out", "gw_dor4_1")) == ["yf_sc"]


def test_a_copy_without_its_cell_box_fails(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built / "gw_dor4_1.gds"))
    layout.cell("gw_dor4_1").shapes(layout.find_layer(235, 4)).clear()
    (tmp_path / "gds").mkdir()
    layout.write(str(tmp_path / "gds" / "gw_dor4_1.gds"))
    done = check("-gds", tmp_path / "gds", "-out", tmp_path / "out", "gw_dor4_1")
    assert done.returncode == 1
    assert report(tmp_path / "out", "gw_dor4_1")[1].startswith("  yf_sc: 0 cell boxes")


def written(tmp_path, name, draw):
    """A one-cell GDS drawn by klayout, with its cell box and marker, in a library of its own."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer in [(235, 4), (81, 4)]:
        cell.shapes(layout.layer(*layer)).insert(db.Box(-1000, -1000, 4000, 4000))
    draw(layout, cell)
    (tmp_path / "gds").mkdir()
    (tmp_path / "library" / name).mkdir(parents=True)
    (tmp_path / "library" / name / f"{name}.tcl").write_text("# written by tests/test_yield.py\n")
    layout.write(str(tmp_path / "gds" / f"{name}.gds"))
    return check("-library", tmp_path / "library", "-gds", tmp_path / "gds", "-out", tmp_path / "out", name)


def test_a_polygon_is_read_as_its_rectangles(tmp_path):
    def draw(layout, cell):
        li1 = cell.shapes(layout.layer(67, 20))
        corner = [(0, 0), (300, 0), (300, 1000), (1000, 1000), (1000, 1300), (0, 1300)]
        li1.insert(db.Polygon([db.Point(x, y) for x, y in corner]))
        li1.insert(db.Box(470, 0, 1000, 830))
    done = written(tmp_path, "polygon", draw)
    assert done.returncode == 1
    lines = report(tmp_path / "out", "polygon")
    assert len(lines) == 2 and "0.170 um between two li1 shapes" in lines[1]


@pytest.mark.parametrize("shape, message", [
    (lambda layout, cell: cell.shapes(layout.layer(67, 20)).insert(
        db.Polygon([db.Point(0, 0), db.Point(500, 0), db.Point(0, 500)])), "not horizontal or vertical"),
    (lambda layout, cell: cell.shapes(layout.layer(67, 20)).insert(
        db.Path([db.Point(0, 0), db.Point(1000, 0)], 170)), "path, reference, node or box"),
    (lambda layout, cell: cell.insert(db.CellInstArray(layout.create_cell("child").cell_index(), db.Trans())),
     "path, reference, node or box"),
], ids=["diagonal", "path", "reference"])
def test_a_shape_the_checker_does_not_read_is_an_error(tmp_path, shape, message):
    done = written(tmp_path, "unread", shape)
    assert done.returncode == 2 and "unread.gds" in done.stderr and message in done.stderr


def test_the_built_cell_passes(built, tmp_path):
    done = check("-out", tmp_path, "gw_dor4_1")
    assert done.returncode == 0, done.stderr
    assert verdict(report(tmp_path, "gw_dor4_1")) == "pass"


def bad_table(tmp_path, change):
    lines = TABLE.read_text().splitlines()
    rows = [i for i, line in enumerate(lines) if line and not line.startswith("#")]
    path = tmp_path / "rules.tsv"
    path.write_text("\n".join(change(lines, rows)) + "\n")
    return path


def replace_field(lines, rows, rule, column, value):
    head = lines[rows[0]].split("\t")
    for i in rows[1:]:
        fields = lines[i].split("\t")
        if fields[0] == rule:
            fields[head.index(column)] = value
            lines[i] = "\t".join(fields)
    return lines


@pytest.mark.parametrize("change, message", [
    (lambda lines, rows: lines[:rows[0]] + [lines[rows[0]].replace("required", "needed")] + lines[rows[0] + 1:], "header"),
    (lambda lines, rows: lines + ["ys_extra\tspacing\tli.3\t67/20"], "fields"),
    (lambda lines, rows: replace_field(lines, rows, "ys_li", "layers", "99/99"), "unknown layer '99/99'"),
    (lambda lines, rows: replace_field(lines, rows, "ys_li", "kind", "width"), "unknown rule kind 'width'"),
    (lambda lines, rows: replace_field(lines, rows, "ys_li", "required", "0.17x"), "not a length"),
    (lambda lines, rows: replace_field(lines, rows, "ys_li", "required", "0.169"), "below the kit's minimum"),
    (lambda lines, rows: replace_field(lines, rows, "yc_diff", "layers", "66/44 on 65/20"), "CUT on LOWER under UPPER"),
    (lambda lines, rows: [line for line in lines if line.startswith("#")], "no header"),
    (lambda lines, rows: replace_field(lines, rows, "yc_diff", "required", "1"), "2 or more cuts"),
    (lambda lines, rows: lines + [lines[rows[-1]]], "given twice"),
    (lambda lines, rows: [line for line in lines if not line.startswith("ys_li\t")], "has no spacing row for 67/20"),
], ids=["header", "short_row", "unknown_layer", "unknown_kind", "bad_number", "below_kit", "contact_layers", "empty",
        "one_cut", "twice", "no_upper_spacing"])
def test_a_garbled_table_is_an_error(tmp_path, change, message):
    table = bad_table(tmp_path, change)
    done = check("-table", table, "-out", tmp_path / "out", "gw_dor4_1")
    assert done.returncode == 2 and str(table) in done.stderr and message in done.stderr


def test_a_missing_table_is_an_error(tmp_path):
    done = check("-table", tmp_path / "none.tsv", "-out", tmp_path / "out", "gw_dor4_1")
    assert done.returncode == 2 and "none.tsv: rule table missing" in done.stderr


def test_a_missing_layout_is_an_error(tmp_path):
    done = check("-gds", tmp_path, "-out", tmp_path / "out", "gw_dor4_1")
    assert done.returncode == 2 and f"{tmp_path}/gw_dor4_1.gds: layout missing" in done.stderr


def test_a_truncated_layout_is_an_error(built, tmp_path):
    data = (built / "gw_dor4_1.gds").read_bytes()
    (tmp_path / "gw_dor4_1.gds").write_bytes(data[: len(data) // 2])
    done = check("-gds", tmp_path, "-out", tmp_path / "out", "gw_dor4_1")
    assert done.returncode == 2 and "gw_dor4_1.gds" in done.stderr


def test_a_layout_of_another_cell_is_an_error(built, tmp_path):
    shutil.copy(built / "gw_tdp5_1.gds", tmp_path / "gw_dor4_1.gds")
    done = check("-gds", tmp_path, "-out", tmp_path / "out", "gw_dor4_1")
    assert done.returncode == 2 and "no structure named gw_dor4_1" in done.stderr


def test_a_cell_outside_the_library_is_an_error(tmp_path):
    done = check("-out", tmp_path / "out", "nocell")
    assert done.returncode == 2 and "nocell: not a cell of the library" in done.stderr


def test_no_cell_is_an_error(tmp_path):
    done = check("-out", tmp_path / "out")
    assert done.returncode == 2 and "usage" in done.stderr

"""Every net that a bench probes inside a cell is labelled on li1 in the built top cell
(design review, O3): signoff probes only labelled nets under a layout fault."""

import klayout.db as db
import pytest

from conftest import ROOT

LI1_LABEL = (67, 5)


def probed(path=ROOT / "tests" / "cases" / "probed_nets.tsv"):
    rows = [line.split("\t") for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if rows[0] != ["cell", "net"] or any(len(row) != 2 for row in rows[1:]):
        raise ValueError(f"{path}: not a cell<TAB>net table")
    return [tuple(row) for row in rows[1:]]


def unlabelled(gds, cell, nets):
    """The nets of the list that have no li1 label in the top cell of gds."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"{gds} has no cell {cell}")
    index = layout.find_layer(*LI1_LABEL)
    texts = set()
    if index is not None:
        texts = {shape.text.string for shape in top.shapes(index).each() if shape.is_text()}
    return [net for net in nets if net not in texts]


def test_table_reads():
    assert ("gw_dor4_1", "DYN") in probed()


@pytest.mark.parametrize("cell", sorted({cell for cell, _ in probed()}))
def test_probed_nets_are_labelled(built, cell):
    nets = [net for one, net in probed() if one == cell]
    assert unlabelled(built / f"{cell}.gds", cell, nets) == []


def test_a_copy_without_the_dyn_label_is_caught(built, tmp_path):
    layout = db.Layout()
    layout.read(str(built / "gw_dor4_1.gds"))
    shapes = layout.cell("gw_dor4_1").shapes(layout.find_layer(*LI1_LABEL))
    for shape in list(shapes.each()):
        if shape.is_text() and shape.text.string == "DYN":
            shapes.erase(shape)
    layout.write(str(tmp_path / "gw_dor4_1.gds"))
    assert unlabelled(tmp_path / "gw_dor4_1.gds", "gw_dor4_1", ["DYN"]) == ["DYN"]


def test_missing_gds_fails(tmp_path):
    with pytest.raises(RuntimeError):
        unlabelled(tmp_path / "none.gds", "gw_dor4_1", ["DYN"])


def test_garbled_table_fails(tmp_path):
    bad = tmp_path / "probed.tsv"
    bad.write_text("cell\tnet\ngw_dor4_1 DYN\n")
    with pytest.raises(ValueError):
        probed(bad)

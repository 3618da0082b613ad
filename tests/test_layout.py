from collections import Counter

import gdstk
import pytest

from layout import sense_pair


def test_rows_share_one_centroid():
    kinds = sense_pair.row_kinds()
    assert Counter(kinds) == {"a": 32, "b": 32, "dummy": 5}
    for core in "ab":
        places = [k for k, kind in enumerate(kinds) if kind == core]
        assert sum(places) / len(places) == pytest.approx((len(kinds) - 1) / 2)
    assert kinds == kinds[::-1]
    assert kinds[:3] == ["dummy", "a", "a"]


def test_a_dummy_row_parts_every_block():
    kinds = sense_pair.row_kinds()
    for below, above in zip(kinds, kinds[1:]):
        assert "dummy" in (below, above) or below == above
    blocks = [kind for k, kind in enumerate(kinds) if kind != "dummy" and kinds[k - 1] == "dummy"]
    assert "".join(blocks) == sense_pair.BLOCKS


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("layout") / "sense_pair.gds"
    sense_pair.build(path)
    library = gdstk.read_gds(str(path))
    return {cell.name: cell for cell in library.cells}


def test_array_holds_both_cores_and_a_dummy_ring(drawn):
    top = drawn["sense_pair"]
    units = [polygon for polygon in top.polygons if (polygon.layer, polygon.datatype) == sense_pair.CAPM]
    assert len(units) == (sense_pair.COLUMNS + 2) * len(sense_pair.row_kinds())
    boxes = [polygon.bounding_box() for polygon in units]
    sizes = {(round(high[0] - low[0], 3), round(high[1] - low[1], 3)) for low, high in boxes}
    assert sizes == {(sense_pair.UNIT, sense_pair.UNIT)}


def test_every_port_is_labelled_on_metal_in_the_top_cell(drawn):
    labels = {label.text: (label.layer, label.texttype) for label in drawn["sense_pair"].labels}
    assert set(labels) == {"vdda_g", "vss", "pre_a", "run_a", "pre_b", "run_b", "cap_a", "cap_b"}
    assert set(labels.values()) <= set(sense_pair.TEXT.values())
    assert labels["cap_a"] == labels["cap_b"] == sense_pair.TEXT[sense_pair.MET4]
    assert not drawn[sense_pair.PNP_CELL].labels

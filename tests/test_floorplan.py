# =============================================================================
# test_floorplan.py   Top-level wire against the drawn sense core
# =============================================================================

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import gen_top  # noqa: E402

GDS = ROOT / "build" / "layout" / "sense_pair.gds"


def drawn_core():
    """Size of the drawn core and the heights of its labelled pins, in um."""
    if not GDS.is_file():
        pytest.fail(f"no drawn core at {GDS}; run make layout")
    layout = db.Layout()
    layout.read(str(GDS))
    cell = layout.top_cell()
    box = cell.bbox().to_dtype(layout.dbu)
    pins = {}
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text.to_dtype(layout.dbu)
                pins[text.string] = (text.x - box.left, text.y - box.bottom)
    return box.width(), box.height(), pins


def test_floorplan_takes_the_size_of_the_drawn_core():
    # the bounding box holds layer overhangs of a few tens of nm beyond the cell edge
    width, height, _ = drawn_core()
    assert gen_top.SENSE_WIDTH == pytest.approx(width, abs=0.1)
    assert gen_top.SENSE_HEIGHT == pytest.approx(height, abs=0.1)


def test_match_lines_enter_where_the_core_has_its_pins():
    width, _, pins = drawn_core()
    for line in (0, 1):
        x, y = pins[f"ml{line}"]
        assert y == pytest.approx(gen_top.SENSE_ML_PIN, abs=0.2)
        # ml0 on the side that faces the array, ml1 on the far side
        assert (x < width / 2) == (line == 0)


def test_every_net_that_crosses_the_floorplan_carries_wire():
    nets = {net for net, _, _ in gen_top.wires()}
    crossing = {"sae", "capture", "clamp", "vref", "len", "sp", "blen", "wp"}
    crossing |= {f"ml{row}" for row in range(gen_top.WORDS)}
    crossing |= {f"{name}{column}" for column in range(gen_top.BITS) for name in ("sl", "slb")}
    crossing |= {f"dec{row}" for row in range(gen_top.WORDS)}
    assert crossing <= nets
    text = gen_top.netlist()
    for net in crossing:
        assert f"cw_{net} " in text

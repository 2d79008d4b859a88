# Latch-up spacing of the drawn core cells: every part of an active area within 20 um of its tie
#
# The kit's rules LU.a and LU.b (Latch-up, 7.2 of the kit's layout rules) hold each part of P+ active
# in an NWell and of N+ active outside it to at most 20 um from a well or substrate tie. The cells are
# the ones that make layout draws into build/layout/ (make test draws them first).

import math
from pathlib import Path

import gdstk
import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["ota_fc", "cmfb_sc", "gain_array"]
ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
REACH_UM = 20.0
# The reach is a 64-gon with its corners on the circle of 20 um: inside it, and at most 0.024 um short
SIDES = 64


def far_parts(path):
    """Return {rule: [(x, y) um of each part of active beyond the reach of its tie]} of a GDS cell."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    activ, psd, nwell = region(ACTIV), region(PSD), region(NWELL)
    circle = db.Polygon([db.Point(round(REACH_UM / layout.dbu * math.cos(2 * math.pi * k / SIDES)),
                                  round(REACH_UM / layout.dbu * math.sin(2 * math.pi * k / SIDES)))
                         for k in range(SIDES)])
    pairs = {
        "LU.a": ((activ & psd) & nwell, (activ - psd) & nwell),
        "LU.b": ((activ - psd) - nwell, (activ & psd) - nwell),
    }
    found = {}
    for rule, (active, ties) in pairs.items():
        far = active - ties.minkowski_sum(circle)
        found[rule] = [(box.center().x * layout.dbu, box.center().y * layout.dbu)
                       for box in (polygon.bbox() for polygon in far.each())]
    return found


@pytest.mark.parametrize("cell", CELLS)
def test_every_active_part_is_near_its_tie(cell):
    path = ROOT / "build" / "layout" / f"{cell}.gds"
    assert path.is_file(), f"{path} is not drawn: run make layout"
    assert far_parts(path) == {"LU.a": [], "LU.b": []}


def drawn_case(path, boxes):
    """Write a cell of (layer, (x0, y0), (x1, y1)) boxes in um to path, and return its far parts."""
    cell = gdstk.Cell("case")
    for layer, corner, opposite in boxes:
        cell.add(gdstk.rectangle(corner, opposite, layer=layer[0], datatype=layer[1]))
    library = gdstk.Library("case", unit=1e-6, precision=1e-9)
    library.add(cell)
    library.write_gds(path)
    return far_parts(path)


def test_far_part_of_a_tall_nmos_is_found(tmp_path):
    # a 30 um tall N+ active with one substrate tie 1 um above it: its lowest 11 um are out of reach
    found = drawn_case(tmp_path / "tall.gds", [(ACTIV, (0, 0), (5, 30)), (ACTIV, (0, 31), (5, 32)),
                                               (PSD, (-0.2, 30.8), (5.2, 32.2))])
    assert found["LU.a"] == []
    assert len(found["LU.b"]) == 1
    x, y = found["LU.b"][0]
    assert x == pytest.approx(2.5)
    # out of reach below y = 31 - 20 um
    assert y == pytest.approx((31 - REACH_UM) / 2, abs=0.03)


def test_far_part_of_a_p_active_in_a_well_is_found(tmp_path):
    # a P+ active in an NWell with its well tie 25 um to the right
    found = drawn_case(tmp_path / "wide.gds", [(NWELL, (-1, -1), (40, 3)), (ACTIV, (0, 0), (10, 2)),
                                               (PSD, (-0.2, -0.2), (10.2, 2.2)), (ACTIV, (35, 0), (37, 2))])
    assert found["LU.b"] == []
    assert len(found["LU.a"]) == 1

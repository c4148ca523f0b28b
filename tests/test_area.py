import json

import klayout.db as db
import pytest

from xorkit import area


def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("xk_area_test")

    def box(spec, x0, y0, x1, y1):
        cell.shapes(layout.layer(*spec)).insert(db.DBox(x0, y0, x1, y1))

    box((189, 4), 0, 0, 4, 4)
    ring = db.Region(db.Box(0, 0, 4000, 2000)) - db.Region(db.Box(1000, 500, 3000, 1500))
    cell.shapes(layout.layer(1, 0)).insert(ring)
    box((1, 0), 1.5, 0.8, 2.5, 1.2)
    box((5, 0), 1.9, 0.6, 2.1, 1.4)
    layout.write(str(path))
    return path


def test_ring_share_by_hand(tmp_path):
    # filled ring 4 x 2 = 8 um2, less the stack's box 1.0 x 0.8, over 16 um2
    assert area.ring_share(draw(tmp_path / "cell.gds")) == pytest.approx((8 - 0.8) / 16)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(area.AreaError, match="no GDS"):
        area.ring_share(tmp_path / "none.gds")
    with pytest.raises(area.AreaError, match="no signoff report"):
        area.read_figures(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{figures")
    with pytest.raises(area.AreaError, match="unreadable"):
        area.read_figures(tmp_path / "bad.json")


def test_a_cell_missing_from_the_report_fails(tmp_path):
    draw(tmp_path / "xk_area_test.gds")
    with pytest.raises(area.AreaError, match="no xk_area_test.area_um2"):
        area.rows(["xk_area_test"], {"other.area_um2": 1.0}, tmp_path)
    table = area.rows(["xk_area_test"], {"xk_area_test.area_um2": 29.0304}, tmp_path)
    assert table[0] == ["xk_area_test", "29.0304", "1.00", "45%"]

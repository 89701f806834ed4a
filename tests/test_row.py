"""Row template tests."""
import pytest

from rekeep.layout import row, rules
from rekeep.layout.mag import to_units


def cell(sites=2, ports="A VGND VPWR"):
    return row.new_cell("row_case", sites, ports)


def um(*values):
    return tuple(to_units(v) for v in values)


def test_height_and_site():
    mag = cell(3, "VGND VPWR")
    assert (row.HEIGHT, row.SITE) == (2.72, 0.46)
    assert (mag.width, mag.height) == (pytest.approx(1.38), 2.72)
    assert "string FIXED_BBOX 0 0 276 544" in mag.text().splitlines()


def test_met1_rails_on_the_edges():
    mag = cell(2)
    assert um(0, -0.24, 0.92, 0.24) in mag.rects["metal1"]       # 0.48 um, centred on y = 0
    assert um(0, 2.48, 0.92, 2.96) in mag.rects["metal1"]        # 0.48 um, centred on y = 2.72
    ports = {p.name: p for p in mag.ports}
    assert (ports["VGND"].layer, ports["VGND"].use) == ("metal1", "ground")
    assert um(*ports["VGND"].box) == um(0, -0.24, 0.92, 0.24)
    assert (ports["VPWR"].layer, ports["VPWR"].use) == ("metal1", "power")
    assert um(*ports["VPWR"].box) == um(0, 2.48, 0.92, 2.96)


@pytest.mark.parametrize("edge", [0.0, 2.72])
def test_li1_rail_under_each_met1_rail(edge):
    mag = cell(2)
    rails = [r for r in mag.rects["locali"] if r[0] == 0 and r[2] == to_units(0.92)
             and r[1] < to_units(edge) < r[3]]
    assert len(rails) == 1, f"no full-width li1 rail across y = {edge} um"
    x0, y0, x1, y1 = rails[0]
    assert y0 + y1 == 2 * to_units(edge)                       # centred on the edge
    assert y1 - y0 >= to_units(rules.LI_W)                     # li.1
    assert to_units(edge - 0.24) <= y0 and y1 <= to_units(edge + 0.24)   # under met1


def test_nwell_band():
    mag = cell(2)
    assert len(mag.rects["nwell"]) == 1
    x0, y0, x1, y1 = mag.rects["nwell"][0]
    assert (y0, y1) == um(1.305, 2.91)
    assert x0 <= 0 and x1 >= to_units(0.92)


def test_port_order_follows_the_argument():
    mag = cell(2, "VPWR A VGND")
    mag.port("A", "locali", (0.145, 0.9, 0.315, 1.4))
    assert {p.name: p.index for p in mag.ports} == {"VPWR": 1, "A": 2, "VGND": 3}


def test_zero_sites_raises():
    with pytest.raises(ValueError, match="row_case"):
        row.new_cell("row_case", 0, "VGND VPWR")


@pytest.mark.parametrize("sites", [1, 2, 3, 8])
def test_m2_tracks(sites):
    w = round(sites * row.SITE, 3)
    assert row.m2_track(0, w) == pytest.approx(0.23)
    assert row.m2_track(-1, w) == pytest.approx(w - 0.23)

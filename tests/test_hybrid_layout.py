"""The coupler's drawing: the loop polygon, the core's place, and the connection check that stands in for LVS."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import dewmix_hybrid as hybrid  # noqa: E402
from dewmix_core import TM2, db  # noqa: E402


def area(points):
    return abs(sum(x1 * y2 - x2 * y1 for (x1, y1), (x2, y2) in zip(points, points[1:] + points[:1]))) / 2


def test_ring_is_the_square_less_its_hole_and_gap():
    points = hybrid.ring((0.0, 0.0, 100.0, 100.0), 8.0, (40.0, 48.0))
    assert area(points) == pytest.approx(100 * 100 - 84 * 84 - 8 * 8)
    assert area(hybrid.mirrored(points)) == pytest.approx(area(points))


def test_core_sits_on_the_pins():
    geo = dict.fromkeys(hybrid.GEOMETRY, 8.0) | {"geo_pair_bottom": 36.0, "geo_pair_dout": 100.0, "geo_lead_rise": 30.0,
                                                  "geo_lead_w": 10.0, "geo_hairpin_space": 5.0, "geo_pin_rise": 20.0}
    place = hybrid.Hybrid(geo)
    # pin end: 36 + 100 + 30 + 10 + 5 + 8/2 + 20 = 205 um, and the core's feeds start 2 um into it
    assert place.pin_top == pytest.approx(205.0)
    assert place.core_offset == pytest.approx((0.0, 201.0))
    assert place.pin_x == pytest.approx((-12.0, -4.0))


@pytest.fixture()
def drawn():
    return hybrid.draw()


def check(drawing):
    d, _, devices, ends, bodies, probes = drawing
    hybrid.check_connections(d, devices, ends, bodies, probes)


def test_drawing_connects_as_the_cell_says(drawn, capsys):
    check(drawn)
    assert "no short, no open" in capsys.readouterr().out


def test_a_short_between_hairpin_runs_fails(drawn):
    d, place = drawn[0], drawn[1]
    x = sum(place.tail_end) / 2 + 20.0
    d.box(TM2, x, place.lead_y, x + 2.0, place.feed_y + 1.0, cell=d.top)
    with pytest.raises(SystemExit, match="THRU and TI are on one net"):
        check(drawn)


def test_a_label_on_a_loose_piece_fails(drawn):
    d = drawn[0]
    d.box(TM2, 300.0, 0.0, 310.0, 10.0, cell=d.top)
    hybrid.label(d, TM2, 305.0, 5.0, "GND")
    with pytest.raises(SystemExit, match="GND is on two unconnected nets"):
        check(drawn)


def test_a_cap_on_the_wrong_pin_fails(drawn):
    d, place, devices, ends, bodies, probes = drawn
    devices = dict(devices)
    nodes, model, params = devices["XCTI"]
    devices["XCTI"] = (["TQ", *nodes[1:]], model, params)
    with pytest.raises(SystemExit, match="XCTI's terminal TQ is on \\['TI'\\]"):
        hybrid.check_connections(d, devices, ends, bodies, probes)


def test_a_loop_body_left_in_shorts_its_ends(drawn):
    d, place, devices, ends, bodies, probes = drawn
    with pytest.raises(SystemExit, match="on one net"):
        hybrid.check_connections(d, devices, ends, {}, probes)


def test_a_cell_without_its_geometry_fails(tmp_path, monkeypatch):
    text = hybrid.CELL.read_text()
    cell = tmp_path / "dewmix_hybrid.sp"
    cell.write_text("\n".join(line for line in text.splitlines() if not line.startswith(".param geo_pin_rise")))
    monkeypatch.setattr(hybrid, "CELL", cell)
    with pytest.raises(SystemExit, match="gives no geo_pin_rise"):
        hybrid.geometry()


def test_pins_off_the_cores_feeds_fail(tmp_path, monkeypatch):
    cell = tmp_path / "dewmix_hybrid.sp"
    cell.write_text(hybrid.CELL.read_text().replace(".param geo_pin_x = 9", ".param geo_pin_x = 10"))
    monkeypatch.setattr(hybrid, "CELL", cell)
    with pytest.raises(SystemExit, match="geo_pin_x is 10 um"):
        hybrid.geometry()


def test_label_lies_on_its_metal(drawn):
    d = drawn[0]
    texts = {shape.text.string for shape in d.top.shapes(d.layout.layer(134, 25)).each(db.Shapes.STexts)}
    assert {"RF", "TI", "TQ", "THRU", "CPL"} <= texts

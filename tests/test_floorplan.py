import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import floorplan  # noqa: E402

PINS = {"a.out": (0.0, 0.0), "b.in": (30.0, 40.0), "c.in": (10.0, 0.0)}


def test_known_lengths():
    # two pins: their rectilinear distance; three: the two shortest joins (a.out-c.in, then c.in-b.in)
    routes = {"n1": ["a.out", "b.in"], "n2": ["a.out", "b.in", "c.in"]}
    found = floorplan.loads(PINS, routes, per_um=0.1)
    assert found["n1"] == pytest.approx((70.0, 7.0))
    assert found["n2"] == pytest.approx((10.0 + 60.0, 7.0))


def test_unknown_pin_fails():
    with pytest.raises(floorplan.FloorplanError):
        floorplan.loads(PINS, {"n": ["a.out", "d.in"]})


def test_one_pin_net_fails():
    with pytest.raises(floorplan.FloorplanError):
        floorplan.loads(PINS, {"n": ["a.out"]})


def test_mirrored_block(monkeypatch):
    cells = {"one": ((10.0, 10.0), {"p": (1.0, 2.0)})}
    monkeypatch.setattr(floorplan, "PLACEMENT", {"x1": ("one", 0.0, 0.0, "mirror")})
    outlines, pins = floorplan.place(cells)
    assert outlines["x1"] == (0.0, 0.0, 10.0, 10.0)
    assert pins["x1.p"] == (9.0, 2.0)
    monkeypatch.setattr(floorplan, "PLACEMENT", {"x1": ("one", 0.0, 0.0, "rotate")})
    with pytest.raises(floorplan.FloorplanError):
        floorplan.place(cells)


def test_overlap_fails(monkeypatch):
    cells = {"one": ((10.0, 10.0), {"p": (1.0, 2.0)})}
    monkeypatch.setattr(floorplan, "PLACEMENT", {"x1": ("one", 0.0, 0.0), "x2": ("one", 5.0, 12.0)})
    outlines, pins = floorplan.place(cells)
    assert pins["x2.p"] == (6.0, 14.0)
    monkeypatch.setattr(floorplan, "PLACEMENT", {"x1": ("one", 0.0, 0.0), "x2": ("one", 5.0, 9.0)})
    with pytest.raises(floorplan.FloorplanError):
        floorplan.place(cells)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(floorplan.FloorplanError):
        floorplan.read_cell(str(tmp_path / "none.gds"))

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


# every wire load copied into a cell or a bench, by its capacitor's name, and the net whose route it is
COPIES = {
    "cells/top/farloop.spice": None,
    "cells/top/integrator1.spice": None,
    "cells/top/integrator2.spice": None,
    "benches/ota1_ac.sp": {"cw_inp": "vgp", "cw_inn": "vgn", "cw_outp": "y1p", "cw_outn": "y1n"},
    "benches/ota1_mc.sp": {"cw_inp": "vgp", "cw_inn": "vgn", "cw_outp": "y1p", "cw_outn": "y1n"},
    "benches/ota2_cmfb.sp": None,
    "benches/summer_lag.sp": None,
    "benches/int1_replay.sp": None,
    "benches/quant_late.sp": None,
}
ROOT = os.path.join(os.path.dirname(__file__), "..")


def copied_loads():
    for path, names in COPIES.items():
        with open(os.path.join(ROOT, path)) as handle:
            for line in handle:
                fields = line.split()
                if not fields or not fields[0].startswith("cw_") or fields[0].startswith("cw_trim"):
                    continue
                net = names[fields[0]] if names else fields[0][3:]
                yield path, fields[0], net, float(fields[3].rstrip("f"))


def test_copied_loads_match_the_floorplan():
    found = floorplan.loads(floorplan.place(floorplan.read_cells(os.path.join(ROOT, "build", "gds")))[1])
    copies = list(copied_loads())
    assert len(copies) == 47
    wrong = [f"{path} {name} {value}f, floorplan {found[net][1]:.1f}f" for path, name, net, value in copies
             if abs(value - round(found[net][1], 1)) > 1e-9]
    assert not wrong, "\n".join(wrong)

import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import floorplan as f  # noqa: E402


def leaf(folder, name, size, labels):
    library = gdstk.Library()
    cell = library.new_cell(name)
    cell.add(gdstk.rectangle((10, 20), (10 + size[0], 20 + size[1]), layer=68, datatype=20))
    for text, (x, y) in labels.items():
        cell.add(gdstk.Label(text, (x, y), layer=70, texttype=5))
    library.write_gds(str(folder / f"{name}.gds"))


# WIRE

def test_half_perimeter_of_two_pins():
    assert f.half_perimeter([(0, 0), (100, 0)]) == pytest.approx(100)
    assert f.half_perimeter([(0, 0), (30, 40)]) == pytest.approx(70)


def test_half_perimeter_takes_the_extremes_in_either_order():
    points = [(5, 50), (-20, 10), (40, -5)]
    assert f.half_perimeter(points) == pytest.approx(60 + 55)
    assert f.half_perimeter(points[::-1]) == pytest.approx(60 + 55)


def test_a_net_of_one_pin_fails():
    with pytest.raises(f.FloorplanError):
        f.half_perimeter([(0, 0)])


# LEAVES

def test_pins_follow_the_placement_from_the_leaf_corner(tmp_path, monkeypatch):
    leaf(tmp_path, "alpha", (50, 30), {"a": (12, 25)})
    leaf(tmp_path, "beta", (20, 20), {"b": (30, 40)})
    leaves = {name: f.read_leaf(tmp_path / f"{name}.gds", name) for name in ("alpha", "beta")}
    monkeypatch.setattr(f, "PLACEMENT", {"alpha": (0.0, 0.0), "beta": (100.0, 200.0)})
    monkeypatch.setattr(f, "NETS", {"n": [("alpha", "a"), ("beta", "b")]})
    points = f.pins("n", leaves)
    assert points == [pytest.approx((2, 5)), pytest.approx((120, 220))]
    assert f.half_perimeter(points) * f.FF_PER_UM == pytest.approx((118 + 215) * 0.1)


def test_overlapping_leaves_fail(tmp_path, monkeypatch):
    leaf(tmp_path, "alpha", (50, 30), {})
    leaf(tmp_path, "beta", (20, 20), {})
    leaves = {name: f.read_leaf(tmp_path / f"{name}.gds", name) for name in ("alpha", "beta")}
    monkeypatch.setattr(f, "PLACEMENT", {"alpha": (0.0, 0.0), "beta": (40.0, 10.0)})
    with pytest.raises(f.FloorplanError):
        f.outline(leaves)
    monkeypatch.setattr(f, "PLACEMENT", {"alpha": (0.0, 0.0), "beta": (60.0, 10.0)})
    extent, _ = f.outline(leaves)
    assert extent == pytest.approx((0, 0, 80, 30))


def test_a_missing_layout_or_label_fails(tmp_path, monkeypatch):
    with pytest.raises(f.FloorplanError):
        f.read_leaf(tmp_path / "absent.gds", "absent")
    leaf(tmp_path, "alpha", (50, 30), {"a": (12, 25)})
    with pytest.raises(f.FloorplanError):
        f.read_leaf(tmp_path / "alpha.gds", "other")
    leaves = {"alpha": f.read_leaf(tmp_path / "alpha.gds", "alpha")}
    monkeypatch.setattr(f, "PLACEMENT", {"alpha": (0.0, 0.0)})
    monkeypatch.setattr(f, "NETS", {"n": [("alpha", "a"), ("alpha", "missing")]})
    with pytest.raises(f.FloorplanError):
        f.pins("n", leaves)


def test_a_garbled_layout_fails(tmp_path):
    (tmp_path / "alpha.gds").write_bytes(b"not a layout")
    with pytest.raises(f.FloorplanError):
        f.read_leaf(tmp_path / "alpha.gds", "alpha")

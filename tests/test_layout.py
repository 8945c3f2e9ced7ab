"""Each drawn leaf holds its netlist's transistors and labels every port."""

import sys
from collections import Counter
from pathlib import Path

import gdstk
import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import draw  # noqa: E402


def shapes(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def without_dummies(cell):
    """A copy of the hierarchy without the shorted dummy fingers, which LVS drops too."""
    copy = gdstk.Cell(cell.name)
    copy.add(*cell.polygons)
    for reference in cell.references:
        if "dummy" not in reference.cell.name:
            copy.add(gdstk.Reference(without_dummies(reference.cell), reference.origin,
                                     reference.rotation, reference.magnification,
                                     reference.x_reflection))
    return copy


@pytest.mark.parametrize("name", sorted(draw.LEAVES))
def test_gates_match_netlist(name):
    top = without_dummies(draw.LEAVES[name]()).flatten()
    nwell, lvtn = shapes(top, draw.NWELL), shapes(top, draw.LVTN)
    drawn = Counter()
    for gate in gdstk.boolean(shapes(top, draw.POLY), shapes(top, draw.DIFF), "and"):
        (x0, y0), (x1, y1) = gate.bounding_box()
        centre = [((x0 + x1) / 2, (y0 + y1) / 2)]
        model = ("pfet" if gdstk.inside(centre, nwell)[0] else "nfet") + "_01v8"
        model += "_lvt" if gdstk.inside(centre, lvtn)[0] else ""
        drawn[model, round(x1 - x0, 3)] += y1 - y0

    # total width for each model and length
    wanted = Counter()
    for _, model, w, l in draw.netlist(name).values():
        if "fet" in model:
            wanted[model, l] += w
    assert drawn.keys() == wanted.keys()
    for key, width in wanted.items():
        assert drawn[key] == pytest.approx(width)


@pytest.mark.parametrize("name", sorted(draw.LEAVES))
def test_capacitors_match_netlist(name):
    top = draw.LEAVES[name]().flatten()
    drawn = sorted(sorted(round(size, 3) for size in numpy.subtract(*polygon.bounding_box()[::-1]))
                   for polygon in shapes(top, draw.CAPM))
    wanted = sorted(sorted((w, l)) for _, model, w, l in draw.netlist(name).values()
                    if model.startswith("cap_mim"))
    assert drawn == wanted


@pytest.mark.parametrize("name", sorted(draw.LEAVES))
def test_ports_labelled(name):
    top = draw.LEAVES[name]()
    subckt = next(line for line in (ROOT / "ip" / f"{name}.spice").read_text().splitlines()
                  if line.startswith(f".subckt {name} "))
    assert sorted(label.text for label in top.labels) == sorted(subckt.split()[2:])

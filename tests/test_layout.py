"""Every via of the CDAC array lies wholly inside the layers it joins.

The kit's KLayout rules for via enclosure (TV2.d and the like) measure
the enclosure where a metal edge faces the via from outside, so a via that
crosses a metal edge passes them. These tests draw the array from
layout/cdac_array.py into a temporary folder and subtract each layer from
the vias that land on it.
"""

import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent

# via: (layer below, layer above), GDS layer numbers of IHP SG13G2
VIAS = {
    19: (8, 10),      # Via1: Metal1, Metal2
    29: (10, 30),     # Via2: Metal2, Metal3
    49: (30, 50),     # Via3: Metal3, Metal4
    66: (50, 67),     # Via4: Metal4, Metal5
    125: (67, 126),   # TopVia1: Metal5, TopMetal1
    129: (36, 126),   # Vmim: MIM top plate, TopMetal1
    133: (126, 134),  # TopVia2: TopMetal1, TopMetal2
}


def vias_outside(layout):
    """Per (via, layer) pair, the number of via pieces outside that layer."""
    top = layout.top_cell()

    def region(number):
        index = layout.find_layer(number, 0)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    found = {}
    for via, metals in VIAS.items():
        cuts = region(via)
        for metal in metals:
            found[via, metal] = (cuts.count(), (cuts - region(metal)).count())
    return found


def drawn(vias_and_metals):
    """A layout with one top cell and boxes in um, (layer, x1, y1, x2, y2)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for number, *corners in vias_and_metals:
        top.shapes(layout.layer(number, 0)).insert(db.DBox(*corners))
    return layout


def test_known_answer_counts_a_via_across_an_edge():
    # A TopVia2 whose TopMetal2 starts at its centre, as in a stub drawn
    # from the via's centre, and one wholly inside both metals.
    layout = drawn([
        (133, -0.45, -0.45, 0.45, 0.45), (126, -0.95, -0.95, 0.95, 0.95),
        (134, -1.0, 0.0, 1.0, 5.0),
        (133, 9.55, -0.45, 10.45, 0.45), (126, 9.05, -0.95, 10.95, 0.95),
        (134, 9.0, -0.95, 11.0, 5.0),
    ])
    found = vias_outside(layout)
    assert found[133, 126] == (2, 0)
    assert found[133, 134] == (2, 1)


def test_known_answer_via_below_its_lower_metal_only():
    # Via1 with Metal2 over it and no Metal1 under it: only Metal1 counts.
    layout = drawn([(19, 0.0, 0.0, 0.19, 0.19), (10, -0.1, -0.1, 0.3, 0.3)])
    found = vias_outside(layout)
    assert found[19, 8] == (1, 1)
    assert found[19, 10] == (1, 0)


def test_missing_layout_fails(tmp_path):
    with pytest.raises(RuntimeError):
        db.Layout().read(str(tmp_path / "cdac_array.gds"))


def test_cdac_array_vias_inside_their_metals(tmp_path):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    env = dict(os.environ, KLAYOUT_PATH=f"{pdk}/ihp-sg13g2/libs.tech/klayout")
    subprocess.run([klayout, "-zz", "-r", str(ROOT / "layout" / "cdac_array.py")],
                   cwd=tmp_path, env=env, check=True, timeout=600)
    layout = db.Layout()
    layout.read(str(tmp_path / "build" / "gds" / "cdac_array.gds"))
    found = vias_outside(layout)
    # The array draws every kind of via; a kind that is missing means the
    # layers were read wrongly, not that the array is clean.
    assert all(total > 0 for total, _ in found.values()), found
    outside = {pair: count for pair, (_, count) in found.items() if count}
    assert not outside, f"via pieces outside their metal (via, metal): {outside}"

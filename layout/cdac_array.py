# ---------------------------------------------------------------------------
# cdac_array.py   CDAC unit array, common-centroid with dummy ring
# ---------------------------------------------------------------------------

import os

import pya

# ===========================================================================
# Grid, rules and layers
# ===========================================================================
UNIT       = "1.15u"
COLUMNS    = 32
ROWS       = 32
PITCH_X    = 4.0            # TopMetal2 stubs, 2.0 wide and 2.0 apart
PITCH_Y    = 4.0            # strip end to dummy ring, TopMetal1 space
STRIP      = 0.95           # TopMetal1 half width, encloses TopVia2
STRIP_END  = 1.7            # strip past the centre of an end unit
RING_IN    = 0.6            # VSS rings, from the dummy centre
RING_OUT   = 2.7
TM1_IN     = 0.63           # the PCell's own pad edge
TM1_OUT    = 2.18
VIA_X      = 0.85           # via stack beside the MIM, not under it
MAIN       = 0.975          # tracks: P below the row centre, N above
BINARY_Y   = 0.35
BUS_FIRST  = 3.8            # innermost bus, from the dummy centre
BUS_PITCH  = 2.0
BUS_HALF   = 0.2
SPINE      = (3.0, 5.4)     # TopMetal2 spine, from the dummy centre
TV2        = 0.9            # TopVia2, its one size (TV2.a)
TV2_ENC    = 0.5            # TopMetal1 and TopMetal2 around it (TV2.c, TV2.d)

LAYERS = {
    "Metal1": (8, 0),     "Via1": (19, 0),      "Metal2": (10, 0),
    "Via2": (29, 0),      "Metal3": (30, 0),    "Via3": (49, 0),
    "Metal4": (50, 0),    "Via4": (66, 0),      "Metal5": (67, 0),
    "TopVia1": (125, 0),  "TopMetal1": (126, 0),
    "TopVia2": (133, 0),  "TopMetal2": (134, 0),
}
PINS = {"Metal2": 10, "Metal5": 67, "TopMetal2": 134}

UNITS = {"s": 224, "r": 32, "b4": 16, "b3": 8, "b2": 4, "b1": 2, "b0": 1, "d": 1}
UNITS.update({f"u{k}": 32 for k in range(1, 8)})
FULL  = ["s", "u1", "u2", "u3", "u4", "u5", "u6", "u7", "r"]
BINARY = ["b0", "d", "b1", "b2", "b3", "b4"]

# ===========================================================================
# Group placement
# ===========================================================================
# Each side owns 16 columns in pairs, P N N P repeated, so both sides have
# their centroid at the array centre. A row of one side has 16 slots. Rows
# are listed for the lower half from the centre outward, and the upper half
# is the point image: slot i of row r goes to slot 15 - i of row 31 - r.
# B0 has one unit, so its image is D. A binary group shares its row with S,
# and never with the other side's binary group, so that its track keeps
# clear of every other track.
SLOTS = {"b0": [7], "b1": [8], "b2": [7, 8], "b3": [6, 7, 8, 9], "b4": list(range(4, 12))}
ROW_PLAN = {
    "p": ["b0", "u1", "b1", "u2", "b2", "u3", "b3", "u4",
          "b4", "u5", "s", "u6", "s", "u7", "s", "r"],
    "n": ["u1", "b0", "u2", "b1", "u3", "b2", "u4", "b3",
          "u5", "b4", "s", "u6", "s", "u7", "s", "r"],
}


def side_of(column):
    return "p" if (column // 2) % 4 in (0, 3) else "n"


def placement(side):
    groups = {}
    for distance, plan in enumerate(ROW_PLAN[side]):
        lower, upper = ROWS // 2 - 1 - distance, ROWS // 2 + distance
        for slot in range(16):
            if plan in SLOTS:
                group = plan if slot in SLOTS[plan] else "s"
            else:
                group = plan
            groups[lower, slot] = group
            groups[upper, 15 - slot] = "d" if group == "b0" else group
    return groups


def units():
    for side in "pn":
        groups = placement(side)
        columns = [c for c in range(COLUMNS) if side_of(c) == side]
        for row in range(ROWS):
            for slot, column in enumerate(columns):
                yield side, column, row, side + groups[row, slot]


# ===========================================================================
# Drawing helpers
# ===========================================================================
def x_of(column):
    return (column + 1) * PITCH_X


def y_of(row):
    return (row + 1) * PITCH_Y


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layout, name, metal, x1, y1, x2, y2):
    number = PINS[metal]
    box(cell, layout.layer(number, 2), x1, y1, x2, y2)
    text = pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
    cell.shapes(layout.layer(number, 25)).insert(text)


# ===========================================================================
# Array
# ===========================================================================
def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("cdac_array")
    layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    library = pya.Library.library_by_name("SG13_dev", "sg13g2")
    cmim = library.layout().pcell_declaration("cmim")
    unit = layout.add_pcell_variant(library, cmim.id(), {"w": UNIT, "l": UNIT})
    ptap = library.layout().pcell_declaration("ptap1")
    tap = layout.add_pcell_variant(library, ptap.id(), {"w": "2u", "l": "2u"})

    placed = list(units())
    for side in "pn":
        for group, count in UNITS.items():
            found = sum(1 for item in placed if item[3] == side + group)
            assert found == count, (side, group, found)

    left, right = x_of(-1), x_of(COLUMNS)
    bottom, upper = y_of(-1), y_of(ROWS)

    # ---- units and dummy ring ----------------------------------------------
    for column in range(-1, COLUMNS + 1):
        for row in range(-1, ROWS + 1):
            trans = pya.DTrans(x_of(column) - 0.575, y_of(row) - 0.575)
            top.insert(pya.DCellInstArray(unit, trans))

    # ---- VSS: Metal5 ring over the dummy plates, TopMetal1 ring ------------
    metal5, metal = layer["Metal5"], layer["TopMetal1"]
    for inner, outer, shape in ((RING_IN, RING_OUT, metal5), (-TM1_IN, TM1_OUT, metal)):
        box(top, shape, left - outer, bottom - outer, right + outer, bottom - inner)
        box(top, shape, left - outer, upper + inner, right + outer, upper + outer)
        box(top, shape, left - outer, bottom - outer, left - inner, upper + outer)
        box(top, shape, right + inner, bottom - outer, right + outer, upper + outer)
    for column in range(-1, COLUMNS + 1):
        square(top, layer["TopVia1"], x_of(column), bottom - 1.5, 0.42)
        square(top, layer["TopVia1"], x_of(column), upper + 1.5, 0.42)
    for row in range(-1, ROWS + 1):
        square(top, layer["TopVia1"], left - 1.5, y_of(row), 0.42)
        square(top, layer["TopVia1"], right + 1.5, y_of(row), 0.42)

    # Without a substrate tie Magic gives the substrate a floating node of
    # its own, which couples every plate to every other.
    for x, y in ((left, bottom), (left, upper), (right, bottom), (right, upper)):
        x += -1.65 if x == left else 1.65
        y += -1.65 if y == bottom else 1.65
        top.insert(pya.DCellInstArray(tap, pya.DTrans(x - 1.0, y - 1.0)))
        for via in ("Via1", "Via2", "Via3", "Via4"):
            square(top, layer[via], x, y, 0.19)
        for pad in ("Metal2", "Metal3", "Metal4"):
            square(top, layer[pad], x, y, 0.4)
    label(top, layout, "vss", "Metal5", left - RING_OUT, bottom - RING_OUT,
          left - RING_IN, bottom - RING_IN)

    # ---- top plates: one TopMetal1 strip a column --------------------------
    # Strips cover the plates and the gaps between rows, and the tracks run
    # only under the plates and through the gaps between columns, so no top
    # plate crosses a bottom-plate route inside the ring. TopMetal2 stubs
    # take each strip over the VSS rings to its spine. A strip runs on
    # 0.5 um past the end plates, so the end units see the fringe that the
    # inner units see.
    for column in range(COLUMNS):
        x = x_of(column)
        box(top, metal, x - STRIP, y_of(0) - STRIP_END, x + STRIP, y_of(ROWS - 1) + STRIP_END)
        if side_of(column) == "p":
            end, spine, sign = y_of(ROWS - 1), upper + SPINE[1], 1
        else:
            end, spine, sign = y_of(0), bottom - SPINE[1], -1
        # The stub starts past the via's inner edge by the full enclosure,
        # so the whole via lies inside TopMetal2.
        square(top, layer["TopVia2"], x, end, TV2)
        box(top, layer["TopMetal2"], x - 1.0, end - sign * (TV2 / 2 + TV2_ENC), x + 1.0, spine)

    for side, sign, edge in (("p", 1, upper), ("n", -1, bottom)):
        stubs = [x_of(c) for c in range(COLUMNS) if side_of(c) == side]
        y1, y2 = edge + sign * SPINE[0], edge + sign * SPINE[1]
        box(top, layer["TopMetal2"], stubs[0] - 1.0, y1, stubs[-1] + 1.0, y2)
        label(top, layout, "top_" + side, "TopMetal2", stubs[0] - 1.0, y1, stubs[0] + 1.0, y2)

    # ---- bottom plates: Metal3 tracks under each row -----------------------
    # P tracks run out to the left and N tracks to the right. A full-row
    # group's track reaches past the outermost bus, so the eight 32-unit
    # groups see the same wire. A binary group's track ends at its last
    # unit and lies nearer its own side's main track.
    order = BINARY + FULL
    bus_x = {}
    for index, group in enumerate(order):
        reach = BUS_FIRST + index * BUS_PITCH
        bus_x["p" + group] = left - reach
        bus_x["n" + group] = right + reach
    far = BUS_FIRST + (len(order) - 1) * BUS_PITCH + 0.35

    tapped = {}
    for side, sign in (("p", -1), ("n", 1)):
        for row in range(ROWS):
            members = [item for item in placed if item[0] == side and item[2] == row]
            for net in sorted({item[3] for item in members}):
                full = net[1:] in FULL
                y = y_of(row) + sign * (MAIN if full else BINARY_Y)
                stack = [x_of(column) + VIA_X for _, column, _, name in members if name == net]
                for x in stack:
                    square(top, layer["Via4"], x, y, 0.19)
                    square(top, layer["Metal4"], x, y, 0.4)
                    square(top, layer["Via3"], x, y, 0.19)
                inner = max(stack) + 0.15 if side == "p" else min(stack) - 0.15
                outer = bus_x[net] + sign * 0.35
                if full:
                    outer = left - far if side == "p" else right + far
                box(top, layer["Metal3"], inner, y - 0.1, outer, y + 0.1)
                square(top, layer["Via2"], bus_x[net], y, 0.19)
                tapped.setdefault(net, []).append(y)

    # ---- group buses on Metal2 ---------------------------------------------
    # Full-row groups get buses over the whole array height, binary groups
    # only over their own rows.
    for net, x in bus_x.items():
        if net[1:] in FULL:
            y1, y2 = y_of(0) - 1.2, y_of(ROWS - 1) + 1.2
        else:
            y1, y2 = min(tapped[net]) - 0.6, max(tapped[net]) + 0.6
        box(top, layer["Metal2"], x - BUS_HALF, y1, x + BUS_HALF, y2)
        label(top, layout, net, "Metal2", x - BUS_HALF, y2 - 1.0, x + BUS_HALF, y2)

    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/cdac_array.gds")


main()

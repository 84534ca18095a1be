# ----------------------------------------------------------------------
# weights.py    CDAC group weights from the extracted array
# ----------------------------------------------------------------------

import re
import sys
from pathlib import Path

GROUPS = [("s", 224), ("u1", 32), ("u2", 32), ("u3", 32), ("u4", 32),
          ("u5", 32), ("u6", 32), ("u7", 32), ("r", 32), ("b4", 16),
          ("b3", 8), ("b2", 4), ("b1", 2), ("b0", 1), ("d", 1)]
SIDE_UNITS = sum(count for _, count in GROUPS)
SIDES = {"p": "top_p", "n": "top_n"}
GROUND = {"0", "vss", "gnd", "untied_substrate"}

# cap_cmim at nominal: 1.5 fF/um2 of area and 40 aF/um of edge
CMIM_AREA = 1.5e-3
CMIM_EDGE = 40e-18

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnum]?)[a-z]*$")


class WeightError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise WeightError(f"not a number: {text}")
    number, suffix = match.groups()
    return float(number) * (1e6 if suffix == "meg" else SCALE[suffix])


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

def capacitors(path, cell=None):
    """Every capacitance of the netlist as (net, net, farad), or of one
    subcircuit of it."""
    path = Path(path)
    if not path.is_file():
        raise WeightError(f"no netlist at {path}")

    lines = []
    for line in path.read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    if cell is not None:
        lines = subcircuit(lines, cell, path)

    found = []
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if name.startswith("c") and len(words) >= 4:
            found.append((words[1].lower(), words[2].lower(), value(words[3])))
        elif name.startswith("x") and "cap_cmim" in (word.lower() for word in words):
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "w" not in params or "l" not in params:
                raise WeightError(f"cap_cmim without w and l: {line}")
            width, length = value(params["w"]) * 1e6, value(params["l"]) * 1e6
            farad = CMIM_AREA * width * length * 1e-12 + CMIM_EDGE * 2 * (width + length)
            found.append((words[1].lower(), words[2].lower(),
                          farad * value(params.get("m", "1"))))
    if not any(a in SIDES.values() or b in SIDES.values() for a, b, _ in found):
        raise WeightError(f"no capacitor on top_p or top_n in {path}")
    return found


def subcircuit(lines, cell, path):
    """The body of one .subckt, from joined netlist lines."""
    bodies = []
    body = None
    for line in lines:
        words = line.lower().split()
        if words[:2] == [".subckt", cell.lower()]:
            body = []
        elif body is not None and words[:1] == [".ends"]:
            bodies.append(body)
            body = None
        elif body is not None:
            body.append(line)
    if len(bodies) != 1:
        raise WeightError(f"{len(bodies)} complete definitions of {cell} in {path}")
    return bodies[0]


# ----------------------------------------------------------------------
# Weights
# ----------------------------------------------------------------------

def between(found, first, second):
    return sum(farad for a, b, farad in found if {a, b} == {first, second})


def weights(found):
    """Group capacitance in fF, its error against the ratio in %, and the
    top-plate parasitics, for each side."""
    table = {}
    for side, top in SIDES.items():
        group_ff = {}
        for group, _ in GROUPS:
            group_ff[group] = 1e15 * between(found, top, side + group)
            if group_ff[group] <= 0:
                raise WeightError(f"no capacitance between {top} and {side + group}")
        unit = sum(group_ff.values()) / SIDE_UNITS
        error = {group: 100 * (group_ff[group] / (count * unit) - 1)
                 for group, count in GROUPS}
        ground = 1e15 * sum(farad for a, b, farad in found
                            if top in (a, b) and ({a, b} - {top}) <= GROUND)
        table[side] = {"ff": group_ff, "error_pct": error, "unit_ff": unit,
                       "top_ground_ff": ground,
                       "top_other_ff": 1e15 * between(found, *SIDES.values())}
    return table


def worst(table):
    """The group with the largest error on either side, and that error."""
    return max(((side + group, error)
                for side, row in table.items()
                for group, error in row["error_pct"].items()),
               key=lambda item: abs(item[1]))


def report(table):
    lines = [f"{'group':6s} {'P fF':>9s} {'N fF':>9s} {'P err %':>8s} {'N err %':>8s}"]
    for group, _ in GROUPS:
        lines.append(f"{group:6s} {table['p']['ff'][group]:9.2f} {table['n']['ff'][group]:9.2f}"
                     f" {table['p']['error_pct'][group]:8.3f} {table['n']['error_pct'][group]:8.3f}")
    for side in "pn":
        row = table[side]
        lines.append(f"{SIDES[side]}: unit {row['unit_ff']:.4f} fF, to ground "
                     f"{row['top_ground_ff']:.1f} fF, to the other top plate "
                     f"{row['top_other_ff']:.1f} fF")
    name, error = worst(table)
    lines.append(f"worst group {name}: {error:+.3f} %")
    return "\n".join(lines)


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/extracted/cdac_array.spice"
    print(report(weights(capacitors(path))))


if __name__ == "__main__":
    main(sys.argv)

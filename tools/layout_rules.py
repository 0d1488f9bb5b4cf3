"""Latch-up tie reach (LU.b) and wide-metal spacing measured on the flattened top cell of each GDS file."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db


class RuleError(Exception):
    pass


# layers, as in the kit's rule_decks/layers_def.drc
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# limits in um, as in the kit's rule_decks/sg13g2_tech_default.json
LU_B_REACH = 20.0


@dataclass(frozen=True)
class WideRule:
    name: str
    metal: str
    width: float
    run: float
    space: float
    outside_inductor: bool = False


# The kit's M1.e, M1.f, Mn.e and Mn.f (beol/5_16_metal1.drc, beol/5_17_metaln.drc)
# and its recommended TM2.bR (beol/5_25_topmetal2.drc), which skips wide TopMetal2 under IND.
WIDE_RULES = [WideRule("M1.e", "Metal1", 0.3, 1.0, 0.22), WideRule("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for number in range(2, 6):
    WIDE_RULES += [
        WideRule(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
        WideRule(f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6),
    ]
WIDE_RULES.append(WideRule("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, outside_inductor=True))

DISC_POINTS = 256


# reading

def read_top_cell(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    with path.open("rb") as stream:
        head = stream.read(4)
    if head != b"\x00\x06\x00\x02":
        raise RuleError(f"{path}: not a GDSII stream (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {error}") from None
    if not layout.dbu > 0:
        raise RuleError(f"{path}: database unit {layout.dbu}")
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops[:4]) + (", ..." if len(tops) > 4 else "")
        raise RuleError(f"{path}: {len(tops)} top cells, expected one" + (f" ({names})" if tops else ""))
    top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: top cell {top.name} holds no shapes")
    return layout, top


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def to_dbu(layout, microns):
    value = microns / layout.dbu
    if abs(value - round(value)) > 1e-6:
        raise RuleError(f"{microns} um is off the database grid of {layout.dbu} um")
    return round(value)


def box_text(layout, box):
    dbox = box.to_dtype(layout.dbu)
    return f"({dbox.left:.3f}, {dbox.bottom:.3f}; {dbox.right:.3f}, {dbox.top:.3f})"


# LU.b

def disc(radius):
    """A DISC_POINTS-gon inside the circle of the given radius in dbu, with vertices on both axes."""
    points = []
    for step in range(DISC_POINTS):
        angle = 2 * math.pi * step / DISC_POINTS
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def lu_b(layout, top):
    """Parts of N+ Activ in PWell farther than LU_B_REACH from every contacted substrate tie.

    Derivations follow the kit's ihp-sg13g2.drc (nactiv, pactiv, pwell, ptap, nact_fet).
    The kit's feol/7_2_latchup.drc flags only an N+ area that has no part within reach,
    whereas "any portion" of the rule text is taken literally here. A tie also needs a
    contact, since a ptap without one ties nothing.
    """
    activ = flat_region(layout, top, ACTIV)
    psd = flat_region(layout, top, PSD)
    pwell = db.Region(top.bbox()) - flat_region(layout, top, NWELL) - flat_region(layout, top, PWELL_BLOCK)

    n_plus = (activ - (psd + flat_region(layout, top, NSD_BLOCK))) & pwell
    ptap = (activ & psd) & pwell
    ties = ptap.merged().overlapping(flat_region(layout, top, CONT))

    # The disc lies inside the true circle, so a reach off the axes may come out up
    # to 3 nm short, which errs toward a violation.
    reach = ties.minkowski_sum(disc(to_dbu(layout, LU_B_REACH))) if not ties.is_empty() else db.Region()
    far = (n_plus - reach).merged()

    found = []
    for polygon in far.each():
        area = polygon.area() * layout.dbu ** 2
        found.append(f"LU.b N+ beyond {LU_B_REACH:g} um of a substrate tie at {box_text(layout, polygon.bbox())}, {area:.4f} um2")
    return found


# wide-metal spacing

def wide_metal(layout, top):
    """Spacing beside wide metal, derived as in the kit: the wide part is the metal
    opened by half the width, and the run is the projection of one edge on the other."""
    found = []
    inductor = flat_region(layout, top, IND)
    for metal, layer in METALS.items():
        shapes = flat_region(layout, top, layer).merged()
        if shapes.is_empty():
            continue

        pairs = []
        for rule in (rule for rule in WIDE_RULES if rule.metal == metal):
            source = shapes - inductor if rule.outside_inductor else shapes
            half = to_dbu(layout, rule.width / 2)
            wide = source.sized(-half).sized(half)

            # Check without shielding. With it, the metal edge that coincides with a wide
            # edge hides the gap between two wide lines, which the kit's deck misses.
            checked = shapes.separation_check(
                wide,
                to_dbu(layout, rule.space),
                False,
                db.Region.Euclidian,
                None,
                to_dbu(layout, rule.run) + 1,
                None,
                False,
            )
            pairs += [(rule, pair) for pair in checked.each()]

        # one marker per gap, whichever rules and edge pairs found it
        markers = db.Region([pair.polygon(0) for _, pair in pairs]).merged()
        for marker in markers.each():
            inside = [
                (rule, pair) for rule, pair in pairs
                if not (db.Region(pair.polygon(0)) & db.Region(marker)).is_empty()
            ]
            names = ", ".join(sorted({rule.name for rule, _ in inside}))
            space = min(pair.distance() for _, pair in inside) * layout.dbu
            found.append(f"{names} {metal} space {space:.3f} um at {box_text(layout, marker.bbox())}")
    return found


CHECKS = [("lu_b", lu_b), ("wide_metal", wide_metal)]


def main(arguments):
    if not arguments or any(argument.startswith("-") for argument in arguments):
        print("usage: layout_rules.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2

    failed = False
    broken = False
    for argument in arguments:
        name = Path(argument).stem
        try:
            layout, top = read_top_cell(argument)
            results = [(check, measure(layout, top)) for check, measure in CHECKS]
        except RuleError as error:
            print(f"{name}: error: {error}", file=sys.stderr)
            broken = True
            continue
        except Exception as error:
            print(f"{name}: error: {type(error).__name__}: {error}", file=sys.stderr)
            broken = True
            continue

        for check, found in results:
            print(f"{name} {check}_violations = {len(found)}")
            for line in found:
                print(f"  {name} {line}")
            failed = failed or bool(found)

    if broken:
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

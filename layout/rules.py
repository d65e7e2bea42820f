import pathlib
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)
LATCHUP_REACH = 20.0

# WIDE-LINE SPACING OF THE SPECIFICATION
# (layer, wider than, parallel run above, space), all in um
WIDE_SPACING = [
    ("Metal1", (8, 0), 0.30, 1.0, 0.22),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal2", (10, 0), 10.0, 10.0, 0.60),
    ("Metal3", (30, 0), 10.0, 10.0, 0.60),
    ("Metal4", (50, 0), 10.0, 10.0, 0.60),
    ("Metal5", (67, 0), 10.0, 10.0, 0.60),
    ("TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


def latchup(layout, top):
    """N+ diffusion outside the well farther than 20 um from a substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    well = region(layout, top, NWELL)
    nplus = (activ - psd) - well
    ties = (activ & psd) - well
    if nplus.is_empty():
        return []
    if ties.is_empty():
        return [box for box in (p.bbox() for p in nplus.each())]
    # an inscribed 64-gon, so the reach is never overstated
    radius = um(layout, LATCHUP_REACH)
    disc = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), 64)
    reach = ties.minkowski_sum(disc).merged()
    return [p.bbox() for p in (nplus - reach).each()]


def wide_spacing(layout, top, layer, width, run, space):
    """Pairs of facing edges closer than space where one side is wider than width over more than run."""
    metal = region(layout, top, layer)
    if metal.is_empty():
        return []
    shrink = um(layout, width / 2) + 1
    wide = metal.sized(-shrink).sized(shrink) & metal
    if wide.is_empty():
        return []
    wide_edges = wide.edges()
    pairs = metal.space_check(um(layout, space), False, db.Metrics.Projection, None,
                              um(layout, run) + 1, None)
    found = []
    for pair in pairs.each():
        first = db.Edges([pair.first])
        second = db.Edges([pair.second])
        if not first.interacting(wide.sized(1)).is_empty() or not second.interacting(wide.sized(1)).is_empty():
            if pair.first.length() > um(layout, run) or pair.second.length() > um(layout, run):
                found.append(pair.bbox())
    del wide_edges
    return found


def check(path):
    layout, top = load(path)
    results = [("LU.b", latchup(layout, top))]
    for name, layer, width, run, space in WIDE_SPACING:
        label = f"{name} space {space} beside wider than {width} over {run}"
        results.append((label, wide_spacing(layout, top, layer, width, run, space)))
    return top.name, results


def main(paths):
    if not paths:
        print("usage: python3 -m layout.rules GDS ...")
        return 2
    failed = False
    for path in paths:
        try:
            name, results = check(path)
        except RuleError as error:
            print(f"rules: {error}")
            return 2
        for rule, violations in results:
            places = ", ".join(f"({b.center().x / 1000:.2f}, {b.center().y / 1000:.2f})" for b in violations[:3])
            status = "fail" if violations else "pass"
            print(f"{status} {name} {rule}: {len(violations)} violations" + (f" at {places}" if places else ""))
            failed |= bool(violations)
    print("rules: FAIL" if failed else "rules: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

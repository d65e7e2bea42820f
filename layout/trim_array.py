import sys

import gdstk

from layout.draw import ACTIV, CONT, METAL, POLY, VIA

UNIT = 9.12
PLATE = 0.6         # Metal5 bottom plate beyond the MIM, as the PCell draws it
TOP = 0.15          # TopMetal1 top plate inside the MIM
# Plates over 10 um wide need 0.6 um of Metal5 between nets (M5.f), so 10.46 fails. We leave 1.2 um,
# which lowers the bottom-plate sidewall capacitance and adds 0.2 points of trim span.
PITCH = UNIT + 2 * PLATE + 1.2
X0, Y0 = 1.0, 6.0
BRIDGE = 2.0
MIM = (36, 0)
VMIM = (129, 0)

# CELL MAP
# Rows from the top, F fixed unit on vss, 0 to 4 the trim bits, D an inner dummy that joins the ring.
MAP = [
    "F4F43F34F4F",
    "3F4F212F4F3",
    "4FF4F0F4FF4",
    "3F4F212F4F3",
    "F4F43F34F4D",
]
NETS = ["vss", "b0", "b1", "b2", "b3", "b4"]
# At most three bottom-plate nets share a column, so their tracks sit 2.5 um apart and couple little.
TRACK = 1.0
TRACK_PITCH = 2.5
TRACK_WIDTH = 0.2
BUS_Y = [Y0 + 0.6 + k * 1.8 for k in range(5)]
VSS_END = Y0 + 8.8
FREE = (TRACK + 2 * TRACK_PITCH + 0.85, PITCH + TRACK - 0.65)


def cells():
    rows, cols = len(MAP) + 2, len(MAP[0]) + 2
    grid = {}
    for q in range(rows):
        for g in range(cols):
            if q in (0, rows - 1) or g in (0, cols - 1):
                grid[q, g] = "D"
            else:
                grid[q, g] = MAP[rows - 2 - q][g - 1]
    return grid, rows, cols


def origin(q, g):
    return X0 + g * PITCH, Y0 + q * PITCH


def draw(block):
    b = block
    unit = b.kit.cell("cmim", w="9.12u", l="9.12u")
    grid, rows, cols = cells()

    # UNITS
    for (q, g) in grid:
        b.place(unit, *origin(q, g))
    sheet = {key for key, kind in grid.items() if kind == "D"}
    active = {key for key, kind in grid.items() if kind != "D"}

    # DUMMY SHEET ON VSS
    for q, g in sorted(sheet):
        x, y = origin(q, g)
        if (q, g + 1) in sheet:
            b.rect(METAL[5], x + UNIT + PLATE, y - PLATE, x + PITCH - PLATE, y + UNIT + PLATE)
            b.rect(METAL[6], x + UNIT - TOP, y + UNIT / 2 - BRIDGE / 2, x + PITCH + TOP, y + UNIT / 2 + BRIDGE / 2)
            b.topvia(x + (UNIT + PITCH) / 2, y + UNIT / 2)
        if (q + 1, g) in sheet:
            b.rect(METAL[5], x - PLATE, y + UNIT + PLATE, x + UNIT + PLATE, y + PITCH - PLATE)
            b.rect(METAL[6], x + UNIT / 2 - BRIDGE / 2, y + UNIT - TOP, x + UNIT / 2 + BRIDGE / 2, y + PITCH + TOP)
            b.topvia(x + UNIT / 2, y + (UNIT + PITCH) / 2)
        if {(q, g + 1), (q + 1, g), (q + 1, g + 1)} <= sheet:
            b.rect(METAL[5], x + UNIT, y + UNIT, x + PITCH, y + PITCH)

    # RAMP BRIDGES
    for q, g in sorted(active):
        x, y = origin(q, g)
        if (q, g + 1) in active:
            b.rect(METAL[6], x + UNIT - TOP, y + UNIT / 2 - BRIDGE / 2, x + PITCH + TOP, y + UNIT / 2 + BRIDGE / 2)
        if (q + 1, g) in active:
            b.rect(METAL[6], x + UNIT / 2 - BRIDGE / 2, y + UNIT - TOP, x + UNIT / 2 + BRIDGE / 2, y + PITCH + TOP)

    # BOTTOM PLATE TRACKS
    # One Metal4 track a net under each column, a Via4 in the plate margin below each unit.
    ends = {net: [] for net in NETS[1:]}
    for g in range(1, cols - 1):
        present = [net for net in NETS if any(grid[q, g] == ("F" if net == "vss" else net[1]) for q in range(rows))]
        assert len(present) <= 3, f"column {g} holds {present}"
        for n, net in enumerate(present):
            symbol = "F" if net == "vss" else net[1]
            units = [q for q in range(1, rows - 1) if grid[q, g] == symbol]
            x = origin(0, g)[0] + TRACK + n * TRACK_PITCH
            for q in units:
                b.via(x, origin(q, g)[1] - PLATE / 2, 4, 5)
            top = origin(max(units), g)[1] - PLATE / 2
            if net == "vss":
                b.wire(4, [(x, top), (x, VSS_END)], width=TRACK_WIDTH)
                b.via(x, VSS_END, 4, 5)
            else:
                y = BUS_Y[int(net[1])]
                b.wire(4, [(x, top), (x, y)], width=TRACK_WIDTH)
                b.via(x, y, 3, 4)
                ends[net].append(x)

    # SWITCHES
    ptap = b.tap("ptap1", X0 - 0.5, 0.0, origin(0, cols - 1)[0] + UNIT + 0.5, 0.6)
    order = [("b3", 8), ("b1", 2), ("b0", 1), ("b2", 4), ("b4", 16)]
    total = sum(0.3 + 0.51 * ng for _, ng in order) + 2.0 * (len(order) - 1)
    cursor = origin(0, cols // 2)[0] + UNIT / 2 - total / 2
    for net, ng in order:
        k = int(net[1])
        x = cursor
        while True:
            offsets = [(x + 0.15 + 0.51 * i - X0) % PITCH for i in range(1, ng + 1, 2)]
            fits = [i for i, o in zip(range(1, ng + 1, 2), offsets) if FREE[0] <= o <= FREE[1]]
            if fits:
                break
            x += 0.05
        switch = b.mos("nmos", f"{2 * ng}u", "0.13u", ng, x, 1.5)
        gate = switch.gate("top")
        rail = switch.rail(switch.even())
        b.rect(METAL[1], rail[0], ptap[3] - 0.1, rail[2], rail[3])
        drain = switch.bus(switch.odd())
        riser = switch.strips[min(fits, key=lambda i: abs(i - ng / 2))]
        y = (drain[1] + drain[3]) / 2
        b.via(riser, y, 2, 4)
        b.wire(4, [(riser, y), (riser, BUS_Y[k])])
        b.via(riser, BUS_Y[k], 3, 4)
        ends[net].append(riser)
        b.pin(f"trim{k}", 1, *gate)
        cursor = switch.x1 + 2.0

    # BUSES
    for net, xs in ends.items():
        y = BUS_Y[int(net[1])]
        b.wire(3, [(min(xs), y), (max(xs), y)])

    # SHEET TO THE SUBSTRATE TIE
    for g in (0, cols - 1):
        x, y = origin(0, g)
        x, y = x + UNIT / 2, y + UNIT / 2
        b.via(x, y, 1, 5)
        b.wire(1, [(x, y), (x, (ptap[1] + ptap[3]) / 2)])

    # PINS
    x, y = origin(rows // 2, cols // 2)
    b.pin("ramp", 6, x + UNIT / 2 - 1.0, y + UNIT / 2 - 1.0, x + UNIT / 2 + 1.0, y + UNIT / 2 + 1.0)
    b.pin("vss", 1, *ptap)
    # vdd reaches no device here, the channel's port list carries it
    b.pin("vdd", 2, X0 + 1.0, 1.5, X0 + 2.0, 2.5)


# WEIGHT CHECK
# LVS compares only each net's total MIM area, so the units under every bit are counted from the written GDS.
LAYERS = {"m1": METAL[1], "m2": METAL[2], "m3": METAL[3], "m4": METAL[4], "m5": METAL[5], "tm1": METAL[6]}
STACK = [("m1", VIA[1], "m2"), ("m2", VIA[2], "m3"), ("m3", VIA[3], "m4"), ("m4", VIA[4], "m5"), ("m5", VIA[5], "tm1")]


def centre(polygon):
    (x0, y0), (x1, y1) = polygon.bounding_box()
    return ((x0 + x1) / 2, (y0 + y1) / 2)


def check(path):
    library = gdstk.read_gds(str(path))
    cell = [c for c in library.top_level() if c.name == "trim_array"][0].copy("flat").flatten()
    shapes = {}
    for polygon in cell.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    islands = {name: gdstk.boolean(shapes.get(layer, []), [], "or") for name, layer in LAYERS.items()}
    islands["poly"] = gdstk.boolean(shapes.get(POLY, []), [], "or")
    islands["activ"] = gdstk.boolean(shapes.get(ACTIV, []), [], "or")

    def find(name, point):
        for i, island in enumerate(islands[name]):
            if gdstk.inside([point], island)[0]:
                return (name, i)
        return None

    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for lower, layer, upper in STACK:
        for via in shapes.get(layer, []):
            a, c = find(lower, centre(via)), find(upper, centre(via))
            if a and c:
                parent[root(a)] = root(c)

    labels = {label.text: label for label in cell.labels}
    ramp = root(find("tm1", labels["ramp"].origin))
    vss = root(find("m1", labels["vss"].origin))
    contacts = [centre(c) for c in shapes.get(CONT, [])]
    nets = {}
    for k in range(5):
        gate = find("m1", labels[f"trim{k}"].origin)
        polys = {find("poly", p) for p in contacts if find("m1", p) == gate} - {None}
        activs = {i for i, island in enumerate(islands["activ"])
                  for p in polys if gdstk.boolean(islands["poly"][p[1]], island, "and")}
        strips = {root(find("m1", p)) for p in contacts
                  if any(gdstk.inside([p], islands["activ"][i])[0] for i in activs) and find("m1", p)}
        drains = strips - {vss}
        if len(drains) != 1:
            print(f"trim{k}: switch drain not found ({len(drains)} nets)")
            return 1
        nets[drains.pop()] = f"b{k}"

    counts = {"fixed": 0, "dummy": 0, **{f"b{k}": 0 for k in range(5)}, "other": 0}
    vmims = [centre(v) for v in shapes.get(VMIM, [])]
    for mim in shapes.get(MIM, []):
        top, bottom = find("tm1", centre(mim)), find("m5", centre(mim))
        if not any(gdstk.inside(vmims, [mim])):
            top = None
        top, bottom = root(top) if top else None, root(bottom) if bottom else None
        if top == ramp and bottom == vss:
            counts["fixed"] += 1
        elif top == vss and bottom == vss:
            counts["dummy"] += 1
        elif top == ramp and bottom in nets:
            counts[nets[bottom]] += 1
        else:
            counts["other"] += 1
    print("MIM units: " + ", ".join(f"{name} {count}" for name, count in counts.items()))
    expected = {"fixed": 23, "b0": 1, "b1": 2, "b2": 4, "b3": 8, "b4": 16, "other": 0}
    wrong = [name for name, count in expected.items() if counts[name] != count]
    if wrong:
        print("binary weighting broken: " + ", ".join(wrong))
        return 1
    print("binary weighting holds: fixed 23, bits 1 2 4 8 16")
    return 0


if __name__ == "__main__":
    sys.exit(check(sys.argv[1] if len(sys.argv) > 1 else "build/gds/trim_array.gds"))

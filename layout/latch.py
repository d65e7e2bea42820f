from layout.draw import METAL, NWELL, VIA, Block, snap

TOPVIA = (125, 0)
TOPMETAL = (126, 0)

# GEOMETRY
NMOS_TOP = 5.5          # NMOS diffusion tops, all facing the channel
LOGIC_NMOS_TOP = 3.2
CUT = 0.19
LINE = 0.29             # vertical Metal2 and Metal4, two of them fit at the 0.51 um strip pitch
TRACK = 0.20            # narrow tracks 0.7 apart, at least 0.8 long for M3.d
PITCH = 0.90
WIDE = 0.80             # vcps and vcns tracks
GATE_COLUMN = 0.30      # slot edge to gate column
STRIP_OFFSET = 0.36     # gate column to the PCell origin, so strip 0 lies 0.51 from it
SEGMENT_GAP = 0.80
SLOT_GAP = 0.30
CAP_GAP = 1.0           # bottom plate to the top plate's landing
LANDING = 2.2

# DEVICES
# name, kind, w, ng, gate, nets of the source and drain strips from left to right
CENTER_N = [
    ("xq1n", "nmos", 3, 1, "sb", ["nq", "q"]),
    ("xq2n", "nmos", 3, 1, "qb", ["vss", "nq"]),
    ("xqb1n", "nmos", 4, 1, "rb", ["qb", "nqb1"]),
    ("xqb2n", "nmos", 4, 1, "q", ["nqb1", "nqb2"]),
    ("xqb3n", "nmos", 4, 1, "en", ["nqb2", "vss"]),
]
CENTER_P = [
    ("xq1p", "pmos", 3, 1, "sb", ["vdd", "q"]),
    ("xq2p", "pmos", 3, 1, "qb", ["q", "vdd"]),
    ("xqb1p", "pmos", 3, 1, "rb", ["vdd", "qb"]),
    ("xqb2p", "pmos", 3, 1, "q", ["qb", "vdd"]),
    ("xqb3p", "pmos", 1, 1, "en", ["vdd", "qb"]),
]
# the a side from the outer end inwards, drawn mirrored as the b side
SIDE_N = [
    ("x4cdn", "nmos", 3, 1, "aa", ["vss", "g4c"]),
    ("x4cup", "nmos", 4, 1, "na", ["g4c", "vcns"]),
    ("x3ddn", "nmos", 8, 2, "na", ["vcps", "g3d", "vcps"]),
    ("xaan", "nmos", 1.5, 1, "na", ["vss", "aa"]),
    ("xnan", "nmos", 4, 2, "a", ["vss", "na", "vss"]),
    ("xa2n", "nmos", 2, 1, "b", ["vss", "a"]),
    ("xa1n", "nmos", 2, 1, "q", ["a", "vss"]),
]
SIDE_P = [
    ("x3ddp", "pmos", 16, 4, "aa", ["vcps", "g3d", "vcps", "g3d", "vcps"]),
    ("x3dup", "pmos", 10, 2, "na", ["vdd", "g3d", "vdd"]),
    ("xaap", "pmos", 3, 1, "na", ["vdd", "aa"]),
    ("xnap", "pmos", 8, 2, "a", ["vdd", "na", "vdd"]),
    ("xa2p", "pmos", 6, 2, "b", ["a", "a1", "a"]),
    ("xa1p", "pmos", 6, 2, "q", ["vdd", "a1", "vdd"]),
]
MIRROR = {
    "x4cdn": "x4ddn", "x4cup": "x4dup", "x3ddn": "x3cdn", "xaan": "xbbn", "xnan": "xnbn", "xa2n": "xb2n",
    "xa1n": "xb1n", "x3ddp": "x3cdp", "x3dup": "x3cup", "xaap": "xbbp", "xnap": "xnbp", "xa2p": "xb2p",
    "xa1p": "xb1p",
}
NETS = {"a": "b", "b": "a", "q": "qb", "a1": "b1", "na": "nb", "aa": "bb", "g3d": "g3c", "g4c": "g4d"}
# outer ends, from the end inwards
LEFT_N = [
    ("xf2n", "nmos", 1.5, 1, "fn", ["vss", "fout"]),
    ("xf1n", "nmos", 0.5, 1, "q", ["fn", "vss"]),
    ("xpln", "nmos", 1, 1, "pln", ["vss", "pwr_lo"]),
    ("xplnn2", "nmos", 1, 1, "en", ["vss", "npl"]),
    ("xplnn1", "nmos", 1, 1, "q", ["npl", "pln"]),
]
LEFT_P = [
    ("xf2p", "pmos", 3, 1, "fn", ["vdd", "fout"]),
    ("xf1p", "pmos", 1, 1, "q", ["fn", "vdd"]),
    ("xplp", "pmos", 2, 1, "pln", ["vdd", "pwr_lo"]),
    ("xplnp2", "pmos", 1, 1, "en", ["vdd", "pln"]),
    ("xplnp", "pmos", 1, 1, "q", ["pln", "vdd"]),
]
RIGHT_N = [
    ("xphn", "nmos", 1, 1, "phn", ["vss", "pwr_hi"]),
    ("xphnn", "nmos", 0.5, 1, "qb", ["phn", "vss"]),
]
RIGHT_P = [
    ("xphp", "pmos", 2, 1, "phn", ["vdd", "pwr_hi"]),
    ("xphnp", "pmos", 1, 1, "qb", ["phn", "vdd"]),
]
PAIRS = [("a", "b"), ("na", "nb"), ("aa", "bb"), ("a1", "b1"), ("g3d", "g3c"), ("g4c", "g4d"), ("q", "qb")]
APART = {"a": ["b"], "b": ["a"], "q": ["qb"], "qb": ["q"]}
CRITICAL = {"q", "qb", "a", "b", "na", "nb", "aa", "bb"}
PORTS = ["sb", "rb", "en", "g3c", "g3d", "g4c", "g4d", "pwr_hi", "pwr_lo", "fout"]


def mirrored(entry):
    name, kind, w, ng, gate, strips = entry
    return (MIRROR[name], kind, w, ng, NETS.get(gate, gate), [NETS.get(net, net) for net in reversed(strips)])


def cell_width(ng):
    return 0.30 + 0.51 * ng


def slot_width(entry):
    return GATE_COLUMN + STRIP_OFFSET + cell_width(entry[3]) + SLOT_GAP


class Layout:
    def __init__(self, block):
        self.b = block
        self.vertical = {}      # net: list of (x, y, row), the foot of each vertical at the device
        self.devices = []

    # PRIMITIVES
    def cut(self, level, x, y):
        h = CUT / 2
        self.b.rect(VIA[level], x - h, y - h, x + h, y + h)

    def strip_via(self, x, y):
        self.cut(1, x, y)
        self.b.rect(METAL[1], x - 0.155, y - 0.155, x + 0.155, y + 0.155)

    def pad(self, metal, x, y):
        self.b.rect(METAL[metal], x - LINE / 2, y - 0.26, x + LINE / 2, y + 0.26)

    def stack(self, x, y, bottom, top):
        """Cuts from metal bottom up to metal top, with narrow pads in between."""
        for level in range(bottom, top):
            self.cut(level, x, y)
            if level > bottom:
                self.pad(level, x, y)
        self.pad(top, x, y)

    # DEVICES
    def place(self, entry, x, gate_left, row_y):
        name, kind, w, ng, gate, strips = entry
        top = kind == "nmos"
        if gate_left:
            column = x + GATE_COLUMN
            origin = column + STRIP_OFFSET
        else:
            origin = x + 0.30
            column = origin + cell_width(ng) + STRIP_OFFSET
        h = w / ng
        y = row_y - h if top else row_y
        device = self.b.mos(kind, f"{w:g}u", "0.13u", ng, snap(origin), snap(y))
        bar = device.gate("top" if top else "bottom")
        cy = (bar[1] + bar[3]) / 2
        self.b.rect(METAL[1], min(bar[0], column - 0.2), bar[1], max(bar[2], column + 0.2), bar[3])
        self.cut(1, column, cy)
        if top:
            self.b.rect(METAL[2], column - LINE / 2, cy - 0.2, column + LINE / 2, cy + 0.2)
        else:
            self.pad(2, column, cy)
            self.stack(column, cy, 2, 4)
        self.vertical.setdefault(gate, []).append((column, cy, "n" if top else "p"))
        self.devices.append((name, device, strips, top))
        self.connect(device, strips, top)
        return device

    def connect(self, device, strips, nmos):
        rail = "vss" if nmos else "vdd"
        signals = [net for net in dict.fromkeys(strips) if net != rail]
        for order, net in enumerate(signals):
            index = [i for i, n in enumerate(strips) if n == net]
            # a second signal net sits at the other end of the diffusion, clear of the first one's bus
            fraction = [0.3, 0.7][order] if nmos else [0.7, 0.3][order]
            if len(signals) == 1:
                fraction = 0.5
            y = snap(device.y0 + fraction * device.height)
            xs = [device.strips[i] for i in index]
            for x in xs:
                self.strip_via(x, y)
            if len(xs) > 1:
                self.b.rect(METAL[2], xs[0] - LINE / 2, y - LINE / 2, xs[-1] + LINE / 2, y + LINE / 2)
            foot = xs[0] if order == 0 else xs[-1]
            if nmos:
                self.b.rect(METAL[2], foot - LINE / 2, y - 0.2, foot + LINE / 2, y + 0.2)
            else:
                self.pad(2, foot, y)
                self.stack(foot, y, 2, 4)
            self.vertical.setdefault(net, []).append((foot, y, "n" if nmos else "p"))
        for i, net in enumerate(strips):
            if net != rail:
                continue
            x = device.strips[i]
            if nmos:
                self.b.rect(METAL[1], x - 0.08, self.ptap[3] - 0.01, x + 0.08, device.y0 + 0.01)
            else:
                self.b.rect(METAL[1], x - 0.08, device.y1 - 0.01, x + 0.08, self.ntap[1] + 0.01)

    def row(self, center, side, left, right, xc, row_y):
        """Centre devices about xc, the a side to its left and its mirror to the right, then the outer ends."""
        width = sum(slot_width(e) for e in center)
        x = xc - width / 2
        for entry in center:
            self.place(entry, x, True, row_y)
            x += slot_width(entry)
        # pSD of the last centre device and the first mirrored one, which face each other without a gate column
        offset = width / 2 + 0.2
        for entry in reversed(side):
            w = slot_width(entry)
            self.place(entry, xc - offset - w, True, row_y)
            self.place(mirrored(entry), xc + offset, False, row_y)
            offset += w
        x = xc - offset
        for entry in reversed(left):
            x -= slot_width(entry)
            self.place(entry, x, True, row_y)
        x = xc + offset
        for entry in reversed(right):
            self.place(entry, x, False, row_y)
            x += slot_width(entry)


def assign(spans, feet):
    """Track per net, mirror pairs on one track where both fit. Each item takes the free track that
    keeps its verticals shortest, the latch's switching nets first, NMOS-side nets low and PMOS-side nets high."""
    items = []
    paired = {n for pair in PAIRS for n in pair}
    for a, b in PAIRS:
        if a not in spans or b not in spans:
            items.extend([[n] for n in (a, b) if n in spans])
        elif spans[a][1] + SEGMENT_GAP <= spans[b][0] or spans[b][1] + SEGMENT_GAP <= spans[a][0]:
            items.append([a, b])
        else:
            items.extend([[a], [b]])
    for net in spans:
        if net not in paired:
            items.append([net])

    def weight(item):
        return sum((3 if n in CRITICAL else 1) * len(feet[n]) for n in item)

    def apart(item, k, result):
        # a and b, q and qb swing apart, so they keep a track between them
        return sum(1 for n in item for m in APART.get(n, ()) if m in result and abs(result[m] - k) == 1)

    items.sort(key=lambda item: (-weight(item), min(spans[n][0] for n in item)))
    count = 1
    while True:
        tracks = [[] for _ in range(count)]
        result = {}
        for item in items:
            chosen = [spans[n] for n in item]
            lower = sum((3 if n in CRITICAL else 1) * sum(1 for f in feet[n] if f[2] == "n") for n in item)
            upper = sum((3 if n in CRITICAL else 1) * sum(1 for f in feet[n] if f[2] == "p") for n in item)
            free = [k for k in range(count)
                    if all(all(s[1] + SEGMENT_GAP <= t[0] or t[1] + SEGMENT_GAP <= s[0] for t in tracks[k]) for s in chosen)]
            if not free:
                break
            k = min(free, key=lambda k: (lower * k + upper * (count - 1 - k) + 8 * apart(item, k, result), k))
            tracks[k].extend(chosen)
            for n in item:
                result[n] = k
        else:
            return result, count
        count += 1


def channel(tracks, nmos_top, rails):
    """Heights of the channel: vcns track, regular tracks, vcps track and the PMOS diffusion bottom."""
    y_vcns = nmos_top + 1.2
    first = y_vcns + WIDE / 2 + 0.24 + TRACK / 2 if rails else y_vcns
    ys = [snap(first + i * PITCH) for i in range(tracks)]
    if rails:
        y_vcps = (ys[-1] if ys else y_vcns + WIDE / 2 - TRACK / 2) + TRACK / 2 + 0.24 + WIDE / 2
        pmos = snap(y_vcps + WIDE / 2 + 0.24 + 0.26 + 0.05 + 0.4)
    else:
        y_vcps = None
        pmos = snap(ys[-1] + TRACK / 2 + 0.24 + 0.26 + 0.05 + 0.4)
    return snap(y_vcns), ys, y_vcps, pmos


def spans_of(lay):
    spans = {}
    for net, feet in lay.vertical.items():
        if net in ("vcps", "vcns"):
            continue
        xs = [x for x, _, _ in feet]
        spans[net] = (min(xs) - 0.3, max(xs) + 0.3)
    return spans


def array(block, level, x0, y0, x1, y1, pitch=0.5):
    """Cuts of one via level filling a rectangle, 0.15 inside its edges."""
    nx = max(1, int((x1 - x0 - 0.3 - CUT) // pitch) + 1)
    ny = max(1, int((y1 - y0 - 0.3 - CUT) // pitch) + 1)
    sx = (x1 - x0 - (nx - 1) * pitch) / 2
    sy = (y1 - y0 - (ny - 1) * pitch) / 2
    layer = VIA[level]
    size = 0.42 if level == 5 else CUT
    for i in range(nx):
        for j in range(ny):
            x = x0 + sx + i * pitch
            y = y0 + sy + j * pitch
            block.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def half_widths(center, side, outer):
    middle = sum(slot_width(e) for e in center) / 2 + 0.2
    return middle + sum(slot_width(e) for e in side) + sum(slot_width(e) for e in outer)


def tier(block, parts, nmos_top, xc, left_edge, right_edge, rails):
    """One NMOS row on a substrate tie, its channel, and one PMOS row under a well tie, the pins returned."""
    b = block
    center_n, center_p, side_n, side_p, left_n, left_p, right_n, right_p = parts

    def rows(lay, pmos_y):
        lay.row(center_n, side_n, left_n, right_n, xc, nmos_top)
        lay.row(center_p, side_p, left_p, right_p, xc, pmos_y)

    # TRACKS FROM A TRIAL PLACEMENT
    # the spans depend on x only, so a placement in a scratch cell gives the channel height
    trial = type(b)(b.kit, "trial")
    probe = Layout(trial)
    probe.ptap = probe.ntap = (0, 0, 0, 0)
    rows(probe, 20.0)
    track_of, count = assign(spans_of(probe), probe.vertical)
    y_vcns, ys, y_vcps, pmos_y = channel(count, nmos_top, rails)

    # TIES AND WELL
    lay = Layout(b)
    lay.ptap = b.tap("ptap1", left_edge, 0.0, right_edge, 0.6)
    tallest = max(w / ng for _, _, w, ng, _, _ in center_p + side_p + left_p + right_p)
    ntap_y = snap(pmos_y + tallest + 1.0)
    lay.ntap = b.tap("ntap1", left_edge, ntap_y, right_edge, ntap_y + 1.0)
    b.rect(NWELL, left_edge - 0.3, pmos_y - 0.8, right_edge + 0.3, ntap_y + 1.3)

    # DEVICES
    rows(lay, pmos_y)

    # CHANNEL
    pins = []
    lay.tracks = {}
    for net, feet in lay.vertical.items():
        if net == "vcps":
            y = y_vcps
        elif net == "vcns":
            y = y_vcns
        else:
            y = ys[track_of[net]]
        lay.tracks[net] = y
        for x, foot, row in feet:
            if row == "n":
                b.rect(METAL[2], x - LINE / 2, foot - 0.2, x + LINE / 2, y + LINE / 2)
                lay.cut(2, x, y)
            else:
                b.rect(METAL[4], x - LINE / 2, y - LINE / 2, x + LINE / 2, foot + 0.26)
                lay.cut(3, x, y)
        if net in ("vcps", "vcns"):
            continue
        xs = [x for x, _, _ in feet]
        reach = max(0.3, 0.4 - (max(xs) - min(xs)) / 2)
        b.rect(METAL[3], min(xs) - reach, y - TRACK / 2, max(xs) + reach, y + TRACK / 2)
        if net in PORTS:
            middle = snap((min(xs) + max(xs)) / 2)
            pins.append((net, 3, middle - 0.3, y - TRACK / 2, middle + 0.3, y + TRACK / 2))
    lay.y_vcns, lay.y_vcps = y_vcns, y_vcps
    return lay, pins


def draw(block):
    b = block
    cap = 37.2
    logic_left = cap + CAP_GAP + LANDING + CAP_GAP + 1.0
    main = (CENTER_N, CENTER_P, SIDE_N, SIDE_P, [], [], [], [])
    xc = snap(logic_left + max(half_widths(CENTER_P, SIDE_P, []), half_widths(CENTER_N, SIDE_N, [])))
    logic_right = snap(xc + (xc - logic_left))

    # LOGIC TIER
    # The comparator power and fout logic sit in a second tier above the well tie, mirrored so
    # that both tiers share it, close to q and qb in the middle of the latch.
    upper = Block(b.kit, "latch_logic")
    logic, logic_pins = tier(upper, ([], [], [], [], LEFT_N, LEFT_P, RIGHT_N, RIGHT_P), LOGIC_NMOS_TOP,
                             xc, logic_left, logic_right, False)

    # MAIN TIER
    lay, pins = tier(b, main, NMOS_TOP, xc, logic_left, logic_right, True)
    top = snap(lay.ntap[3] + logic.ntap[1])
    b.place(upper.cell, 0, top, x_reflection=True)
    for net, metal, x0, y0, x1, y1 in pins:
        b.pin(net, metal, x0, y0, x1, y1)
    for net, metal, x0, y0, x1, y1 in logic_pins:
        b.pin(net, metal, x0, top - y1, x1, top - y0)

    # CROSSINGS BETWEEN THE TIERS
    # Metal5 from a PMOS foot of the main tier to the nearest PMOS foot of the logic tier, jogging on Metal4 over the well tie
    jogs = {"q": -0.7, "en": 0.0, "qb": 0.7}
    for net, jog in jogs.items():
        lower = [(x, y) for x, y, row in lay.vertical[net] if row == "p"]
        upper_feet = [(x, top - y) for x, y, row in logic.vertical[net] if row == "p"]
        (xa, ya), (xb, yb) = min(((p, r) for p in lower for r in upper_feet), key=lambda pr: abs(pr[0][0] - pr[1][0]))
        yj = snap((lay.ntap[1] + lay.ntap[3]) / 2 + jog)
        for x, y in ((xa, ya), (xb, yb)):
            lay.cut(4, x, y)
            lay.pad(5, x, y)
        if abs(xa - xb) < 0.6:
            b.wire(5, [(xa, ya), (xa, yj), (xb, yj), (xb, yb)], width=LINE)
            continue
        for x in (xa, xb):
            lay.cut(4, x, yj)
            lay.pad(4, x, yj)
            lay.pad(5, x, yj)
        b.wire(5, [(xa, ya), (xa, yj)], width=LINE)
        b.wire(5, [(xb, yj), (xb, yb)], width=LINE)
        b.wire(4, [(xa, yj), (xb, yj)], width=LINE)

    # DECOUPLERS
    # Each top plate leaves its MIM on TopMetal1 towards the logic and drops onto its wide track
    # beside the bottom plate. Each bottom plate lands on its rail, carried out on Metal1 to Metal4.
    y_vcps, y_vcns = lay.y_vcps, lay.y_vcns
    mim = b.kit.cell("cmim", w="36u", l="36u")
    cap_y = snap(top / 2 - 18.0)
    feet_p = [x for x, _, _ in lay.vertical["vcps"]]
    feet_n = [x for x, _, _ in lay.vertical["vcns"]]
    for net, mim_x, y_track, feet, toward in (
            ("vcps", 0.6, y_vcps, feet_p, 1),
            ("vcns", snap(logic_right + 1.0 + CAP_GAP + LANDING + CAP_GAP + 0.6), y_vcns, feet_n, -1)):
        b.place(mim, mim_x, cap_y)
        plate = (mim_x - 0.6, mim_x + 36.6)
        if toward > 0:
            land = (plate[1] + CAP_GAP, plate[1] + CAP_GAP + LANDING)
            b.rect(TOPMETAL, mim_x + 34.0, y_track - LANDING / 2, land[1], y_track + LANDING / 2)
            reach = (land[0], max(feet) + 0.3)
        else:
            land = (plate[0] - CAP_GAP - LANDING, plate[0] - CAP_GAP)
            b.rect(TOPMETAL, land[0], y_track - LANDING / 2, mim_x + 2.0, y_track + LANDING / 2)
            reach = (min(feet) - 0.3, land[1])
        box = (land[0], y_track - LANDING / 2, land[1], y_track + LANDING / 2)
        for metal in (3, 4, 5):
            b.rect(METAL[metal], *box)
        for dx in (-0.42, 0.42):
            for dy in (-0.42, 0.42):
                x, y = (box[0] + box[2]) / 2 + dx, (box[1] + box[3]) / 2 + dy
                b.rect(TOPVIA, x - 0.21, y - 0.21, x + 0.21, y + 0.21)
        array(b, 4, *box)
        array(b, 3, *box)
        b.rect(METAL[3], reach[0], y_track - WIDE / 2, reach[1], y_track + WIDE / 2)
        middle = snap((feet[0] + feet[-1]) / 2)
        b.pin(net, 3, middle - 0.3, y_track - WIDE / 2, middle + 0.3, y_track + WIDE / 2)

    # RAILS UNDER THE BOTTOM PLATES
    # the logic tier's substrate tie reaches vss through the vcns decoupler's bottom plate
    right_x1 = logic_right + 1.0 + CAP_GAP * 2 + LANDING + 0.6 + 8.0
    for tap, x0, x1 in ((lay.ntap, 0.6 + 36.0 - 8.0, logic_left + 0.5),
                        (lay.ptap, logic_right - 0.5, right_x1),
                        ((0, top - 0.6, 0, top), logic_right - 0.5, right_x1)):
        rail = (x0, tap[1], x1, tap[3])
        if tap is not lay.ntap:
            rail = (x0, tap[3] - 1.0, x1, tap[3])
        for metal in (1, 2, 3, 4):
            b.rect(METAL[metal], *rail)
        inner = (x0 + 0.5, rail[1], x1 - 0.5, rail[3])
        plate_part = (x0 + 0.3, rail[1], x0 + 7.5, rail[3]) if tap is lay.ntap else (x1 - 7.5, rail[1], x1 - 0.3, rail[3])
        for level in (1, 2, 3):
            array(b, level, *inner, pitch=0.42)
        array(b, 4, *plate_part, pitch=0.42)

    # PINS
    b.pin("vdd", 1, *lay.ntap)
    b.pin("vss", 1, *lay.ptap)

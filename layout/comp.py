# Resistor rows at the bottom, the NMOS row on a substrate tie above them, three PMOS rows in one well under the top ntap.
import math

from layout.draw import CONT, CONT_SIZE, GATE_BAR, GATE_GAP, METAL, NWELL, PAD, POLY, VIA, VIA_SIZE, rects, snap
from layout.integrator import dummy

# ROUTING RULES
WIRE = 0.28         # Metal2 stubs and Metal3 tracks, enclosing a 0.19 via by 0.045 on the long sides
SPACE = 0.22
PITCH = 0.255       # track grid, half the 0.51 pitch of two wires


class Router:
    """Pins reach a Metal3 track of their net by Metal2 stubs, each straight up or straight down
    as given, so that the stubs of a small device's strips and gate never run side by side.
    Pins of one row and one way share a track, and a Metal4 spine joins the tracks of a net."""

    def __init__(self, block, rows, left, right, bottom, top):
        self.block = block
        self.rows = rows
        self.pins = {}
        self.shapes = {2: [], 3: [], 4: []}
        self.tracks = {}
        self.columns = [snap(left + i * PITCH) for i in range(int((right - left) / PITCH) + 1)]
        self.grid = [snap(bottom + i * PITCH) for i in range(int((top - bottom) / PITCH) + 1)]

    def pin(self, net, x, y, way):
        self.pins.setdefault(net, []).append((snap(x), snap(y), way))

    def row(self, y):
        return next(i for i, (low, high) in enumerate(self.rows) if low <= y < high)

    def clear(self, metal, rect, net):
        x0, y0, x1, y1 = rect
        for other, (a0, b0, a1, b1) in self.shapes[metal]:
            if other != net and a0 < x1 + SPACE and x0 < a1 + SPACE and b0 < y1 + SPACE and y0 < b1 + SPACE:
                return False
        return True

    def plan(self, pins, y, spine):
        xs = sorted({x for x, _, _ in pins} | ({spine} if spine is not None else set()))
        shapes = []
        if y is not None:
            left, right = xs[0] - 0.15, xs[-1] + 0.15
            if right - left < 0.52:
                left, right = (left + right) / 2 - 0.26, (left + right) / 2 + 0.26
            shapes.append((3, (left, y - WIRE / 2, right, y + WIRE / 2)))
        for x in sorted({x for x, _, _ in pins}):
            ys = [py for px, py, _ in pins if px == x] + ([y] if y is not None else [])
            low, high = min(ys), max(ys)
            if high - low < 0.22:
                # short stubs grow away from the pin, clear of the device's other stubs
                if pins[0][2] == "up":
                    high = low + 0.22
                else:
                    low = high - 0.22
            shapes.append((2, (x - WIRE / 2, low - 0.15, x + WIRE / 2, high + 0.15)))
        return shapes

    def local(self, net, pins, spine):
        """Track for one group of pins, or None when none fits."""
        if len({x for x, _, _ in pins}) == 1 and spine is None:
            shapes = self.plan(pins, None, None)
            return (None, shapes) if all(self.clear(m, r, net) for m, r in shapes) else None
        if pins[0][2] == "up":
            grid = [y for y in self.grid if y >= max(py for _, py, _ in pins)]
        else:
            grid = [y for y in self.grid if y <= min(py for _, py, _ in pins)]
        for y in sorted(grid, key=lambda y: sum(abs(y - py) for _, py, _ in pins)):
            shapes = self.plan(pins, y, spine)
            if all(self.clear(m, r, net) for m, r in shapes):
                return (y, shapes)
        return None

    def route(self, net):
        groups = {}
        for x, y, way in self.pins[net]:
            groups.setdefault((self.row(y), way), []).append((x, y, way))
        if len(groups) == 1:
            found = self.local(net, self.pins[net], None)
            if found is None:
                raise RuntimeError(f"no track for {net}")
            self.commit(net, self.pins[net], *found)
            return
        centre = sum(x for x, _, _ in self.pins[net]) / len(self.pins[net])
        for spine in sorted(self.columns, key=lambda x: abs(x - centre)):
            found = []
            for pins in groups.values():
                local = self.local(net, pins, spine)
                if local is None:
                    break
                found.append((pins, *local))
            else:
                ys = [y for _, y, _ in found]
                rect = (spine - WIRE / 2, min(ys) - 0.15, spine + WIRE / 2, max(ys) + 0.15)
                if self.clear(4, rect, net):
                    for pins, y, shapes in found:
                        self.commit(net, pins, y, shapes)
                        self.via(3, spine, y)
                    self.shapes[4].append((net, rect))
                    self.block.rect(METAL[4], *rect)
                    return
        raise RuntimeError(f"no spine for {net}")

    def via(self, level, x, y):
        half = VIA_SIZE / 2
        self.block.rect(VIA[level], x - half, y - half, x + half, y + half)

    def commit(self, net, pins, y, shapes):
        b = self.block
        for metal, rect in shapes:
            self.shapes[metal].append((net, rect))
            b.rect(METAL[metal], *rect)
        for x, py, _ in pins:
            self.via(1, x, py)
            b.rect(METAL[1], x - 0.155, py - 0.155, x + 0.155, py + 0.155)
        if y is not None:
            for x in sorted({x for x, _, _ in pins}):
                self.via(2, x, y)
            self.tracks.setdefault(net, []).append((y, shapes[0][1]))

    def port(self, net):
        if net in self.tracks:
            y, rect = self.tracks[net][0]
            x = (rect[0] + rect[2]) / 2
            self.block.pin(net, 3, x - 0.3, y - WIRE / 2, x + 0.3, y + WIRE / 2)
        else:
            rect = next(rect for other, rect in self.shapes[2] if other == net)
            self.block.pin(net, 2, *rect)


def gate_bar(block, gates, edge, side):
    """Poly bar across the given gates beyond the diffusion edge, with contacts and its Metal1."""
    left, right = gates[0][0], gates[-1][1]
    if right - left < GATE_BAR:
        middle = (left + right) / 2
        left, right = middle - GATE_BAR / 2, middle + GATE_BAR / 2
    y0 = edge + GATE_GAP if side == "top" else edge - GATE_GAP - GATE_BAR
    y1 = y0 + GATE_BAR
    block.rect(POLY, left, y0, right, y1)
    for g0, g1 in gates:
        if side == "top":
            block.rect(POLY, g0, edge, g1, y0 + 0.01)
        else:
            block.rect(POLY, g0, y1 - 0.01, g1, edge)
    count = max(1, int((right - left - 0.14) // 0.34))
    pitch = (right - left - 0.14 - CONT_SIZE) / max(count - 1, 1) if count > 1 else 0
    first = left + 0.07 if count > 1 else (left + right - CONT_SIZE) / 2
    cy = (y0 + y1) / 2
    for i in range(count):
        cx = snap(first + i * pitch)
        block.rect(CONT, cx, cy - CONT_SIZE / 2, cx + CONT_SIZE, cy + CONT_SIZE / 2)
    if right - left >= 0.4:
        bar = (left + 0.02, cy - 0.13, right - 0.02, cy + 0.13)
    else:
        # a lone narrow gate keeps its Metal1 to 0.31 so that the next gate's pad stays 0.2 away
        middle = (left + right) / 2
        bar = (middle - 0.155, cy - 0.18, middle + 0.155, cy + 0.18)
    block.rect(METAL[1], *bar)
    return bar


def keep_apart(router, net, margin):
    """Reserve room beside a routed net's tracks and spine, so that its partner runs farther away."""
    for metal in (3, 4):
        for other, (x0, y0, x1, y1) in list(router.shapes[metal]):
            if other == net:
                if metal == 3:
                    router.shapes[3].append(("apart", (x0, y0 - margin, x1, y1 + margin)))
                else:
                    router.shapes[4].append(("apart", (x0 - margin, y0, x1 + margin, y1)))


def middle(rect):
    return ((rect[0] + rect[2]) / 2, (rect[1] + rect[3]) / 2)


class Device:
    """A placed MOS with the nets of its strips, so that the router gets one pin per strip."""

    def __init__(self, block, router, kind, w, l, ng, x, y, strips, gate=None, side="top"):
        self.mos = block.mos(kind, w, l, ng, x, y)
        self.nets = strips
        mid = (self.mos.y0 + self.mos.y1) / 2
        away = "down" if side == "top" else "up"
        for sx, net in zip(self.mos.strips, strips):
            if net == "vss_rail":
                continue
            router.pin(net, sx, mid, away)
        if gate is not None:
            bar = self.mos.gate(side)
            router.pin(gate, *middle(bar), "up" if side == "top" else "down")

    def tie_down(self, net, to_y):
        """Strips of one net run straight down in Metal1 to a tap at to_y."""
        for sx, name in zip(self.mos.strips, self.nets):
            if name == net:
                self.mos.block.rect(METAL[1], sx - 0.08, to_y, sx + 0.08, self.mos.y0 + 0.01)


def resistor(block, kind, l, x, y):
    """Kit resistor turned to run along x from x, its body's lower edge at y; returns its two Metal1 ends."""
    cell = block.kit.cell(kind, w="0.5u", l=l, b=0)
    block.place(cell, x, y + 0.5, rotation=-math.pi / 2)
    ends = []
    for x0, y0, x1, y1 in rects(cell, METAL[1]):
        # (px, py) turns into (py, -px)
        ends.append((x + y0, y + 0.5 - x1, x + y1, y + 0.5 - x0))
    return sorted(ends)


def draw(block):
    b = block
    router = Router(b, [(0.3, 10.4), (10.4, 15.0), (15.0, 22.5), (22.5, 30.5), (30.5, 36.5)], 0.5, 41.7, 0.3, 36.4)

    # TIES AND WELL
    b.tap("ptap1", 0.0, 0.0, 42.2, 0.6)
    b.tap("ptap1", 0.0, 9.6, 42.2, 10.2)
    for x in (0.0, 41.4):
        b.rect(METAL[1], x + 0.3, 0.3, x + 0.7, 9.9)
    ntap = b.tap("ntap1", 0.6, 35.5, 38.2, 36.5)
    b.rect(NWELL, 0.3, 15.1, 38.5, 36.74)
    left_spine, right_spine = 0.5, 41.7

    # PRELOAD RESISTORS AND GAIN STAGE LOADS
    # Load rows between two dummy rows, both ends of a dummy on vss, the loads' signal ends
    # under the pair. The gain stage loads pair up by rows, r2 on the left and r3 on the right,
    # their signal ends facing each other under the gain stages.
    rows = [1.25, 2.65, 4.05, 5.45, 6.85, 8.25]
    ends = {}
    for name, row in (("dummy_low", 0), ("loadp", 1), ("loadn", 2), ("dummy_high", 3)):
        ends[name] = resistor(b, "rppd", "31u", 2.0, rows[row])
    for name, row, x in (("r2p", 4, 2.0), ("r2n", 5, 2.0), ("r3p", 4, 22.4), ("r3n", 5, 22.4)):
        ends[name] = resistor(b, "rhigh", "18u", x, rows[row])

    def to_spine(end, spine):
        y = middle(end)[1]
        b.rect(METAL[1], min(end[0], spine), y - 0.15, max(end[2], spine), y + 0.15)

    for name in ("dummy_low", "dummy_high"):
        to_spine(ends[name][0], left_spine)
        to_spine(ends[name][1], right_spine)
    for name in ("r2p", "r2n"):
        to_spine(ends[name][0], left_spine)
    for name in ("loadp", "loadn", "r3p", "r3n"):
        to_spine(ends[name][1], right_spine)

    def jog(end, dx, net):
        x, y = middle(end)
        b.rect(METAL[1], min(x, x + dx) - 0.155, y - 0.155, max(x, x + dx) + 0.155, y + 0.155)
        router.pin(net, x + dx, y, "up")

    jog(ends["loadp"][0], 0.0, "d1")
    jog(ends["loadn"][0], 0.6, "d2")

    # NMOS ROW
    # The ready chain on the left under xrdsrc, the mirror under the converter, the balanced stage
    # and the output inverters beside it under their PMOS halves.
    ny, tap_top = 11.0, 10.0
    n = {}

    def nmos(name, w, l, ng, x, strips, gate):
        n[name] = Device(b, router, "nmos", w, l, ng, x, ny, strips, gate)
        return n[name].mos.x1 + 0.7

    x = nmos("pwrn", "0.5u", "0.13u", 1, 1.2, ["pwrb", "vss_rail"], "pwr")
    x = nmos("rd2n", "0.3u", "0.13u", 1, x, ["ready", "vss_rail"], "rdb")
    x = nmos("rd1n", "0.3u", "0.13u", 1, x, ["rdb", "vss_rail"], "rd")
    x = nmos("rdcap", "2u", "1u", 1, x, ["vss_rail", "vss_rail"], "rd")
    x = nmos("rdrst", "0.3u", "0.13u", 1, x, ["rd", "vss_rail"], "pwrb")
    x = nmos("rdkeep", "0.15u", "10u", 1, x, ["rd", "vss_rail"], "vdd")
    x = nmos("mirror", "2u", "0.2u", 2, middle(ends["r3n"][0])[0] + 2.23, ["g2", "vss_rail", "g1"], "g1")
    x = nmos("cs", "1u", "0.2u", 1, x, ["h", "vss_rail"], "g2")
    x = nmos("capg", "1u", "0.5u", 1, x, ["vss_rail", "vss_rail"], "g2")
    x = nmos("holdg", "0.3u", "0.13u", 1, x, ["g2", "vss_rail"], "rdb")
    x = nmos("inv1n", "0.6u", "0.13u", 1, x, ["hb", "vss_rail"], "h")
    x = nmos("inv2n", "2u", "0.13u", 1, x, ["out", "vss_rail"], "hb")
    for device in n.values():
        device.tie_down("vss_rail", tap_top)

    # PREAMPLIFIER PAIR AND GAIN STAGES
    # The pair is ABBA in four two-finger units that share their end strips; A takes inp.
    py3 = 16.5
    units = [b.mos("pmos", "8u", "0.4u", 2, 1.0 + 1.56 * i, py3) for i in range(4)]
    strips = [s for unit in units for s in unit.strips]
    strips = sorted(set(round(s, 3) for s in strips))
    pair_nets = ["cs1", "d1", "cs1", "d2", "cs1", "d2", "cs1", "d1", "cs1"]
    mid = py3 + 2.0
    for sx, net in zip(strips, pair_nets):
        router.pin(net, sx, mid, "up")
    for group, net in (([0], "inp"), ([1, 2], "inn"), ([3], "inp")):
        gates = [g for i in group for g in units[i].gates]
        router.pin(net, *middle(gate_bar(b, gates, py3, "bottom")), "down")

    def split_pair(w, x, strips, gates):
        device = b.mos("pmos", w, "0.13u", 2, x, py3)
        for sx, net in zip(device.strips, strips):
            router.pin(net, sx, (device.y0 + device.y1) / 2, "up")
        for g, net in zip(device.gates, gates):
            router.pin(net, *middle(gate_bar(b, [g], py3, "bottom")), "down")
        return device

    def pmos(w, l, ng, x, y, strips, gate):
        return Device(b, router, "pmos", w, l, ng, x, y, strips, gate, side="bottom").mos.x1 + 0.7

    # ready source and its inverters above the ready chain
    x = pmos("8u", "0.5u", 4, 8.4, py3, ["pwr", "rd", "pwr", "rd", "pwr"], "ib")
    x = pmos("0.3u", "0.13u", 1, x, py3, ["rdb", "vdd"], "rd")
    x = pmos("0.3u", "0.13u", 1, x, py3, ["ready", "vdd"], "rdb")

    # GAIN STAGES AND CONVERTER
    # Each drain runs straight down in Metal2 to the signal end of its rhigh load, the columns about
    # 1 um apart. The gates of a split pair leave sideways in Metal1, the left gate to the left and the
    # right gate to the right, so that no gate via sits beside a drain column.
    def hand(metal, rect, net):
        router.shapes[metal].append((net, b.rect(METAL[metal], *rect)))

    def column(x, y0, y1, net):
        hand(2, (x - WIRE / 2, y0 - 0.2, x + WIRE / 2, y1 + 0.2), net)

    def across(metal, x0, x1, y, net):
        hand(metal, (min(x0, x1) - WIRE / 2, y - WIRE / 2, max(x0, x1) + WIRE / 2, y + WIRE / 2), net)

    def stack(x, y, top, net, pad=(PAD, PAD)):
        b.via(x, y, 1, top, pad=pad)
        for metal in range(2, top + 1):
            router.shapes[metal].append((net, (x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)))

    def side_gate(device, index, side, reach):
        bar = gate_bar(b, [device.gates[index]], device.y0 if side == "bottom" else device.y1, side)
        y = middle(bar)[1]
        strip = device.strips[0] if index == 0 else device.strips[-1]
        x = strip - reach if index == 0 else strip + reach
        b.rect(METAL[1], min(bar[0], x - 0.155), bar[1], max(bar[2], x + 0.155), bar[3])
        return x, y

    x_e2 = middle(ends["r2n"][1])[0]
    x_f2 = middle(ends["r3n"][0])[0]
    stage2 = b.mos("pmos", "6u", "0.18u", 2, x_e2 - 1.27, py3)
    stage3 = b.mos("pmos", "2u", "0.13u", 2, x_f2 - 0.15, py3)
    converter = b.mos("pmos", "2u", "0.13u", 2, x_f2 + 2.23, py3)
    x_e1, x_f1 = stage2.strips[0], stage3.strips[2]
    router.pin("cs2", stage2.strips[1], stage2.y1 - 0.4, "up")
    router.pin("cs3", stage3.strips[1], (stage3.y0 + stage3.y1) / 2, "up")
    for sx, net in zip(converter.strips, ["g2", "cs4", "g1"]):
        router.pin(net, sx, (converter.y0 + converter.y1) / 2, "down")

    # the loads' signal ends
    for name, x, net in (("r2p", x_e1, "e1"), ("r2n", x_e2, "e2"), ("r3p", x_f1, "f1"), ("r3n", x_f2, "f2")):
        end = ends[name][1] if name.startswith("r2") else ends[name][0]
        y = middle(end)[1]
        b.rect(METAL[1], min(end[0], x - 0.155), end[1], max(end[2], x + 0.155), end[3])
        stack(x, y, 2, net, pad=(0.26, 0.46))
    y_e1_end = middle(ends["r2p"][1])[1]
    y_e2_end = middle(ends["r2n"][1])[1]
    y_f1_end = middle(ends["r3p"][0])[1]
    y_f2_end = middle(ends["r3n"][0])[1]

    # drains onto their columns, the column itself the Metal2 landing
    def drop(x, y):
        half = VIA_SIZE / 2
        b.rect(VIA[1], x - half, y - half, x + half, y + half)
        b.rect(METAL[1], x - 0.155, y - 0.155, x + 0.155, y + 0.155)

    def rise(x, y, net):
        half = VIA_SIZE / 2
        b.rect(VIA[2], x - half, y - half, x + half, y + half)
        hand(3, (x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2), net)

    y_drain2 = stage2.y0 + 0.4
    for x in (x_e1, x_e2):
        drop(x, y_drain2)
    for x in (x_f1, x_f2):
        drop(x, (stage3.y0 + stage3.y1) / 2)

    # stage 2 gates, d1 left and d2 right, to router tracks above
    x_d1, y_gate = side_gate(stage2, 0, "bottom", 0.66)
    x_d2, _ = side_gate(stage2, 1, "bottom", 0.57)
    router.pin("d1", x_d1, y_gate, "up")
    router.pin("d2", x_d2, y_gate, "up")

    # stage 3 gates, e2 left and e1 right
    x_e2_gate, _ = side_gate(stage3, 0, "bottom", 0.6)
    x_e1_gate, _ = side_gate(stage3, 1, "bottom", 0.6)
    y_e2_run = y_gate - 0.6
    column(x_e1, y_e1_end, y_drain2, "e1")
    column(x_e2, y_e2_end, y_drain2, "e2")
    across(2, x_e2, x_e2_gate, y_e2_run, "e2")
    column(x_e2_gate, y_e2_run, y_gate, "e2")
    stack(x_e2_gate, y_gate, 2, "e2", pad=(0.31, 0.36))
    rise(x_e1, y_gate, "e1")
    across(3, x_e1, x_e1_gate, y_gate, "e1")
    stack(x_e1_gate, y_gate, 3, "e1", pad=(0.31, 0.36))

    # converter gates on top, f1 left and f2 right
    x_f1_gate, y_top = side_gate(converter, 0, "top", 0.6)
    x_f2_gate, _ = side_gate(converter, 1, "top", 0.6)
    column(x_f1, y_f1_end, y_top, "f1")
    column(x_f2, y_f2_end, y_top, "f2")
    across(2, x_f1, x_f1_gate, y_top, "f1")
    stack(x_f1_gate, y_top, 2, "f1", pad=(0.31, 0.36))
    rise(x_f2, y_top, "f2")
    across(3, x_f2, x_f2_gate, y_top, "f2")
    stack(x_f2_gate, y_top, 3, "f2", pad=(0.31, 0.36))

    # h and the output inverters beside the converter
    x = x_f2_gate + 0.9
    for w, strips, gate in (
        ("1u", ["td5", "h"], "pwrb"),
        ("0.5u", ["h", "vdd"], "pwr"),
        ("0.5u", ["h", "vdd"], "ready"),
        ("0.6u", ["hb", "vdd"], "h"),
        ("4u", ["out", "vdd"], "hb"),
    ):
        x = pmos(w, "0.13u", 1, x, py3, strips, gate)

    # SWITCHES AND LOGIC
    py2 = 24.5
    x = 1.0
    for w, l, strips, gate in (
        ("16u", "0.13u", ["td1", "cs1", "td1", "cs1", "td1"], "pwrb"),
        ("0.3u", "0.13u", ["td1", "vdd"], "pwr"),
        ("2u", "0.13u", ["td4", "cs4"], "pwrb"),
        ("0.3u", "0.13u", ["td4", "vdd"], "pwr"),
        ("2u", "0.13u", ["td2", "cs2"], "pwrb"),
        ("0.3u", "0.13u", ["td2", "vdd"], "pwr"),
        ("2u", "0.13u", ["td3", "cs3"], "pwrb"),
        ("0.3u", "0.13u", ["td3", "vdd"], "pwr"),
        ("0.3u", "0.13u", ["td5", "vdd"], "pwr"),
        ("1u", "0.13u", ["pwrb", "vdd"], "pwr"),
    ):
        ng = 4 if w == "16u" else 1
        x = Device(b, router, "pmos", w, l, ng, x, py2, strips, gate, side="bottom").mos.x1 + 0.7
    Device(b, router, "pmos", "0.15u", "10u", 1, x, py2, ["cs1", "vdd"], "vss", side="bottom")

    # TAIL BANK
    # One 38-finger device in 2 um fingers with a dummy at each end. Each drain strip serves two
    # fingers. The diode sits near the middle between its 1:1 copies, tail1 is split over both ends.
    py1 = 32.5
    dummy(b, "pmos", "2u", "0.5u", 1.0, py1, 0, "bottom")
    bank = b.mos("pmos", "76u", "0.5u", 38, 1.88, py1)
    dummy(b, "pmos", "2u", "0.5u", 1.88 + 33.44, py1, 1, "bottom")
    drains = ["td1"] * 4 + ["td4"] * 4 + ["td2"] * 2 + ["ib"] * 2 + ["td3"] * 2 + ["td5"] * 2 + ["td1"] * 3
    ib_bar = bank.gate("bottom")
    mid = py1 + 1.0
    for sx, net in zip(bank.odd(), drains):
        router.pin(net, bank.strips[sx], mid, "down")
    router.pin("ib", bank.strips[2 * drains.index("ib") + 1], middle(ib_bar)[1], "down")
    rail = bank.rail(bank.even(), side="top")
    b.rect(METAL[1], 1.0, rail[1], 36.5, ntap[1] + 0.1)
    router.pin("vdd", bank.strips[0], mid, "down")
    router.pin("vdd", bank.strips[38], mid, "down")

    # VSS ANCHORS
    for device, strip in ((n["mirror"], 1), (n["rdcap"], 0)):
        router.pin("vss", device.mos.strips[strip], (device.mos.y0 + device.mos.y1) / 2, "down")

    # ROUTES
    # high-impedance nets first, so that they take the nearest tracks
    order = ["inp", "inn", "g1", "g2", "h", "rd", "d1", "d2", "rdb", "ready", "hb", "out", "ib",
             "pwr", "pwrb", "vdd", "cs1", "td1", "td4", "td2", "td3", "td5", "cs4", "cs2", "cs3",
             "vss"]
    missing = set(router.pins) - set(order)
    assert not missing, missing
    for net in order:
        router.route(net)
        if net in ("d1", "ib"):
            keep_apart(router, net, 0.35)

    # PINS
    for net in ("inp", "inn", "out", "pwr", "ib"):
        router.port(net)
    b.pin("vdd", 1, ntap[0], ntap[1], ntap[2], ntap[3])
    b.pin("vss", 1, 1.0, 0.17, 41.2, 0.43)

import importlib
import json
import os
import pathlib
import re
import subprocess
import sys

import gdstk

ROOT = pathlib.Path(__file__).resolve().parent.parent
BLOCKS = ["integrator", "trim_array", "comp", "latch"]

# LAYERS
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# RULES USED BY THE PRIMITIVES
VIA_SIZE = 0.19
TOPVIA = 0.42
PAD = 0.40          # via landing, 0.05 um end cap each side and above the 0.144 um2 minimum area
CONT_SIZE = 0.16
GATE_GAP = 0.25     # poly bar edge to diffusion, so that its Metal1 clears the strip ends of small devices
GATE_BAR = 0.30     # contact 0.16 with 0.07 poly each side
RAIL_GAP = 0.36     # M1 rail edge to diffusion, clear of the 0.18 poly end cap


def snap(value):
    return round(value / 0.005) * 0.005


class Kit:
    """The kit's PCells, drawn by KLayout into build/gds/pcells and read back without labels and pins."""

    def __init__(self, folder):
        self.folder = pathlib.Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cells = {}

    @staticmethod
    def name(kind, params):
        text = "_".join(f"{key}{value}" for key, value in sorted(params.items()))
        return f"{kind}_" + re.sub(r"[^A-Za-z0-9]", "p", text)

    def prefetch(self, requests):
        missing = []
        for kind, params in requests:
            name = self.name(kind, params)
            if name not in self.cells and not (self.folder / f"{name}.gds").exists():
                missing.append({"kind": kind, "params": params, "name": name})
        if not missing:
            return
        batch = self.folder / f"batch{os.getpid()}.gds"
        env = dict(os.environ)
        technology = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
        if not technology.is_dir():
            raise SystemExit(f"layout: no IHP SG13G2 KLayout technology at {technology}")
        env["KLAYOUT_PATH"] = str(technology)
        env["PCELL_REQUESTS"] = json.dumps(missing)
        env["PCELL_OUTPUT"] = str(batch)
        subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcells.py")], env=env, check=True,
                       stdout=subprocess.DEVNULL)
        library = gdstk.read_gds(str(batch))
        for request in missing:
            cell = library[request["name"]]
            for label in list(cell.labels):
                cell.remove(label)
            for polygon in list(cell.polygons):
                if polygon.datatype == PIN_DATATYPE or polygon.layer == 63:
                    cell.remove(polygon)
            single = gdstk.Library(unit=1e-6, precision=1e-9)
            single.add(cell.flatten())
            single.write_gds(str(self.folder / f"{request['name']}.gds"))
        batch.unlink()

    def cell(self, kind, **params):
        params = {key: value for key, value in params.items()}
        name = self.name(kind, params)
        if name not in self.cells:
            self.prefetch([(kind, params)])
            self.cells[name] = gdstk.read_gds(str(self.folder / f"{name}.gds"))[name]
        return self.cells[name]


def rects(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0, 3), round(y0, 3), round(x1, 3), round(y1, 3)))
    return sorted(set(found))


class Mos:
    """A placed nmos or pmos PCell with its strips and gates in block coordinates."""

    def __init__(self, block, kind, w, l, ng, x, y):
        self.kind = kind
        self.cell = block.kit.cell(kind, w=w, l=l, ng=ng)
        block.cell.add(gdstk.Reference(self.cell, (x, y)))
        active = max(rects(self.cell, ACTIV), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
        self.x0, self.y0, self.x1, self.y1 = active[0] + x, active[1] + y, active[2] + x, active[3] + y
        self.strips = sorted({(r[0] + x + r[2] + x) / 2 for r in rects(self.cell, METAL[1])})
        self.gates = sorted({(r[0] + x, r[2] + x) for r in rects(self.cell, POLY)})
        self.block = block

    @property
    def height(self):
        return self.y1 - self.y0

    def gate(self, side="top", fingers=None):
        """Poly bar across the gates of the given fingers (all by default) with a contact row, returns its Metal1 bar."""
        b = self.block
        gates = self.gates if fingers is None else [self.gates[i] for i in fingers]
        left, right = gates[0][0], gates[-1][1]
        if right - left < GATE_BAR:
            middle = (left + right) / 2
            left, right = middle - GATE_BAR / 2, middle + GATE_BAR / 2
        if side == "top":
            y0 = self.y1 + GATE_GAP
        else:
            y0 = self.y0 - GATE_GAP - GATE_BAR
        y1 = y0 + GATE_BAR
        b.rect(POLY, left, y0, right, y1)
        for g0, g1 in gates:
            if side == "top":
                b.rect(POLY, g0, self.y1, g1, y0 + 0.01)
            else:
                b.rect(POLY, g0, y1 - 0.01, g1, self.y0)
        count = max(1, int((right - left - 0.14) // 0.34))
        pitch = (right - left - 0.14 - CONT_SIZE) / max(count - 1, 1) if count > 1 else 0
        first = left + 0.07 if count > 1 else (left + right - CONT_SIZE) / 2
        cy = (y0 + y1) / 2
        for i in range(count):
            cx = snap(first + i * pitch)
            b.rect(CONT, cx, cy - CONT_SIZE / 2, cx + CONT_SIZE, cy + CONT_SIZE / 2)
        bar = (left + 0.02, cy - 0.13, right - 0.02, cy + 0.13)
        if bar[2] - bar[0] < PAD:
            mid = (left + right) / 2
            bar = (mid - PAD / 2, cy - 0.13, mid + PAD / 2, cy + 0.13)
        b.rect(METAL[1], *bar)
        return bar

    def rail(self, strips, side="bottom", width=0.30):
        """Metal1 strips of the given indices run out to a Metal1 rail beyond the poly end."""
        b = self.block
        xs = [self.strips[i] for i in strips]
        if side == "bottom":
            y1 = self.y0 - RAIL_GAP
            y0 = y1 - width
            for x in xs:
                b.rect(METAL[1], x - 0.08, y1 - 0.01, x + 0.08, self.y0 + 0.01)
        else:
            y0 = self.y1 + RAIL_GAP
            y1 = y0 + width
            for x in xs:
                b.rect(METAL[1], x - 0.08, self.y1 - 0.01, x + 0.08, y0 + 0.01)
        rail = (min(xs) - 0.08, y0, max(xs) + 0.08, y1)
        b.rect(METAL[1], *rail)
        return rail

    def bus(self, strips, metal=2, fraction=0.5, width=0.30):
        """Via1 on each given strip inside the diffusion, joined by a Metal2 bus across the device."""
        b = self.block
        xs = [self.strips[i] for i in strips]
        y = snap(self.y0 + fraction * self.height)
        for x in xs:
            b.via(x, y, 1, metal, pad=(0.31, 0.31))
        bus = (min(xs) - PAD / 2, y - width / 2, max(xs) + PAD / 2, y + width / 2)
        b.rect(METAL[metal], *bus)
        return bus

    def even(self):
        return list(range(0, len(self.strips), 2))

    def odd(self):
        return list(range(1, len(self.strips), 2))


class Fingers(Mos):
    """Single-finger PCells abutted into one diffusion, so that fingers of several devices interleave."""

    def __init__(self, block, kind, w, l, count, x, y):
        self.block = block
        self.kind = kind
        self.cell = block.kit.cell(kind, w=w, l=l, ng=1)
        strips = sorted({(r[0] + r[2]) / 2 for r in rects(self.cell, METAL[1])})
        pitch = strips[1] - strips[0]
        for i in range(count):
            block.cell.add(gdstk.Reference(self.cell, (x + i * pitch, y)))
        active = max(rects(self.cell, ACTIV), key=lambda r: (r[2] - r[0]) * (r[3] - r[1]))
        self.x0, self.y0 = active[0] + x, active[1] + y
        self.x1, self.y1 = active[2] + x + (count - 1) * pitch, active[3] + y
        self.strips = [strips[0] + x + j * pitch for j in range(count + 1)]
        gate = sorted({(r[0], r[2]) for r in rects(self.cell, POLY)})[0]
        self.gates = [(gate[0] + x + i * pitch, gate[1] + x + i * pitch) for i in range(count)]


class Block:
    def __init__(self, kit, name):
        self.kit = kit
        self.cell = gdstk.Cell(name)
        self.name = name

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
        return (x0, y0, x1, y1)

    def via(self, x, y, bottom, top, pad=(PAD, PAD)):
        """Via stack centred on (x, y) from metal bottom to metal top, with landing pads."""
        for level in range(bottom, top):
            half = VIA_SIZE / 2
            self.rect(VIA[level], x - half, y - half, x + half, y + half)
        for level in range(bottom, top + 1):
            px, py = pad if level == bottom else (PAD, PAD)
            self.rect(METAL[level], x - px / 2, y - py / 2, x + px / 2, y + py / 2)

    def topvia(self, x, y):
        """TopVia1 from Metal5 to TopMetal1, whose size and enclosures differ from the lower vias."""
        half = TOPVIA / 2
        self.rect(VIA[5], x - half, y - half, x + half, y + half)

    def wire(self, metal, points, width=0.30):
        """Manhattan wire through the given points on one metal."""
        for (xa, ya), (xb, yb) in zip(points, points[1:]):
            half = width / 2
            self.rect(METAL[metal], min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)

    def mos(self, kind, w, l, ng, x, y):
        return Mos(self, kind, w, l, ng, x, y)

    def fingers(self, kind, w, l, count, x, y):
        return Fingers(self, kind, w, l, count, x, y)

    def place(self, cell, x, y, rotation=0, x_reflection=False):
        self.cell.add(gdstk.Reference(cell, (x, y), rotation=rotation, x_reflection=x_reflection))

    def tap(self, kind, x0, y0, x1, y1):
        """Substrate (ptap1) or well (ntap1) tie with a Metal1 cover, returns its Metal1 rect."""
        w, l = snap(x1 - x0), snap(y1 - y0)
        cell = self.kit.cell(kind, w=f"{w:.3f}u", l=f"{l:.3f}u")
        self.place(cell, x0, y0)
        return self.rect(METAL[1], x0 + 0.08, y0 + 0.08, x1 - 0.08, y1 - 0.08)

    def pin(self, net, metal, x0, y0, x1, y1):
        layer, _ = METAL[metal]
        self.rect(METAL[metal], x0, y0, x1, y1)
        self.rect((layer, PIN_DATATYPE), x0, y0, x1, y1)
        self.cell.add(gdstk.Label(net, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=TEXT_DATATYPE))


def schematic_devices(block):
    """Device variants of a block's schematic, so that one KLayout run draws them all."""
    requests = []
    for line in (ROOT / "circuit" / f"{block}.spice").read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(word.split("=", 1) for word in words if "=" in word)
        model = [word for word in words if "=" not in word][-1]
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            requests.append((model[-4:], {"w": params["w"], "l": params["l"], "ng": int(params["ng"])}))
        elif model == "cap_cmim":
            requests.append(("cmim", {"w": params["w"], "l": params["l"]}))
        elif model in ("rppd", "rhigh"):
            requests.append((model, {"w": params["w"], "l": params["l"], "b": int(params["b"])}))
    return requests


def main(names):
    out = ROOT / "build" / "gds"
    kit = Kit(out / "pcells")
    kit.prefetch([request for name in names for request in schematic_devices(name)])
    for name in names:
        module = importlib.import_module(f"layout.{name}")
        block = Block(kit, name)
        module.draw(block)
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        for cell in block.cell.dependencies(True):
            library.add(cell)
        library.add(block.cell)
        library.write_gds(str(out / f"{name}.gds"))
        (x0, y0), (x1, y1) = block.cell.bounding_box()
        print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um -> {out / (name + '.gds')}")


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    main(sys.argv[1:] or BLOCKS)

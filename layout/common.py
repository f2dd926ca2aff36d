import json
import os
import subprocess
from pathlib import Path

import gdstk
import numpy

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "layout"
GRID = 0.005

ACTIV, POLY, CONT, M1, PSD, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)
VIA1, M2, VIA2, M3, VIA3, M4, VIA4, M5 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
TV1, TM1, TV2, TM2 = (125, 0), (126, 0), (133, 0), (134, 0)
METALS = {1: M1, 2: M2, 3: M3, 4: M4, 5: M5, 6: TM1}
VIAS = {1: VIA1, 2: VIA2, 3: VIA3, 4: VIA4, 5: TV1}
PINS = {1: (8, 2), 2: (10, 2), 3: (30, 2), 4: (50, 2), 5: (67, 2), 6: (126, 2)}

PITCH = 0.6          # track and trunk pitch
GAP = 0.8            # activ to activ inside a row
MARGIN = 0.9         # row content to guard band
PTAP, NTAP = 0.6, 1.0  # band widths; an n tap is kept 1 um wide

# SHEET AND VIA RESISTANCE
# Nominal values of the kit's Magic extraction deck (ihp-sg13g2-extract.tech, style
# ngspice): metal in ohm per square, one via in ohm. TopMetal1 is level 6.
SHEET = {1: 0.110, 2: 0.088, 3: 0.088, 4: 0.088, 5: 0.088, 6: 0.018}
VIA_OHM = {1: 9.0, 2: 9.0, 3: 9.0, 4: 9.0, 5: 2.2}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def spread(low, high, pitch=0.4):
    """Contact centres at pitch, centred in low..high, each 0.08 + 0.07 clear of the ends."""
    count = int((high - low - 0.3) / pitch) + 1
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [start + k * pitch for k in range(count)]


def via_grid(low, high, pitch=0.5):
    """Via centres at pitch inside low..high, 0.2 um clear of both ends (at least one)."""
    count = max(1, int((high - low - 0.4) / pitch) + 1)
    start = (low + high) / 2 - (count - 1) * pitch / 2
    return [start + k * pitch for k in range(count)]


# DEVICES
class Device:
    def __init__(self, name, pcell, w, l, ng, stripes, gate):
        self.name, self.pcell, self.gate = name, pcell, gate
        self.w, self.l, self.ng = w, l, ng
        self.stripes = stripes
        self.key = f"{pcell}_{w}_{l}_{ng}".replace(".", "p")
        assert len(self.stripes) == ng + 1, name


def nmos(name, w, l, ng, stripes, gate):
    return Device(name, "nmos", w, l, ng, stripes, gate)


def pmos(name, w, l, ng, stripes, gate):
    return Device(name, "pmos", w, l, ng, stripes, gate)


def alternate(source, drain, ng):
    return [source if k % 2 == 0 else drain for k in range(ng + 1)]


class Shape:
    """What a script needs of a drawn device: S/D stripe centres, gate fingers, activ box."""
    def __init__(self, cell):
        def boxes(layer):
            found = set()
            for polygon in cell.polygons:
                if (polygon.layer, polygon.datatype) == layer:
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    found.add((snap(x0), snap(y0), snap(x1), snap(y1)))
            return sorted(found)
        active = max(boxes(ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        self.width, self.height = active[2] - active[0], active[3] - active[1]
        self.fingers = sorted({(b[0], b[2]) for b in boxes(POLY)})
        self.stripes = sorted({snap((b[0] + b[2]) / 2) for b in boxes(M1) if b[3] - b[1] >= min(self.height, 0.3) - 0.01})


# CANVAS
class Canvas:
    """One leaf cell. Every subcell it makes is named NAME_KEY, and its kit PCells are drawn
    in its own scratch folder build/layout/NAME, so leaves build side by side."""
    def __init__(self, name):
        self.name = name
        self.cell = gdstk.Cell(name)
        self.scratch = BUILD / name

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, x, y, low, high, pad=0.4):
        """Vias from metal low to metal high at one point, with pads on the metals between."""
        for level in range(low, high):
            self.square(VIAS[level], x, y, 0.42 if level == 5 else 0.19)
            if level > low:
                self.square(METALS[level], x, y, pad)

    def via_array(self, level, x0, y0, x1, y1, pitch=0.5):
        """Vias between metal level and level + 1 over a box that both metals cover; returns the count."""
        size = 0.42 if level == 5 else 0.19
        pitch = max(pitch, 0.84 if level == 5 else 0.44)
        count = 0
        for x in via_grid(x0, x1, pitch):
            for y in via_grid(y0, y1, pitch):
                self.square(VIAS[level], x, y, size)
                count += 1
        return count

    def place(self, cell, x, y, rotation=0, x_reflection=False):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection))

    def label(self, net, level, x0, y0, x1, y1):
        """A port: its metal, the pin shape over it and the label in the top cell."""
        self.rect(METALS[level], x0, y0, x1, y1)
        self.rect(PINS[level], x0, y0, x1, y1)
        layer, kind = PINS[level]
        self.cell.add(gdstk.Label(net, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=layer, texttype=kind))

    def pcells(self, keys):
        """Each distinct device once, through the kit's PCells: {key: (pcell, params)} -> {key: cell}."""
        self.scratch.mkdir(parents=True, exist_ok=True)
        entries = []
        for key, (pcell, params) in keys.items():
            name = f"{self.name}_{key}"
            entries.append({"key": name, "pcell": pcell, "params": params, "gds": str(self.scratch / f"{name}.gds")})
        spec = self.scratch / "devices.json"
        spec.write_text(json.dumps(entries, indent=1))
        env = dict(os.environ, KLAYOUT_PATH=os.environ.get("KLAYOUT_PATH", f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/klayout"))
        subprocess.run(["klayout", "-zz", "-rd", f"devices={spec}", "-r", str(ROOT / "layout" / "pcells.py")], check=True, env=env)
        cells = {}
        for key, entry in zip(keys, entries):
            source = gdstk.read_gds(entry["gds"])
            cell = next(c for c in source.cells if c.name == entry["key"])
            for label in list(cell.labels):
                cell.remove(label)
            cells[key] = cell
        return cells

    def write(self, path=None):
        """Writes the cell and its subcells to build/layout/NAME.gds, refusing two subcells of one name."""
        cells = [self.cell] + list(self.cell.dependencies(True))
        names = [cell.name for cell in cells]
        twice = sorted({name for name in names if names.count(name) > 1})
        if twice:
            raise SystemExit(f"{self.name}: two subcells share a name: {', '.join(twice)}")
        library = gdstk.Library(self.name, unit=1e-6, precision=1e-9)
        library.add(*cells)
        path = path or BUILD / f"{self.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        library.write_gds(path)
        return path

    # GUARD RINGS AND ROWS
    def band(self, kind, net, x0, x1, y0, y1, ties):
        """One strip of a guard ring: activ, contacts and metal1 (pSD on a p tap)."""
        self.rect(ACTIV, x0, y0, x1, y1)
        self.rect(M1, x0, y0, x1, y1)
        if kind == "p":
            self.rect(PSD, x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        horizontal = (x1 - x0) >= (y1 - y0)
        if horizontal:
            # clear of the ring's sides, whose contacts run the full height
            for cx in spread(x0 + 1.0, x1 - 1.0):
                self.square(CONT, cx, (y0 + y1) / 2, 0.16)
            ties.append((net, (y0 + y1) / 2))
        else:
            for cy in spread(y0 + 0.1, y1 - 0.1):
                self.square(CONT, (x0 + x1) / 2, cy, 0.16)

    def ladder(self, kind, net, rows, cells, y, vias, ties, half):
        """Rows stacked inside one guard ring, with a tie band between every two rows."""
        width = PTAP if kind == "p" else NTAP
        x0, x1 = -half - width, half + width
        bottom = y
        self.band(kind, net, x0, x1, y, y + width, ties)
        y += width
        for row in rows:
            row.size(cells["shapes"])
            y += MARGIN - row.bottom
            row.draw(self, cells["gds"], y, vias)
            y += row.top + MARGIN
            self.band(kind, net, x0 + width - 0.01, x1 - width + 0.01, y, y + width, ties)
            y += width
        self.band(kind, net, x0, x0 + width, bottom, y, ties)
        self.band(kind, net, x1 - width, x1, bottom, y, ties)
        if kind == "n":
            self.rect(NWELL, x0 - 0.5, bottom - 0.5, x1 + 0.5, y + 0.5)
        return y


class Row:
    """Devices side by side on one baseline. tracks: {net: y} for S/D nets (metal2, over or
    below the activ), gates: {net: index} for the gate tracks above the tallest device."""
    def __init__(self, name, devices, tracks, gates, gap=GAP):
        self.name, self.devices, self.tracks, self.gates, self.gap = name, devices, tracks, gates, gap

    def size(self, shapes):
        self.shapes = [shapes[d.key] for d in self.devices]
        self.width = sum(s.width for s in self.shapes) + self.gap * (len(self.devices) - 1)
        self.tall = max(s.height for s in self.shapes)
        self.gate_y = {net: self.tall + 0.9 + index * PITCH for net, index in self.gates.items()}
        self.bottom = min([-0.3] + [y - 0.3 for y in self.tracks.values()])
        self.top = max(self.gate_y.values()) + 0.3

    def draw(self, canvas, cells, y0, vias):
        """Places the row with its baseline at y0, centred on x = 0; adds (net, y) -> [x] to vias."""
        self.y0 = y0
        x = -self.width / 2
        for device, shape in zip(self.devices, self.shapes):
            canvas.place(cells[device.key], x, y0)
            device.x = x
            height = shape.height
            for sx, net in zip(shape.stripes, device.stripes):
                sx = x + sx
                ty = self.tracks[net]
                if 0.3 <= ty <= height - 0.3:
                    canvas.rect(M1, sx - 0.105, y0 + ty - 0.145, sx + 0.105, y0 + ty + 0.145)
                else:
                    assert ty <= -0.6, (self.name, device.name, net)
                    canvas.rect(M1, sx - 0.08, y0 + ty - 0.145, sx + 0.08, y0 + 0.2)
                    canvas.rect(M1, sx - 0.105, y0 + ty - 0.145, sx + 0.105, y0 + ty + 0.145)
                canvas.square(VIA1, sx, y0 + ty, 0.19)
                vias.setdefault((net, y0 + ty), []).append(sx)

            # gate bar
            left = x + shape.fingers[0][0]
            right = x + shape.fingers[-1][1]
            if right - left < 0.36:
                middle = (left + right) / 2
                left, right = middle - 0.18, middle + 0.18
            for f0, f1 in shape.fingers:
                canvas.rect(POLY, x + f0, y0 + height, x + f1, y0 + height + 0.3)
            canvas.rect(POLY, left, y0 + height + 0.25, right, y0 + height + 0.57)
            if device.pcell == "pmos":
                canvas.rect(PSD, x - 0.18, y0 + height, x + shape.width + 0.18, y0 + height + 0.75)
            count = max(1, int((right - left - 0.2 - 0.16) / 0.36) + 1)
            start = (left + right) / 2 - (count - 1) * 0.36 / 2
            for k in range(count):
                canvas.square(CONT, start + k * 0.36, y0 + height + 0.41, 0.16)
            gy = y0 + self.gate_y[device.gate]
            canvas.rect(M1, left, y0 + height + 0.28, right, gy + 0.15)
            count = max(1, int((right - left - 0.4) / PITCH) + 1)
            start = (left + right) / 2 - (count - 1) * PITCH / 2
            for k in range(count):
                canvas.square(VIA1, start + k * PITCH, gy, 0.19)
                vias.setdefault((device.gate, gy), []).append(start + k * PITCH)
            x += shape.width + self.gap


# STATIC SUPPLY DROP
class Supply:
    """A supply net as a resistor network: wires from their drawn length and width and the
    sheet resistance of their level, via arrays, the port as the reference and each device
    as a current sink. solve() gives the drop from the port to every node."""
    def __init__(self, name, port):
        self.name, self.port = name, port
        self.resistors, self.sinks = [], {}

    def wire(self, a, b, level, length, width):
        self.resistors.append((a, b, SHEET[level] * max(length, width) / width))

    def vias(self, a, b, level, count):
        self.resistors.append((a, b, VIA_OHM[level] / count))

    def sink(self, node, amps):
        self.sinks[node] = self.sinks.get(node, 0.0) + amps

    def solve(self):
        nodes = sorted({n for a, b, _ in self.resistors for n in (a, b)} | set(self.sinks))
        if self.port not in nodes:
            raise SystemExit(f"{self.name}: the port {self.port} is on no wire")
        index = {n: k for k, n in enumerate(n for n in nodes if n != self.port)}
        g = numpy.zeros((len(index), len(index)))
        current = numpy.zeros(len(index))
        for a, b, ohms in self.resistors:
            for p, q in ((a, b), (b, a)):
                if p in index:
                    g[index[p], index[p]] += 1 / ohms
                    if q in index:
                        g[index[p], index[q]] -= 1 / ohms
        for node, amps in self.sinks.items():
            if node in index:
                current[index[node]] += amps
        drop = numpy.linalg.solve(g, current)
        return {node: drop[k] for node, k in index.items()} | {self.port: 0.0}

    def report(self, limit_mv=5.0):
        """Prints the worst drop and returns it in mV."""
        drops = self.solve()
        node = max((n for n in drops if n in self.sinks), key=lambda n: abs(drops[n]))
        worst = abs(drops[node]) * 1e3
        total = sum(self.sinks.values()) * 1e3
        state = "within" if worst <= limit_mv else "OVER"
        print(f"{self.name}: worst static drop {worst:.2f} mV at {node} ({total:.3f} mA from {self.port}), "
              f"{state} the {limit_mv:g} mV budget")
        return worst

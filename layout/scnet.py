from common import (M1, M2, M3, M4, M5, NTAP, MARGIN, NWELL, PITCH, TM1, TV1, VIA1, VIA2, VIA3, VIA4, Canvas, Row, Shape,
                    Supply, alternate, nmos, pmos)

canvas = Canvas("hopra_scnet")

BAND = NTAP          # every tap band 1 um wide, n or p
REGION_GAP = 1.6     # ptap band to ntap band across a well edge
SPINE = 2.0          # metal3 supply spines on the side bands
STRAP = 0.8          # metal2 supply straps on the horizontal bands


class Shifted:
    """Draws through a canvas with every x moved by dx, so a Row centred on x = 0 lands at dx."""
    def __init__(self, target, dx):
        self.target, self.dx = target, dx

    def rect(self, layer, x0, y0, x1, y1):
        self.target.rect(layer, x0 + self.dx, y0, x1 + self.dx, y1)

    def square(self, layer, x, y, size):
        self.target.square(layer, x + self.dx, y, size)

    def place(self, cell, x, y, **options):
        self.target.place(cell, x + self.dx, y, **options)


def mirrored(device):
    device.stripes = device.stripes[::-1]
    return device


# SWITCHES
# Each row: NMOS of the P side | PMOS of both sides | NMOS of the N side, so every
# transmission gate has its two halves side by side and the N side mirrors the P side.
def gate_row(name, left, centre, right, tracks, ngate, pgate):
    return {"name": name, "left": left, "centre": centre, "right": right, "tracks": tracks,
            "gates": {ngate: 0, pgate: 1}}


SWITCH_ROWS = [
    gate_row("s7",
             [nmos("XMS7NP", "90u", "0.5u", 20, alternate("OP", "VOUTP", 20), "P2H")],
             [pmos("XMS7PP", "180u", "0.2u", 40, alternate("OP", "VOUTP", 40), "P2HB"),
              mirrored(pmos("XMS7PN", "180u", "0.2u", 40, alternate("ON", "VOUTN", 40), "P2HB"))],
             [mirrored(nmos("XMS7NN", "90u", "0.5u", 20, alternate("ON", "VOUTN", 20), "P2H"))],
             {"OP": 0.6, "ON": 0.6, "VOUTP": 3.6, "VOUTN": 3.6}, "P2H", "P2HB"),
    gate_row("s7_dummies",
             [nmos("XMD7NP", "48.6u", "0.5u", 20, ["VOUTP"] * 21, "P2HB")],
             [pmos("XMD7PP", "97.2u", "0.2u", 40, ["VOUTP"] * 41, "P2H"),
              pmos("XMD7PN", "97.2u", "0.2u", 40, ["VOUTN"] * 41, "P2H")],
             [nmos("XMD7NN", "48.6u", "0.5u", 20, ["VOUTN"] * 21, "P2HB")],
             {"VOUTP": 0.6, "VOUTN": 1.2}, "P2HB", "P2H"),
    gate_row("s5",
             [nmos("XMS5NP", "12u", "0.5u", 2, alternate("OP", "FP", 2), "P2")],
             [pmos("XMS5PP", "24u", "0.2u", 4, alternate("OP", "FP", 4), "P2B"),
              mirrored(pmos("XMS5PN", "24u", "0.2u", 4, alternate("ON", "FN", 4), "P2B"))],
             [mirrored(nmos("XMS5NN", "12u", "0.5u", 2, alternate("ON", "FN", 2), "P2"))],
             {"FP": 0.6, "OP": 1.2, "ON": 1.2, "FN": 1.8}, "P2", "P2B"),
    gate_row("s6",
             [nmos("XMS6N", "3u", "0.5u", 1, ["OP", "ON"], "P1")],
             [pmos("XMS6P", "6u", "0.2u", 1, ["ON", "OP"], "P1B")],
             [],
             {"OP": 0.6, "ON": 1.2}, "P1", "P1B"),
    gate_row("s4",
             [nmos("XMS4NP", "6u", "0.5u", 1, ["VCMO", "FP"], "P1D")],
             [pmos("XMS4PP", "12u", "0.2u", 2, alternate("VCMO", "FP", 2), "P1DB"),
              mirrored(pmos("XMS4PN", "12u", "0.2u", 2, alternate("VCMO", "FN", 2), "P1DB"))],
             [nmos("XMS4NN", "6u", "0.5u", 1, ["FN", "VCMO"], "P1D")],
             {"FP": 0.6, "VCMO": 1.2, "FN": 1.8}, "P1D", "P1DB"),
    # BP and BN each take four stripes, so the short adds equal junction to both plates
    gate_row("s3",
             [nmos("XMS3N", "12u", "0.5u", 2, alternate("BP", "BN", 2), "P2")],
             [pmos("XMS3P", "24u", "0.2u", 4, alternate("BN", "BP", 4), "P2B")],
             [],
             {"BP": 0.6, "BN": 1.2}, "P2", "P2B"),
    gate_row("s1",
             [nmos("XMS1NP", "12u", "0.5u", 2, alternate("SAP", "BP", 2), "P1D")],
             [pmos("XMS1PP", "24u", "0.2u", 4, alternate("SAP", "BP", 4), "P1DB"),
              mirrored(pmos("XMS1PN", "24u", "0.2u", 4, alternate("SAN", "BN", 4), "P1DB"))],
             [mirrored(nmos("XMS1NN", "12u", "0.5u", 2, alternate("SAN", "BN", 2), "P1D"))],
             {"BP": 0.6, "SAP": 1.2, "SAN": 1.2, "BN": 1.8}, "P1D", "P1DB"),
    gate_row("swap_straight",
             [nmos("XMSWNPP", "12u", "0.5u", 2, alternate("VINP", "SAP", 2), "SWAPB")],
             [pmos("XMSWPPP", "24u", "0.2u", 4, alternate("VINP", "SAP", 4), "SWAP"),
              mirrored(pmos("XMSWPNN", "24u", "0.2u", 4, alternate("VINN", "SAN", 4), "SWAP"))],
             [mirrored(nmos("XMSWNNN", "12u", "0.5u", 2, alternate("VINN", "SAN", 2), "SWAPB"))],
             {"VINP": 0.6, "VINN": 0.6, "SAP": 1.2, "SAN": 1.2}, "SWAPB", "SWAP"),
    gate_row("swap_crossed",
             [nmos("XMSWNNP", "12u", "0.5u", 2, alternate("VINN", "SAP", 2), "SWAP")],
             [pmos("XMSWPNP", "24u", "0.2u", 4, alternate("VINN", "SAP", 4), "SWAPB"),
              mirrored(pmos("XMSWPPN", "24u", "0.2u", 4, alternate("VINP", "SAN", 4), "SWAPB"))],
             [mirrored(nmos("XMSWNPN", "12u", "0.5u", 2, alternate("VINP", "SAN", 2), "SWAP"))],
             {"VINN": 0.6, "SAP": 1.2, "SAN": 1.2, "VINP": 1.8}, "SWAP", "SWAPB"),
]

S2_DEVICES = [nmos("XMS2P", "6u", "0.5u", 1, ["VCMI", "XP"], "P1"),
              nmos("XMS2N", "6u", "0.5u", 1, ["XN", "VCMI"], "P1")]

# CAPACITOR ARRAY
# Columns P N N P of three units each, so the four capacitors share one centroid;
# a ring of dummies around them. Top plates follow the columns (XP outside, XN in
# the middle); bottom plates are wired unit by unit as below, top row first.
BOTTOM_PLATES = [["BP", "BN", "BN", "BP"],
                 ["FP", "FN", "FN", "FP"],
                 ["BP", "BN", "BN", "BP"]]
UNIT = 12.9
PLATE = UNIT + 1.2
COLUMN_GAPS = [2.2, 9.5, 7.5, 9.5, 2.2]      # dummy|P0, P0|N1, N1|N2, N2|P3, P3|dummy
ROW_GAPS = [3.8, 1.0, 1.0, 1.0]              # from the bottom dummy row up
COLUMNS = 6
ROWS = 5
LANE_PITCH = 1.0
GAP_CENTRE = 0.8     # between the two PMOS halves of the n-well

# S7's neutralising MIMs (circuits/scnet.spice), width and height in um
NEUTRAL = (4.2, 3.4)

# Length of XN's VSS shield lines above the XP join, in um
XN_SHIELD_TOP = 11.2

# The hold switch's path is wide metal all the way: its schematic 86 ohm at ss_cold
# leaves only 14 ohm of the 100 ohm budget for wiring. S2 (899 ohm at ss_hot against
# 1 kohm) leaves 100 ohm, which single vias and a 0.2 um VCMI track used up.
TRUNK_HALF = {"OP": 1.5, "ON": 1.5, "VOUTP": 0.75, "VOUTN": 0.75, "XP": 0.45, "XN": 0.45}

# The switches draw no DC current from the rails. Their body ties carry only leakage,
# 0.02 nA for the whole block at tt and 6.5 nA at ff_hot from VDDA (extracted block, one
# phase held, operating point), so the drop is computed with 1 uA a device, far above both.
DEVICE_AMPS = 1e-6

# Trunk columns on metal3 (x in um); pairs mirror about x = 0.
CENTRE_PAIRS = [("SAP", "SAN"), ("VINP", "VINN"), ("SWAP", "SWAPB"), ("P1D", "P1DB"), ("P2", "P2B"),
                ("P2H", "P2HB"), ("P1B", "VCMO")]
TOP_PORTS = "VINP VINN VCMO P1 P1B P1D P1DB P2 P2B P2H P2HB SWAP SWAPB".split()
BOTTOM_PORTS = "XP XN OP ON".split()


def main():
    keys = {}
    for row in SWITCH_ROWS:
        for device in row["left"] + row["centre"] + row["right"]:
            keys[device.key] = (device.pcell, {"w": device.w, "l": device.l, "ng": device.ng})
    for device in S2_DEVICES:
        keys[device.key] = (device.pcell, {"w": device.w, "l": device.l, "ng": device.ng})
    keys["cmim"] = ("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
    keys["cmim_neutral"] = ("cmim", {"w": f"{NEUTRAL[0]}u", "l": f"{NEUTRAL[1]}u"})
    gds = canvas.pcells(keys)
    shapes = {key: Shape(cell) for key, cell in gds.items() if not key.startswith("cmim")}

    vias = {}                       # (net, y) -> [x] of via1 on device stripes and gates
    trunks = {}                     # net -> [x] of metal3 trunks
    extents = {}                    # (net, x) -> [low, high] of its trunk
    bands = []                      # (net, x0, x1, y) of the horizontal tap bands
    sinks = []                      # (net, band index, x) of every device's body tie
    wide = set()                    # (net, y) of the hold switch's tracks, drawn 0.6 um wide
    spines = []                     # (net, x, low end) of the supply spines

    def reach(net, y):
        low, high = extents.get(net, (y, y))
        extents[net] = [min(low, y), max(high, y)]

    # SIZES
    rows = []
    for spec in SWITCH_ROWS:
        parts = {}
        groups = {"left": spec["left"], "cleft": spec["centre"][:1], "cright": spec["centre"][1:], "right": spec["right"]}
        for part, devices in groups.items():
            if devices:
                row = Row(f"{spec['name']}_{part}", devices, spec["tracks"], spec["gates"])
                row.size(shapes)
                parts[part] = row
        tall = max(row.tall for row in parts.values())
        for row in parts.values():
            row.tall = tall
            row.gate_y = {net: tall + 0.9 + index * PITCH for net, index in spec["gates"].items()}
            row.top = max(row.gate_y.values()) + 0.3
        rows.append(parts)
    side = max(parts[p].width for parts in rows for p in ("left", "right") if p in parts)

    # ARRAY GEOMETRY
    column_x = [0.0]
    for gap in COLUMN_GAPS:
        column_x.append(column_x[-1] + PLATE + gap)
    shift = -(column_x[-1] + PLATE) / 2
    column_x = [x + shift for x in column_x]     # left metal5 edge of each column
    gap_centre = [column_x[k] + PLATE + COLUMN_GAPS[k] / 2 for k in range(len(COLUMN_GAPS))]
    array_half = column_x[-1] + PLATE

    # the n-well is at least wide enough that its side spines clear the plate lanes
    lane_reach = gap_centre[3] + 4 * LANE_PITCH + 0.2
    centre = max([sum(parts[p].width for p in ("cleft", "cright") if p in parts) + GAP_CENTRE for parts in rows]
                 + [2 * (lane_reach + 0.5 + SPINE / 2 - BAND / 2 - MARGIN)])
    inner = centre / 2 + MARGIN + BAND          # outer edge of the n-well's side bands
    left_x = -(inner + REGION_GAP + BAND + MARGIN + side / 2)
    regions = {"left": (left_x, "p", "VSS"), "centre": (0.0, "n", "VDDA"), "right": (-left_x, "p", "VSS")}
    widths = {"left": side, "centre": centre, "right": side}

    def placement(part, row):
        """Region and x of a row: each half pushed against the well edge that its partner is on."""
        if part == "left":
            return "left", left_x + side / 2 - row.width / 2
        if part == "right":
            return "right", -left_x - side / 2 + row.width / 2
        if part == "cleft":
            return "centre", -centre / 2 + row.width / 2
        return "centre", centre / 2 - row.width / 2

    block_half = max(array_half, -left_x + side / 2 + MARGIN + BAND)
    outer = {"OP": -(block_half + 2.5), "VSS": -(block_half + 5.5), "P1": -(block_half + 7.5)}

    # S2 STRIP AT THE BOTTOM
    y = 0.0
    strip_x0, strip_x1 = -block_half, block_half
    s2 = [Row("s2p", [S2_DEVICES[0]], {"VCMI": 0.6, "XP": 1.8}, {"P1": 0}),
          Row("s2n", [S2_DEVICES[1]], {"VCMI": 0.6, "XN": 1.8}, {"P1": 0})]
    for row in s2:
        row.size(shapes)
    xp_exit = gap_centre[1]
    xn_exit = gap_centre[2]
    s2_x = [xp_exit - 4.0, xn_exit + 6.0]
    canvas.band("p", "VSS", strip_x0, strip_x1, y, y + BAND, [])
    bands.append(("VSS", strip_x0, strip_x1, y + BAND / 2))
    y += BAND + MARGIN - min(row.bottom for row in s2)
    s2_vias = {}
    for row, dx in zip(s2, s2_x):
        local = {}
        row.draw(Shifted(canvas, dx), gds, y, local)
        for (net, ty), xs in local.items():
            s2_vias.setdefault((net, ty), []).extend(x + dx for x in xs)
        sinks.append(("VSS", 0, dx))
    y += max(row.top for row in s2) + MARGIN
    canvas.band("p", "VSS", strip_x0 + BAND - 0.01, strip_x1 - BAND + 0.01, y, y + BAND, [])
    bands.append(("VSS", strip_x0, strip_x1, y + BAND / 2))
    canvas.band("p", "VSS", strip_x0, strip_x0 + BAND, 0.0, y + BAND, [])
    canvas.band("p", "VSS", strip_x1 - BAND, strip_x1, 0.0, y + BAND, [])
    strip_top = y + BAND

    # S2 tracks: P1 to the nearest outer trunk, so no clock crosses the XP/XN exits.
    # S2 has one finger, so every stripe takes a second via1 and the tracks are wide;
    # VCMI is labelled on its own track between the two switches.
    trunks["P1"] = [outer["P1"], -outer["P1"]]
    for (net, ty), xs in s2_vias.items():
        if net == "P1":
            for x in xs:
                trunk = min(trunks["P1"], key=lambda t: abs(t - x))
                canvas.rect(M2, min(x, trunk) - 0.2, ty - 0.1, max(x, trunk) + 0.2, ty + 0.1)
                canvas.square(VIA2, trunk, ty, 0.19)
                reach(("P1", trunk), ty)
            continue
        for x in xs:
            canvas.rect(M1, x - 0.105, ty - 0.145, x + 0.105, ty + 0.585)
            canvas.square(VIA1, x, ty + 0.44, 0.19)
        low, high = ty - 0.25, ty + 0.69
        if net == "VCMI":
            canvas.rect(M2, min(xs) - 0.2, low, max(xs) + 0.2, high)
            middle = (min(xs) + max(xs)) / 2
            canvas.label("VCMI", 2, middle - 0.5, low, middle + 0.5, high)
        else:
            exit_x = xp_exit if net == "XP" else xn_exit
            width = TRUNK_HALF[net]
            canvas.rect(M2, min(xs + [exit_x - width]) - 0.2, low, max(xs + [exit_x + width]) + 0.2, high)
            canvas.via_array(2, exit_x - width, low, exit_x + width, high, pitch=0.44)
            reach((net, exit_x), low)
            reach((net, exit_x), 0.0)

    # ARRAY
    join_y = strip_top + 1.8
    reach(("XP", gap_centre[3]), join_y)
    y = strip_top + 3.6
    row_y = [y]
    for gap in ROW_GAPS:
        row_y.append(row_y[-1] + PLATE + gap)
    array_top = row_y[-1] + PLATE
    cell = gds["cmim"]
    units = {}
    for r in range(ROWS):
        for c in range(COLUMNS):
            x0, y0 = column_x[c] + 0.6, row_y[r] + 0.6           # MIM corner
            canvas.place(cell, x0, y0)
            dummy = r in (0, ROWS - 1) or c in (0, COLUMNS - 1)
            units[(r, c)] = (x0, y0, dummy)

    # dummy ring: metal5 and TopMetal1 bridges between neighbours, TopVia1 in each bridge
    ring_ties = []
    for (r, c), (x0, y0, dummy) in units.items():
        if not dummy:
            continue
        right = units.get((r, c + 1))
        if right and right[2]:
            bx0, bx1 = x0 + UNIT + 0.6 - 0.01, right[0] - 0.6 + 0.01
            canvas.rect(M5, bx0, y0 + UNIT / 2 - 2.0, bx1, y0 + UNIT / 2 + 2.0)
            canvas.rect(TM1, x0 + UNIT - 0.15 - 0.01, y0 + UNIT / 2 - 2.0, right[0] + 0.15 + 0.01, y0 + UNIT / 2 + 2.0)
            canvas.square(TV1, (bx0 + bx1) / 2, y0 + UNIT / 2, 0.42)
            ring_ties.append(((bx0 + bx1) / 2, y0 + UNIT / 2))
        above = units.get((r + 1, c))
        if above and above[2]:
            by0, by1 = y0 + UNIT + 0.6 - 0.01, above[1] - 0.6 + 0.01
            canvas.rect(M5, x0 + UNIT / 2 - 2.0, by0, x0 + UNIT / 2 + 2.0, by1)
            canvas.rect(TM1, x0 + UNIT / 2 - 2.0, y0 + UNIT - 0.15 - 0.01, x0 + UNIT / 2 + 2.0, above[1] + 0.15 + 0.01)
            canvas.square(TV1, x0 + UNIT / 2, (by0 + by1) / 2, 0.42)
            ring_ties.append((x0 + UNIT / 2, (by0 + by1) / 2))

    # top plates: one TopMetal1 sheet a column, each reaching down to a TopVia1 pad
    # below the bottom active row (the two XN columns share theirs), and metal3
    # leaves from there through the bottom dummy row
    mim_low = row_y[1] + 0.6
    mim_high = row_y[3] + 0.6 + UNIT
    sheet = {c: (units[(1, c)][0] + 0.15, units[(1, c)][0] + UNIT - 0.15) for c in range(1, 5)}
    stub_top = mim_low + 0.15 - 1.7
    stub_bottom = stub_top - 1.7
    pad_y = (stub_top + stub_bottom) / 2
    for c in range(1, 5):
        canvas.rect(TM1, sheet[c][0], stub_bottom, sheet[c][1], mim_high - 0.15)
    canvas.rect(TM1, sheet[1][1] - 0.1, stub_bottom, gap_centre[1] + 0.65, stub_top)
    canvas.rect(TM1, gap_centre[3] - 0.65, stub_bottom, sheet[4][0] + 0.1, stub_top)
    canvas.rect(TM1, sheet[2][1] - 0.1, stub_bottom, sheet[3][0] + 0.1, stub_top)
    exits = [("XP", gap_centre[1]), ("XP", gap_centre[3]), ("XN", gap_centre[2])]
    for net, x in exits:
        canvas.square(TV1, x, pad_y, 0.42)
        canvas.square(M5, x, pad_y, 0.8)
        canvas.stack(x, pad_y, 3, 5)
        reach((net, x), pad_y)

    # VSS shields between the sheets, tied to the ring's TopMetal1 at the top, so every
    # sheet has VSS on both sides
    for k in (1, 2, 3):
        canvas.rect(TM1, gap_centre[k] - 0.85, mim_low + 0.15, gap_centre[k] + 0.85, row_y[4] + 0.6 + UNIT / 2)

    # bottom plates: a metal5 tab from each unit into its lane, down to metal3
    lanes = {}                                  # (net, x) lanes, from the array up
    lane_order = {1: ["VSS", "BP", "VSS", "FP", "VSS", "FN", "VSS", "BN", "VSS"],
                  3: ["VSS", "BN", "VSS", "FN", "VSS", "FP", "VSS", "BP", "VSS"]}
    for k, order in lane_order.items():
        for index, net in enumerate(order):
            lanes[(net, gap_centre[k] + (index - 4) * LANE_PITCH)] = None
    for r in (1, 2, 3):
        for c in range(1, 5):
            x0, y0, _ = units[(r, c)]
            net = BOTTOM_PLATES[ROWS - 2 - r][c - 1]
            gap = 1 if c in (1, 2) else 3
            lane = next(x for (n, x) in lanes if n == net and abs(x - gap_centre[gap]) < 5)
            ty = y0 + UNIT / 2
            if lane > x0:
                canvas.rect(M5, x0 + UNIT + 0.5, ty - 0.5, lane + 0.35, ty + 0.5)
            else:
                canvas.rect(M5, lane - 0.35, ty - 0.5, x0 - 0.5, ty + 0.5)
            canvas.stack(lane, ty, 3, 5)
            reach((net, lane), ty)
    # VSS lanes on both sides of every plate lane, from the array to the VSS bar
    shield_lanes = [x for (net, x) in lanes if net == "VSS"]
    for x in shield_lanes:
        canvas.stack(x, row_y[4] + 0.6 + UNIT / 2 - 1.0, 3, 5)
    # lanes are listed as trunks of their nets from here up
    for (net, x) in lanes:
        if net != "VSS":
            trunks.setdefault(net, []).append(x)

    # SWITCH BLOCK ABOVE THE ARRAY
    y = array_top + 3.0
    for name, (dx, kind, net) in regions.items():
        half = widths[name] / 2 + MARGIN
        canvas.band(kind, net, dx - half - BAND, dx + half + BAND, y, y + BAND, [])
        bands.append((net, dx - half - BAND, dx + half + BAND, y + BAND / 2))
    block_bottom = y
    y += BAND
    for parts in rows:
        y += MARGIN - min(row.bottom for row in parts.values())
        for part, row in parts.items():
            name, dx = placement(part, row)
            local = {}
            row.draw(Shifted(canvas, dx), gds, y, local)
            row.base = y
            for (net, ty), xs in local.items():
                vias.setdefault((net, ty), []).extend(x + dx for x in xs)
            below = max(k for k, band in enumerate(bands) if band[0] == regions[name][2]
                        and band[1] <= dx <= band[2])
            for device, shape in zip(row.devices, row.shapes):
                sinks.append((regions[name][2], below, dx + device.x + shape.width / 2))
            if row.name.rsplit("_", 1)[0] == "s7":
                wide.update((net, y + ty) for net, ty in row.tracks.items())
        y += max(row.top for row in parts.values()) + MARGIN
        for name, (dx, kind, net) in regions.items():
            half = widths[name] / 2 + MARGIN
            canvas.band(kind, net, dx - half - 0.01, dx + half + 0.01, y, y + BAND, [])
            bands.append((net, dx - half - BAND, dx + half + BAND, y + BAND / 2))
        y += BAND
    block_top = y
    for name, (dx, kind, net) in regions.items():
        half = widths[name] / 2 + MARGIN
        for x0 in (dx - half - BAND, dx + half):
            canvas.band(kind, net, x0, x0 + BAND, block_bottom, block_top, [])
            spines.append((net, x0 + BAND / 2, block_bottom))
        if kind == "n":
            canvas.rect(NWELL, dx - half - BAND - 0.5, block_bottom - 0.5, dx + half + BAND + 0.5, block_top + 0.5)
    widest = max(abs(x) for _, x, _ in spines)
    spines = [(net, x, 0.0 if abs(x) > widest - 0.01 else low) for net, x, low in spines]
    spines += [("VSS", outer["VSS"], 0.0), ("VSS", -outer["VSS"], 0.0)]

    # TRUNKS
    for k, (left, right) in enumerate(CENTRE_PAIRS):
        trunks[left] = [-(0.6 + k * 0.9)]
        trunks[right] = [0.6 + k * 0.9]
    trunks["OP"], trunks["ON"] = [outer["OP"]], [-outer["OP"]]
    trunks["VOUTP"] = [placement("cleft", rows[0]["cleft"])[1]]
    trunks["VOUTN"] = [-trunks["VOUTP"][0]]
    used = sorted((x, net) for net, xs in trunks.items() for x in xs)
    for (xa, na), (xb, nb) in zip(used, used[1:]):
        assert xb - xa >= TRUNK_HALF.get(na, 0.15) + TRUNK_HALF.get(nb, 0.15) + 0.5, (na, nb, xa, xb)
    for net, x, _ in spines:
        for xt, nt in used:
            assert abs(xt - x) >= SPINE / 2 + TRUNK_HALF.get(nt, 0.15) + 0.3, (net, nt, x, xt)

    # TRACKS ON METAL2
    spans = {}
    for (net, ty), xs in vias.items():
        width = TRUNK_HALF.get(net, 0.15)
        ends = xs + [x + sign * (width - 0.15) for x in trunks[net] for sign in (-1, 1)]
        x0, x1 = min(ends) - 0.2, max(ends) + 0.2
        half = 0.3 if (net, ty) in wide else 0.1
        canvas.rect(M2, x0, ty - half, x1, ty + half)
        for x in trunks[net]:
            if (net, ty) in wide:
                # twice the track's height over the wide trunk, for a second row of vias
                canvas.rect(M2, x - width, ty - 3 * half, x + width, ty + half)
                canvas.via_array(2, x - width, ty - 3 * half, x + width, ty + half, pitch=0.44)
                reach((net, x), ty - 3 * half)
            else:
                canvas.via_array(2, x - width, ty - half, x + width, ty + half, pitch=0.44)
            reach((net, x), ty)
        spans.setdefault(round(ty, 3), []).append((x0, x1, net))
    for ty, items in spans.items():
        items.sort()
        for (a0, a1, na), (b0, b1, nb) in zip(items, items[1:]):
            assert b0 > a1 + 0.2, (ty, na, nb)

    # TRUNKS ON METAL3; ports at the top edge, outputs at the bottom
    top_edge = block_top + 6.0
    for (net, x), (low, high) in extents.items():
        if net in TOP_PORTS:
            high = top_edge
        if net in BOTTOM_PORTS and x == min(x for (n, x) in extents if n == net):
            low = 0.0
        width = TRUNK_HALF.get(net, 0.15)
        canvas.rect(M3, x - width, low - 0.2, x + width, high + 0.2)
    labelled = set()
    for (net, x), (low, high) in sorted(extents.items(), key=lambda item: item[0][1]):
        if net in labelled:
            continue
        width = TRUNK_HALF.get(net, 0.15)
        if net in TOP_PORTS:
            canvas.label(net, 3, x - width, top_edge - 0.6, x + width, top_edge + 0.2)
            labelled.add(net)
        elif net in BOTTOM_PORTS:
            canvas.label(net, 3, x - width, -0.2, x + width, 0.6)
            labelled.add(net)

    # the held outputs are labelled on the hold switch's own track, midway between
    # its NMOS and PMOS halves, so neither half reaches the pin through a via
    for net, part in (("VOUTP", ("left", "cleft")), ("VOUTN", ("right", "cright"))):
        ty = rows[0][part[0]].base + rows[0][part[0]].tracks[net]
        x = sum(placement(p, rows[0][p])[1] for p in part) / 2
        canvas.label(net, 2, x - 0.5, ty - 0.3, x + 0.5, ty + 0.3)

    # OP and ON run on metal4 too, over their trunks from the bottom edge to the hold switch
    for net in ("OP", "ON"):
        x = trunks[net][0]
        top = min(ty for (n, ty) in wide if n == net)
        canvas.rect(M4, x - 1.5, 0.0, x + 1.5, top + 0.3)
        canvas.via_array(3, x - 1.5, 0.0, x + 1.5, 3.0)
        canvas.via_array(3, x - 1.5, top - 0.9, x + 1.5, top + 0.3)

    # NEUTRALISING CAPACITORS
    # One MIM over the inner end of each PMOS half of S7, bottom plate on the opposite
    # output, top plate on the held pin through a TopMetal1 strip and a pad on the pin's
    # metal3 trunk. The two bottom-plate routes cross the centre on metal4 at two heights
    # and drop onto the output's own track just inside the PMOS half across the gap.
    s7 = rows[0]
    s7_base = s7["cleft"].base
    inner_end = placement("cright", s7["cright"])[1] - s7["cright"].width / 2
    for sign, pin, other, route_y in ((-1, "VOUTP", "ON", s7_base + 1.2), (1, "VOUTN", "OP", s7_base + 2.2)):
        pad_x = trunks[pin][0]
        outer_edge = abs(pad_x) - 1.5
        mim_x = outer_edge - NEUTRAL[0] if sign > 0 else -outer_edge
        canvas.place(gds["cmim_neutral"], mim_x, s7_base + 0.3)
        pin_y = s7_base + s7["cleft"].tracks[pin] - 0.3
        canvas.rect(TM1, pad_x + sign * 0.85, pin_y - 0.85, mim_x + NEUTRAL[0] / 2, pin_y + 0.85)
        canvas.square(TV1, pad_x, pin_y, 0.42)
        canvas.square(M5, pad_x, pin_y, 0.8)
        canvas.stack(pad_x, pin_y, 3, 5)
        plate_x = mim_x + NEUTRAL[0] / 2 - sign * (NEUTRAL[0] / 2 - 0.3)
        tap_x = -sign * (inner_end + 0.6)
        tap_y = s7_base + s7["cleft"].tracks[other]
        canvas.rect(M4, min(plate_x, tap_x) - 0.2, route_y - 0.2, max(plate_x, tap_x) + 0.2, route_y + 0.2)
        canvas.square(VIA4, plate_x, route_y, 0.19)
        canvas.rect(M3, tap_x - 0.2, tap_y - 0.2, tap_x + 0.2, route_y + 0.2)
        canvas.square(VIA2, tap_x, tap_y, 0.19)
        canvas.square(VIA3, tap_x, route_y, 0.19)
        canvas.square(M4, tap_x, route_y, 0.4)

    # SUPPLY STRAPS
    # Metal2 on every horizontal tap band, metal3 spines on the side bands, metal4
    # bars with the ports at the top. The p-regions' spines run on down over the
    # dummy columns to the S2 strip, and tie the dummy ring on the way.
    bar_y = {"VSS": block_top + 1.5, "VDDA": block_top + 3.5}
    networks = {net: Supply(net, f"{net}_port") for net in ("VDDA", "VSS")}
    for k, (net, x0, x1, ty) in enumerate(bands):
        canvas.rect(M2, x0 - 0.6, ty - STRAP / 2, x1 + 0.6, ty + STRAP / 2)
        canvas.via_array(1, x0 + 0.2, ty - STRAP / 2, x1 - 0.2, ty + STRAP / 2)
        supply = networks[net]
        stops = [x for n, x, low in spines if n == net and x0 <= x <= x1 and low <= ty]
        for x in stops:
            count = canvas.via_array(2, x - SPINE / 2, ty - STRAP / 2, x + SPINE / 2, ty + STRAP / 2)
            supply.vias(f"strap{k}_{x:.2f}", f"spine{x:.2f}_{ty:.2f}", 2, count)
        points = sorted(set(stops + [x for n, band, x in sinks if band == k]))
        for a, b in zip(points, points[1:]):
            supply.wire(f"strap{k}_{a:.2f}", f"strap{k}_{b:.2f}", 2, b - a, STRAP)
    for n, band, x in sinks:
        networks[n].sink(f"strap{band}_{x:.2f}", DEVICE_AMPS)
    for net, x, low in spines:
        supply = networks[net]
        canvas.rect(M3, x - SPINE / 2, low, x + SPINE / 2, bar_y[net] + 0.75)
        count = canvas.via_array(3, x - SPINE / 2, bar_y[net] - 0.75, x + SPINE / 2, bar_y[net] + 0.75)
        stops = sorted(ty for k, (n, x0, x1, ty) in enumerate(bands) if n == net and x0 <= x <= x1 and low <= ty)
        supply.vias(f"spine{x:.2f}_{bar_y[net]:.2f}", f"bar_{x:.2f}", 3, count)
        stops.append(bar_y[net])
        for a, b in zip(stops, stops[1:]):
            supply.wire(f"spine{x:.2f}_{a:.2f}", f"spine{x:.2f}_{b:.2f}", 3, b - a, SPINE)
    for x in shield_lanes:
        canvas.rect(M3, x - 0.2, mim_low, x + 0.2, bar_y["VSS"] + 0.5)
        canvas.square(VIA3, x, bar_y["VSS"], 0.19)
    for net, supply in networks.items():
        xs = sorted(x for n, x, _ in spines if n == net)
        canvas.rect(M4, xs[0] - SPINE / 2, bar_y[net] - 0.75, xs[-1] + SPINE / 2, bar_y[net] + 0.75)
        canvas.label(net, 4, -0.75, bar_y[net] - 0.75, 0.75, bar_y[net] + 0.75)
        points = sorted(xs + [0.0])
        for a, b in zip(points, points[1:]):
            supply.wire(f"bar_{a:.2f}" if a else f"{net}_port", f"bar_{b:.2f}" if b else f"{net}_port", 4, b - a, 1.5)

    # XP's two exits joined on metal4 between the dummy row and the S2 strip's VSS strap
    canvas.rect(M4, gap_centre[1] - 0.2, join_y - 0.2, gap_centre[3] + 0.2, join_y + 0.2)
    for x in (gap_centre[1], gap_centre[3]):
        canvas.square(VIA3, x, join_y, 0.19)

    # XN's trunk between two VSS lines on metal3, tied to both bands of the S2 strip.
    # XP carries its second exit and this join, so the lines stop XN_SHIELD_TOP above
    # the join, where XN's extracted capacitance equals XP's.
    for side in (-1, 1):
        x = xn_exit + side * (TRUNK_HALF["XN"] + 0.5)
        canvas.rect(M3, x - 0.2, BAND / 2 - 0.4, x + 0.2, join_y + XN_SHIELD_TOP)
        canvas.square(VIA2, x, BAND / 2, 0.19)
        canvas.square(VIA2, x, strip_top - BAND / 2, 0.19)
    reaching = [x for n, x, low in spines if n == "VSS" and low == 0.0 and abs(x) < block_half]

    # the ring: metal4 from the VSS spine that runs down each side to the dummy column's bridges
    for tx, ty in ring_ties:
        if abs(tx) < array_half - PLATE:
            continue
        spine = min(reaching, key=lambda x: abs(x - tx))
        canvas.rect(M4, min(tx, spine) - 0.3, ty - 0.3, max(tx, spine) + 0.3, ty + 0.3)
        canvas.square(VIA3, spine, ty, 0.19)
        canvas.square(VIA4, tx, ty, 0.19)

    print(f"supply currents: {DEVICE_AMPS * 1e6:g} uA into the body tie of each device")
    for supply in networks.values():
        supply.report()

    canvas.write()
    print(f"hopra_scnet: {canvas.cell.bounding_box()}")


if __name__ == "__main__":
    main()

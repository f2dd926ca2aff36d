import sys
from pathlib import Path

from common import (M1, M2, M3, M4, M5, TM1, TV1, VIA1, VIA2, VIA3, VIA4, MARGIN, PITCH, Canvas, Row, Shape,
                    Supply, alternate, nmos, pmos)

SUPPLIES = {"VSS", "VDDA", "TAIL"}


def half_width(net):
    """Metal2 tracks and metal3 trunks: minimum width on signals, to keep their nodes light."""
    return 0.15 if net in SUPPLIES else 0.1


canvas = Canvas("hopra_core")


# CIRCUIT
def input_array():
    """M1A/M1B/M2A/M2B as a 4 x 4 Latin square of 36u ng=6 units, a dummy at each row end."""
    drains = {"1A": "FB", "1B": "G3", "2A": "FA", "2B": "G4"}
    gates = {"1A": "XP", "1B": "XP", "2A": "XN", "2B": "XN"}
    square_rows = [["1A", "1B", "2A", "2B"],
                   ["2A", "2B", "1A", "1B"],
                   ["2B", "2A", "1B", "1A"],
                   ["1B", "1A", "2B", "2A"]]
    rows = []
    for index, order in enumerate(square_rows):
        # Dummies sit on TAIL, their own well: tied to a rail their junctions would
        # be forward biased into it or pull it down. Two fingers each: TAIL floats in
        # PD, and with six-finger dummies (48 shorted fingers on it) the loop bench
        # found no operating point at ss_cold on the extracted core.
        devices = [pmos(f"DI{index}L", "12u", "0.2u", 2, alternate("TAIL", "TAIL", 2), "TAIL")]
        for half in order:
            devices.append(pmos(f"M{half}_{index + 1}", "36u", "0.2u", 6, alternate("TAIL", drains[half], 6), gates[half]))
        devices.append(pmos(f"DI{index}R", "12u", "0.2u", 2, alternate("TAIL", "TAIL", 2), "TAIL"))
        tracks = {"TAIL": 0.6, "FA": 1.8, "FB": 2.4, "G3": 3.0, "G4": 3.6}
        rows.append(Row(f"input{index}", devices, tracks, {"XP": 0, "XN": 1, "TAIL": 2}))
    return rows


def mirror_row():
    """Each 1:3 mirror at finger level, D A A A B B A A A D; side B mirrors side A."""
    def finger(name, net, flip, gate):
        stripes = [net, "VSS"] if flip else ["VSS", net]
        return nmos(name, "7u", "0.4u", 1, stripes, gate)
    devices = []
    for side, out, diode, gate in (("3", "FA", "D3B", "G3"), ("4", "FB", "D4B", "G4")):
        group = [("D", "VSS"), ("A1", out), ("A1", out), ("A2", out), ("B", diode), ("B", diode),
                 ("A2", out), ("A3", out), ("A3", out), ("D", "VSS")]
        for k, (unit, net) in enumerate(group):
            devices.append(finger(f"M{side}{unit}_{k}", net, k % 2 == 1, "VSS" if unit == "D" else gate))
    tracks = {"VSS": 0.6, "FA": 1.4, "FB": 1.4, "D3B": 2.2, "D4B": 2.2}
    return Row("mirrors", devices, tracks, {"G3": 0, "G4": 0, "VSS": 1}, gap=0.6)


def cmfb_row(kind):
    """The CMFB switches of one type, side 2 (ON) left, side 1 (OP) right, mirrored."""
    make = nmos if kind == "n" else pmos
    suffix = "N" if kind == "n" else "P"
    bar = "" if kind == "n" else "B"
    small = {"n": ("0.5u", "0.5u"), "p": ("1u", "0.2u")}[kind]
    transfer = {"n": ("2u", "0.5u"), "p": ("4u", "0.2u")}[kind]
    preset = {"n": ("12u", "0.5u", 2), "p": ("24u", "0.2u", 4)}[kind]
    control = {"n": ("1u", "0.5u"), "p": ("2u", "0.2u")}[kind]

    def side(number, out, mirrored):
        ra, rb = f"RA{number}", f"RB{number}"
        devices = [
            make(f"MR{number}A{suffix}", small[0], small[1], 1, [ra, "VCMO"], "P1" + bar),
            make(f"MR{number}B{suffix}", small[0], small[1], 1, [rb, "VBPREF"], "P1" + bar),
            make(f"MT{number}A{suffix}", transfer[0], transfer[1], 1, [ra, out], "P2" + bar),
            make(f"MT{number}B{suffix}", transfer[0], transfer[1], 1, [rb, "VCMCTL"], "P2" + bar),
            make(f"MP{'N' if out == 'ON' else 'O'}{suffix}", preset[0], preset[1], preset[2],
                 alternate("VCMO", out, preset[2]), "PRE" + bar),
        ]
        if mirrored:
            devices = devices[::-1]
            for device in devices:
                device.stripes = device.stripes[::-1]
        return devices

    devices = side(2, "ON", False)
    devices.append(make(f"MPC{suffix}", control[0], control[1], 1, ["VCMCTL", "VBPREF"], "PRE" + bar))
    devices += side(1, "OP", True)
    tracks = {"RA1": -0.9, "RA2": -0.9, "RB1": -1.5, "RB2": -1.5, "OP": -2.1, "ON": -2.1,
              "VCMO": -2.7, "VBPREF": -3.3, "VCMCTL": -3.9}
    return Row(f"cmfb_{kind}", devices, tracks, {"P1" + bar: 0, "P2" + bar: 1, "PRE" + bar: 2}, gap=1.0)


NMOS_ROWS = [
    mirror_row(),
    Row("mirror_cascodes", [nmos("M11", "60u", "1u", 6, alternate("D3B", "G3", 6), "VCN"),
                            nmos("M12", "60u", "1u", 6, alternate("D4B", "G4", 6), "VCN")],
        {"D3B": 1.0, "D4B": 1.0, "G3": 2.2, "G4": 2.2}, {"VCN": 0}),
    Row("cascode1", [nmos("M5_1", "120u", "1.5u", 12, alternate("FA", "ON", 12), "VCN"),
                     nmos("M6_1", "120u", "1.5u", 12, alternate("FB", "OP", 12), "VCN")],
        {"FA": 1.0, "FB": 2.2, "ON": 3.4, "OP": 4.6}, {"VCN": 0}),
    Row("cascode2", [nmos("M6_2", "120u", "1.5u", 12, alternate("FB", "OP", 12), "VCN"),
                     nmos("M5_2", "120u", "1.5u", 12, alternate("FA", "ON", 12), "VCN")],
        {"FA": 1.0, "FB": 2.2, "ON": 3.4, "OP": 4.6}, {"VCN": 0}),
]

TAIL_ROWS = [
    Row("header", [pmos("MH0", "26u", "0.13u", 5, alternate("VDDA", "HS0", 5), "PDI")],
        {"VDDA": 1.0, "HS0": 2.2}, {"PDI": 0}),
    Row("tail", [pmos("M0", "104u", "0.5u", 8, alternate("HS0", "TAIL", 8), "VBPT")],
        {"HS0": 1.0, "TAIL": 2.2}, {"VBPT": 0}),
]

OUTPUT_ROWS = [
    Row("pcascodes", [pmos("M7", "192u", "0.5u", 16, alternate("SA", "ON", 16), "VCP"),
                      pmos("M8", "192u", "0.5u", 16, alternate("SB", "OP", 16), "VCP")],
        {"SA": 1.0, "SB": 1.0, "ON": 2.2, "OP": 2.2}, {"VCP": 0}),
    Row("sources", [pmos("M9", "100u", "0.2u", 10, alternate("HA", "SA", 10), "VCMCTL"),
                    pmos("M10", "100u", "0.2u", 10, alternate("HB", "SB", 10), "VCMCTL")],
        {"HA": 1.0, "HB": 1.0, "SA": 2.2, "SB": 2.2}, {"VCMCTL": 0}, gap=4.0),
    Row("headers", [pmos("MH9", "16u", "0.13u", 4, alternate("VDDA", "HA", 4), "PDI"),
                    pmos("MH10", "16u", "0.13u", 4, alternate("VDDA", "HB", 4), "PDI")],
        {"VDDA": 0.6, "HA": 1.4, "HB": 1.4}, {"PDI": 0}, gap=8.0),
    cmfb_row("p"),
]

# Trunks on metal3, x in um. Side A (FA, ON) left, side B right, every pair mirrored.
# The clock trunks sit in the middle and quiet lines at both ends, so XP and XN run
# beside a supply and a bias line each. With PREB beside XN the extracted core put
# 0.94 fF from PREB on XN alone, and the first sample after PD was 1.2 mV off (wake).
CENTRE = ["VDDA", "VCP", "VBPT", "TAIL", "PDI", "VCMCTL", "P1", "P1B", "PRE",
          "PREB", "P2", "P2B", "HS0", "VBPREF", "VCMO", "VCN", "VSS"]
PAIRS = [("XP", "XN"), ("FA", "FB"), ("G3", "G4"), ("D3B", "D4B"), ("ON", "OP"), ("SA", "SB"),
         ("HA", "HB"), ("RA2", "RA1"), ("RB2", "RB1")]
TRUNKS = {net: (k - (len(CENTRE) - 1) / 2) * PITCH * 1.5 for k, net in enumerate(CENTRE)}
edge = max(TRUNKS.values()) + PITCH * 1.5
for k, (left, right) in enumerate(PAIRS):
    TRUNKS[left], TRUNKS[right] = -(edge + k * PITCH * 1.5), edge + k * PITCH * 1.5
PORTS = "XP XN OP ON VCMO VBPT VCN VCP VBPREF P1 P1B P2 P2B PRE PREB PDI VDDA VSS".split()

# SUPPLY STRAPS
# VDDA and VSS are ports on TopMetal1 straps up both sides of the cell, VDDA inside,
# clear of the capacitors' TopMetal1. Only the tail header, the output headers and the
# mirrors draw supply current; their rows take the supply on a widened Metal2 track
# with a column of Via1 on every supply stripe, run out to both straps and stacked up.
# The drop is taken from the straps' top ends, where the macro feeds the core.
DROP_MV = 5.0                              # port to any device, at tt currents
STRAP_WIDTH = 3.5
STRAP_EDGE = {"VDDA": 29.6, "VSS": 34.8}  # inner edge, |x|
REACH = 1.0                                # half height of the Metal2 run-out and stacks
# row: (supply, Via1 offsets from the track, Metal2 band below and above the track)
# The bands keep 0.3 um to the next track, past Mn.e for lines over 0.39 um.
STRAPPED = {"header": ("VDDA", (-0.44, 0.0, 0.44), (-0.55, 0.55)),
            "headers": ("VDDA", (-0.44, 0.0), (-0.55, 0.4)),
            "mirrors": ("VSS", (-0.44, 0.0), (-0.55, 0.4))}

# tt currents in uA of the devices on VDDA and VSS, by schematic name: the settle
# bench's stimulus on the whole stage's schematic at tt, PHI2 held and settled
# (mean over 1030-1050 ns)
TT_UA = {"MH0": 186.2, "MH9": 91.0, "MH10": 90.7,
         "M3B": 45.0, "M3A1": 46.4, "M3A2": 46.4, "M3A3": 46.4,
         "M4B": 44.4, "M4A1": 46.4, "M4A2": 46.4, "M4A3": 46.4}


def caps(y, vias, cell):
    """Cc2 Cr2 | Cr1 Cc1 in a row: bottom plates (metal5) down to a metal4 line each,
    top plates (TopMetal1) up through TopVia1; each line ends on its net's trunk."""
    plates = [("ON", "VCMCTL"), ("RA2", "RB2"), ("RA1", "RB1"), ("OP", "VCMCTL")]
    pitch = 11.5 + 1.2 + 2.0
    for k, (bottom, upper) in enumerate(plates):
        x0 = (k - 1.5) * pitch - 5.75
        canvas.place(cell, x0, y)
        tab = x0 + 5.75 + (k - 1.5) * 1.2
        level = min(k, 3 - k)  # mirrored pairs share a level
        by = y - 1.4 - 0.8 * level
        canvas.rect(M5, tab - 0.35, by - 0.35, tab + 0.35, y - 0.3)
        canvas.square(VIA4, tab, by, 0.19)
        canvas.rect(M4, min(tab, TRUNKS[bottom]) - 0.2, by - 0.2, max(tab, TRUNKS[bottom]) + 0.2, by + 0.2)
        canvas.square(VIA3, TRUNKS[bottom], by, 0.19)
        vias.setdefault((bottom, by), []).append(None)
        ty = y + 11.5 + 2.0 + 0.8 * level
        canvas.rect(TM1, tab - 0.85, y + 11.0, tab + 0.85, ty + 0.85)
        canvas.square(TV1, tab, ty, 0.42)
        canvas.square(M5, tab, ty, 1.0)
        canvas.square(VIA4, tab, ty, 0.19)
        canvas.rect(M4, min(tab, TRUNKS[upper]) - 0.2, ty - 0.2, max(tab, TRUNKS[upper]) + 0.2, ty + 0.2)
        canvas.square(VIA3, TRUNKS[upper], ty, 0.19)
        vias.setdefault((upper, ty), []).append(None)
    return y + 11.5 + 2.0 + 0.8 + 1.0


def finger_amps(rows):
    """Each drawn device's share of its schematic device's tt current, by drawn width."""
    width = {}
    for row in rows:
        for device in row.devices:
            base = device.name.split("_")[0]
            width[base] = width.get(base, 0.0) + float(device.w[:-1])
    amps = {}
    for row in rows:
        for device in row.devices:
            base = device.name.split("_")[0]
            amps[device.name] = TT_UA.get(base, 0.0) * 1e-6 * float(device.w[:-1]) / width[base]
    return amps


def straps(rows, vias, top, networks):
    """The supply straps, each strapped row's run-out and stacks, and the resistor
    network of both supplies from the straps' top ends down to every supply stripe."""
    amps = finger_amps(rows)
    stacks = {}
    for row in rows:
        if row.name not in STRAPPED:
            continue
        net, offsets, (below, above) = STRAPPED[row.name]
        supply = networks[net]
        ty = row.y0 + row.tracks[net]
        edge = STRAP_EDGE[net]

        # stripes, their Via1 columns and the current each one carries
        stripes = []
        for device, shape in zip(row.devices, row.shapes):
            current = amps[device.name] / device.ng
            for k, (sx, stripe) in enumerate(zip(shape.stripes, device.stripes)):
                if stripe != net:
                    continue
                fingers = (k > 0) + (k < device.ng)
                x = device.x + sx
                canvas.rect(M1, x - 0.105, ty + offsets[0] - 0.145, x + 0.105, ty + offsets[-1] + 0.145)
                for offset in offsets:
                    if offset:
                        canvas.square(VIA1, x, ty + offset, 0.19)
                reach = max(row.tracks[net], shape.height - row.tracks[net])
                stripes.append((x, fingers * current, reach, f"{device.name}.s{k}"))
        stripes.sort()

        # other Metal2 of the row ends here; the run-out is wide beyond it
        foreign = [x for (other, y), xs in vias.items() if other != net and row.y0 + row.bottom - 0.5 <= y <= row.y0 + row.top + 0.5
                   for x in xs + [TRUNKS[other]] if x is not None]
        clear = max(abs(x) for x in foreign) + 0.2 + 0.3
        outer = edge + STRAP_WIDTH
        canvas.rect(M2, -outer, ty + below, outer, ty + above)
        for sign in (-1, 1):
            canvas.rect(M2, sign * clear, ty - REACH, sign * outer, ty + REACH)

        # Network: Via1 and half the stripe beyond it (its current leaves along it),
        # then the track from stripe to stripe and out to both straps. The centre
        # trunks still reach these tracks; leaving them out overstates the drop.
        names = []
        for x, current, reach, node in stripes:
            supply.vias(node, node + ".m1", 1, len(offsets))
            supply.wire(node + ".m1", node + ".dev", 1, reach / 2, 0.16)
            supply.sink(node + ".dev", current)
            names.append((x, node))
        chain = [(-clear, f"{row.name}.clear-1")] + names + [(clear, f"{row.name}.clear1")]
        for (xa, a), (xb, b) in zip(chain, chain[1:]):
            supply.wire(a, b, 2, xb - xa, above - below)

        # stacks at both straps
        for sign in (-1, 1):
            x0, x1 = sorted((sign * edge, sign * outer))
            for level in (3, 4, 5):
                canvas.rect({3: M3, 4: M4, 5: M5}[level], x0, ty - REACH, x1, ty + REACH)
            counts = [canvas.via_array(2, x0, ty - REACH, x1, ty + REACH),
                      canvas.via_array(3, x0, ty - REACH, x1, ty + REACH),
                      canvas.via_array(4, x0, ty - REACH, x1, ty + REACH),
                      canvas.via_array(5, x0 + 0.43, ty - REACH + 0.11, x1 - 0.43, ty + REACH - 0.11)]
            side = f"{row.name}.clear{sign}"
            supply.wire(side, f"{side}.m2", 2, abs(sign * (edge + STRAP_WIDTH / 2) - sign * clear), 2 * REACH)
            node = f"{side}.m2"
            for level, count in zip((2, 3, 4, 5), counts):
                supply.vias(node, f"{side}.m{level + 1}", level, count)
                node = f"{side}.m{level + 1}"
            stacks.setdefault((net, sign), []).append((ty, node))

    # straps, fed at their top ends
    for net, edge in STRAP_EDGE.items():
        for sign in (-1, 1):
            x0, x1 = sorted((sign * edge, sign * (edge + STRAP_WIDTH)))
            canvas.rect(TM1, x0, 0.0, x1, top)
            canvas.label(net, 6, x0, top - STRAP_WIDTH, x1, top)
            above, previous = top, networks[net].port
            for ty, node in sorted(stacks.get((net, sign), []), reverse=True):
                networks[net].wire(previous, node, 6, above - ty, STRAP_WIDTH)
                above, previous = ty, node


def main():
    rows = TAIL_ROWS + input_array_rows + NMOS_ROWS + OUTPUT_ROWS + [cmfb_n_row]
    keys = {}
    for row in rows:
        for device in row.devices:
            keys[device.key] = (device.pcell, {"w": device.w, "l": device.l, "ng": device.ng})
    keys["cmim"] = ("cmim", {"w": "11.5u", "l": "11.5u"})
    gds = canvas.pcells(keys)
    shapes = {key: Shape(cell) for key, cell in gds.items() if key != "cmim"}
    cells = {"gds": gds, "shapes": shapes}
    for row in rows:
        row.size(shapes)
    half = max(row.width for row in rows) / 2 + MARGIN

    # WELLS AND ROWS, BOTTOM TO TOP
    # Tail, input array, mirrors and cascodes follow the signal, so FA/FB, G3/G4
    # and OP/ON each cross at most one foreign row.
    vias, ties = {}, []
    y = 0.0
    y = canvas.ladder("n", "VDDA", TAIL_ROWS, cells, y, vias, ties, half)
    y = canvas.ladder("n", "TAIL", input_array_rows[::-1], cells, y + 3.0, vias, ties, half)
    y = canvas.ladder("p", "VSS", NMOS_ROWS, cells, y + 2.0, vias, ties, half)
    y = canvas.ladder("n", "VDDA", OUTPUT_ROWS, cells, y + 2.0, vias, ties, half)
    y = canvas.ladder("p", "VSS", [cmfb_n_row], cells, y + 2.0, vias, ties, half)
    y = caps(y + 3.0, vias, gds["cmim"])

    # TRACKS ON METAL2
    for (net, ty), xs in vias.items():
        xs = [x for x in xs if x is not None]
        if not xs:
            continue
        trunk = TRUNKS[net]
        width = half_width(net)
        canvas.rect(M2, min(xs + [trunk]) - 0.2, ty - width, max(xs + [trunk]) + 0.2, ty + width)
        canvas.square(VIA2, trunk, ty, 0.19)
    for net, ty in ties:
        canvas.stack(TRUNKS[net], ty, 1, 3)

    # TRUNKS ON METAL3, PORTS AT THE TOP
    reach = {}
    for (net, ty) in list(vias) + ties:
        low, high = reach.get(net, (ty, ty))
        reach[net] = (min(low, ty), max(high, ty))
    for net, (low, high) in reach.items():
        x = TRUNKS[net]
        if net in PORTS:
            high = y
        width = half_width(net)
        canvas.rect(M3, x - width, low - 0.2, x + width, high + 0.2)
        if net in PORTS and net not in STRAP_EDGE:
            canvas.label(net, 3, x - width, high - 0.6, x + width, high + 0.2)
    missing = set(PORTS) - set(reach)
    assert not missing, missing

    # SUPPLY STRAPS AND THEIR STATIC DROP
    networks = {net: Supply(net, f"{net}.port") for net in STRAP_EDGE}
    straps(rows, vias, y, networks)
    worst = max(supply.report(DROP_MV) for supply in networks.values())

    canvas.write(Path(sys.argv[1]) if len(sys.argv) > 1 else None)
    print(f"hopra_core: {canvas.cell.bounding_box()}")
    if worst > DROP_MV:
        raise SystemExit(f"hopra_core: static supply drop {worst:.2f} mV, over the {DROP_MV:g} mV budget")


input_array_rows = input_array()
cmfb_n_row = cmfb_row("n")

if __name__ == "__main__":
    main()

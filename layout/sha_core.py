# sha_core layout
import os
import re
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "sha_core.gds")

# Device sizes, as in netlist/: width and length in um, then fingers.
# A capacitor is width and length.
SIZES = {
    "xcap": (25.8, 25.8), "xcan": (25.8, 25.8), "xcbp": (25.8, 25.8), "xcbn": (25.8, 25.8),
    "xsn": (80, 0.6, 8), "xsp": (80, 0.5, 8),
    "xcnp": (10, 0.6, 2), "xcpp": (10, 0.5, 2), "xcnn": (10, 0.6, 2), "xcpn": (10, 0.5, 2),
    "xtanp": (100, 0.6, 10), "xtapp": (100, 0.5, 10), "xtann": (100, 0.6, 10), "xtapn": (100, 0.5, 10),
    "xtbnp": (100, 0.6, 10), "xtbpp": (100, 0.5, 10), "xtbnn": (100, 0.6, 10), "xtbpn": (100, 0.5, 10),
    "xuanp": (50, 0.6, 5), "xuapp": (50, 0.5, 5), "xuann": (50, 0.6, 5), "xuapn": (50, 0.5, 5),
    "xubnp": (50, 0.6, 5), "xubpp": (50, 0.5, 5), "xubnn": (50, 0.6, 5), "xubpn": (50, 0.5, 5),
    "xoanp": (50, 0.6, 5), "xoapp": (50, 0.5, 5), "xoann": (50, 0.6, 5), "xoapn": (50, 0.5, 5),
    "xobnp": (50, 0.6, 5), "xobpp": (50, 0.5, 5), "xobnn": (50, 0.6, 5), "xobpn": (50, 0.5, 5),
    "xota.xtail": (480, 1, 46),
    "xota.xinp": (180, 0.5, 18), "xota.xinn": (180, 0.5, 18),
    "xota.xcasnn": (450, 0.6, 44), "xota.xcasnp": (450, 0.6, 44),
    "xota.xcaspn": (300, 0.5, 30), "xota.xcaspp": (300, 0.5, 30),
    "xota.xloadn": (285, 0.5, 38), "xota.xloadp": (285, 0.5, 38),
    "xbn.xrefsrc": (10, 0.5, 2), "xbn.xreffol": (20, 1, 2),
    "xbn.xsrcp": (10, 0.5, 2), "xbn.xfolp": (20, 1, 2), "xbn.xtailp": (28, 1, 4),
    "xbn.xinsp": (20, 1, 2), "xbn.xinrp": (20, 1, 2), "xbn.xmdp": (6, 0.5, 1), "xbn.xmop": (6, 0.5, 1),
    "xbn.xsrcn": (10, 0.5, 2), "xbn.xfoln": (20, 1, 2), "xbn.xtailn": (28, 1, 4),
    "xbn.xinsn": (20, 1, 2), "xbn.xinrn": (20, 1, 2), "xbn.xmdn": (6, 0.5, 1), "xbn.xmon": (6, 0.5, 1),
    "xbp.xrefsnk": (8, 1, 1), "xbp.xreffol": (20, 1, 2),
    "xbp.xsnkp": (8, 1, 1), "xbp.xfolp": (20, 1, 2), "xbp.xtailp": (35, 0.5, 4),
    "xbp.xinsp": (20, 0.5, 2), "xbp.xinrp": (20, 0.5, 2), "xbp.xmdp": (4, 1, 1), "xbp.xmop": (4, 1, 1),
    "xbp.xsnkn": (8, 1, 1), "xbp.xfoln": (20, 1, 2), "xbp.xtailn": (35, 0.5, 4),
    "xbp.xinsn": (20, 0.5, 2), "xbp.xinrn": (20, 0.5, 2), "xbp.xmdn": (4, 1, 1), "xbp.xmon": (4, 1, 1),
    "xcmfb.xccp": (8.2, 8.2), "xcmfb.xccn": (8.2, 8.2),
    "xcmfb.xcr1p": (8.2, 8.2), "xcmfb.xcr1n": (8.2, 8.2), "xcmfb.xcr2p": (8.2, 8.2), "xcmfb.xcr2n": (8.2, 8.2),
}
CMFB_N = (1, 0.6, 1)
CMFB_P = (2, 0.5, 1)
for bank in "12":
    for side in "pn":
        for role in ("rt", "rb", "ct", "cb"):
            SIZES[f"xcmfb.xn{role}{bank}{side}"] = CMFB_N
            SIZES[f"xcmfb.xp{role}{bank}{side}"] = CMFB_P

# Placement, bottom row first, with the OTA's input pair next to the switches
# to keep xp and xn short. A row is (left, middle, right): the right list is
# drawn as the mirror image of the left one about x = 0, and ":k" takes part
# k of a device split into equal parts.
ROWS = [
    (["xbp.xsnkp", "xbp.xfolp", "xbp.xtailp", "xbp.xinsp", "xbp.xinrp", "xbp.xmdp", "xbp.xmop"],
     ["xbp.xrefsnk", "xbp.xreffol"],
     ["xbp.xsnkn", "xbp.xfoln", "xbp.xtailn", "xbp.xinsn", "xbp.xinrn", "xbp.xmdn", "xbp.xmon"]),
    (["xbn.xsrcp", "xbn.xfolp", "xbn.xtailp", "xbn.xinsp", "xbn.xinrp", "xbn.xmdp", "xbn.xmop"],
     ["xbn.xrefsrc", "xbn.xreffol"],
     ["xbn.xsrcn", "xbn.xfoln", "xbn.xtailn", "xbn.xinsn", "xbn.xinrn", "xbn.xmdn", "xbn.xmon"]),
    (["xota.xloadp"],
     ["xota.xcaspp:1", "xota.xcaspn:1", "xota.xcaspn:2", "xota.xcaspp:2"],
     ["xota.xloadn"]),
    ([], ["xota.xcasnp:1", "xota.xcasnn:1", "xota.xcasnn:2", "xota.xcasnp:2"], []),
    (["xota.xtail:1"],
     ["xota.xinp:1", "xota.xinn:1", "xota.xinn:2", "xota.xinp:2"],
     ["xota.xtail:2"]),
    ([f"xcmfb.x{k}{role}1{side}" for side in "pn" for role in ("rt", "rb", "ct", "cb") for k in "np"],
     [],
     [f"xcmfb.x{k}{role}2{side}" for side in "pn" for role in ("rt", "rb", "ct", "cb") for k in "np"]),
    (["xuanp", "xuapp", "xuann", "xuapn", "xoanp", "xoapp", "xoann", "xoapn"],
     [],
     ["xubnp", "xubpp", "xubnn", "xubpn", "xobnp", "xobpp", "xobnn", "xobpn"]),
    (["xtanp", "xtapp", "xtann", "xtapn"],
     ["xcpp", "xcnp", "xsn", "xsp", "xcnn", "xcpn"],
     ["xtbnp", "xtbpp", "xtbnn", "xtbpn"]),
]

# Capacitor array above the rows, columns left to right, rows bottom up.
# Channel A's and B's capacitors sit on the diagonals, so both share one
# centroid, and each is the mirror image of the other's polarity.
ARRAY = [
    ["dummy", "dummy", "dummy", "dummy"],
    ["dummy", "xcbn", "xcan", "dummy"],
    ["dummy", "xcap", "xcbp", "dummy"],
    ["dummy", "dummy", "dummy", "dummy"],
]
CMFB_CAPS = (["xcmfb.xccp", "xcmfb.xcr1p", "xcmfb.xcr1n"],
             ["xcmfb.xccn", "xcmfb.xcr2p", "xcmfb.xcr2n"])

# Differential nets kept apart in every channel, besides the A and B pairs
# that the mirrored placement gives
DIFFERENTIAL = [("outp", "outn"), ("xp", "xn"), ("gp", "gn")]

# Geometry, um
GAP = 4.0            # between the active areas of neighbouring devices
TRACK = 0.8          # track and trunk pitch
WIRE = 0.4           # width of stubs, tracks and trunks
ARRAY_GAP = 6.0      # between Metal5 plates of the array
ROW_SPACE = 3.5      # from a channel's last track to the next row's tap

# Layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0),
    "Metal3.pin": (30, 2),
}
VIA_BELOW = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
             "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}


# Read the netlist and flatten sha_core
def read_subcircuits():
    subcircuits = {}
    for name in ("sha_core", "ota", "boost_n", "boost_p", "cmfb"):
        text = open(os.path.join(ROOT, "netlist", name + ".spice")).read()
        text = re.sub(r"\n\+", " ", text)
        current = None
        for line in text.splitlines():
            line = line.split(";")[0].strip().lower()
            if not line or line.startswith("*"):
                continue
            words = line.split()
            if words[0] == ".subckt":
                current = subcircuits[words[1]] = {"ports": words[2:], "items": []}
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                nets = [word for word in words[1:] if "=" not in word]
                values = dict(word.split("=") for word in words[1:] if "=" in word)
                current["items"].append((words[0], nets[:-1], nets[-1], values))
    return subcircuits


def flatten(subcircuits, name, prefix, mapping, devices):
    for instance, nets, model, values in subcircuits[name]["items"]:
        nets = [mapping.get(net, prefix + net) for net in nets]
        if model in subcircuits:
            inner = dict(zip(subcircuits[model]["ports"], nets))
            flatten(subcircuits, model, prefix + instance + ".", inner, devices)
        elif model in ("sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim"):
            devices[prefix + instance] = (model, nets, values)


def microns(value):
    return float(value.rstrip("u"))


subcircuits = read_subcircuits()
PORTS = subcircuits["sha_core"]["ports"]
DEVICES = {}
flatten(subcircuits, "sha_core", "", {port: port for port in PORTS}, DEVICES)

# Check the size table against the netlist
for name, (model, nets, values) in DEVICES.items():
    if name not in SIZES:
        raise SystemExit(f"{name} is in the netlist but not in the size table")
    size = SIZES[name]
    drawn = (microns(values["w"]), microns(values["l"]))
    if abs(size[0] - drawn[0]) > 1e-6 or abs(size[1] - drawn[1]) > 1e-6:
        raise SystemExit(f"{name}: the table has {size[:2]}, the netlist {drawn}")
print(f"sha_core: {len(DEVICES)} devices read from netlist/")

# Pair each net with its mirror image
partner = {}
first = set()


def pair(a, b):
    if a != b and a not in partner and b not in partner:
        partner[a], partner[b] = b, a
        first.add(a)


for a, b in DIFFERENTIAL:
    pair(a, b)
for left, middle, right in ROWS:
    for a_name, b_name in zip(left, right):
        for a, b in zip(DEVICES[a_name.split(":")[0]][1], DEVICES[b_name.split(":")[0]][1]):
            pair(a, b)
for names in ARRAY:
    for a, b in zip(DEVICES.get(names[1], ("", []))[1], DEVICES.get(names[2], ("", []))[1]):
        pair(a, b)
for a_name, b_name in zip(*CMFB_CAPS):
    for a, b in zip(DEVICES[a_name][1], DEVICES[b_name][1]):
        pair(a, b)


# Order nets as the A members, the unpaired, then the B members mirrored
def ordered(nets):
    firsts = sorted(net for net in nets if net in first)
    seconds = [partner[net] for net in reversed(firsts) if partner[net] in nets]
    plain = sorted(net for net in nets if net not in firsts and net not in seconds)
    return firsts + plain + seconds


layout = pya.Layout()
layout.dbu = 0.001
top = target = layout.create_cell("sha_core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(layer, x0, y0, x1, y1):
    target.shapes(index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(name, x, y):
    lower, upper = VIA_BELOW[name]
    box(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(lower, x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    box(upper, x - 0.15, y - 0.15, x + 0.15, y + 0.15)


# Load each PCell variant once
pcells = {}


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    return pcells[key]


def transistor_cell(name, parts):
    model = DEVICES[name][0]
    width, length, fingers = SIZES[name]
    fingers //= parts
    finger = round(width / parts / fingers / 0.005) * 0.005
    kind = "pmosHV" if model == "sg13_hv_pmos" else "nmosHV"
    cell = pcell(kind, {"w": f"{finger * fingers:.3f}u", "l": f"{length}u", "ng": str(fingers)})
    stripes = sorted({round(shape.dbbox().center().x, 3)
                      for shape in cell.each_shape(layout.layer(8, 0))})
    return cell, finger, stripes, cell.dbbox_per_layer(layout.layer(1, 0)).right


# Stubs are vertical wires from a terminal to its net's track in a channel:
# Metal2 from a transistor, Metal4 from a capacitor.
class Stub:
    def __init__(self, x, y, net, layer):
        self.x, self.y, self.net, self.layer = x, y, net, layer


# Draw a transistor with its active area from origin, mirrored about origin
# for channel B. The source strap leaves at x = -1.2 and the body tap at
# -2.0, the drain strap at the right edge + 0.8, the gate from its middle.
def transistor(stubs, name, parts, origin, y0, mirror):
    model, (drain, gate, source, body), values = DEVICES[name]
    cell, height, stripes, right = transistor_cell(name, parts)
    length = SIZES[name][1]
    sign = -1 if mirror else 1

    def at(x):
        return origin + sign * x

    def shape(layer, x0, ya, x1, yb):
        box(layer, at(x0), y0 + ya, at(x1), y0 + yb)

    target.insert(pya.DCellInstArray(cell.cell_index(),
                                     pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, origin, y0)))

    # Source and drain straps
    strap = 0.3 if height < 2.5 else 0.8
    for net, chosen, level, end in ((source, stripes[0::2], 0.1 + strap / 2, -1.2),
                                    (drain, stripes[1::2], height - 0.1 - strap / 2, right + 0.8)):
        shape("Metal2", min(chosen + [end]) - 0.2, level - strap / 2, max(chosen + [end]) + 0.2, level + strap / 2)
        for x in chosen:
            shape("Metal1", x - 0.105, level - 0.145, x + 0.105, level + 0.145)
            shape("Via1", x - 0.095, level - 0.095, x + 0.095, level + 0.095)
        stubs.append(Stub(at(end), y0 + level, net, "Metal2"))

    # Gate bar
    gates = [(stripes[k] + stripes[k + 1]) / 2 for k in range(len(stripes) - 1)]
    shape("GatPoly", gates[0] - length / 2, height + 0.18, gates[-1] + length / 2, height + 0.56)
    shape("Metal1", gates[0] - 0.15, height + 0.22, gates[-1] + 0.15, height + 0.52)
    for x in gates:
        shape("Cont", x - 0.08, height + 0.29, x + 0.08, height + 0.45)
    middle = gates[len(gates) // 2]
    shape("Via1", middle - 0.095, height + 0.275, middle + 0.095, height + 0.465)
    stubs.append(Stub(at(middle), y0 + height + 0.37, gate, "Metal2"))

    # Body tap
    shape("Activ", -0.3, -1.35, right + 0.3, -0.85)
    shape("Metal1", -2.2, -1.35, right + 0.3, -0.85)
    x = 0.0
    while x + 0.16 <= right:
        shape("Cont", x, -1.18, x + 0.16, -1.02)
        x += 0.4
    shape("Via1", -2.095, -1.195, -1.905, -1.005)
    stubs.append(Stub(at(-2.0), y0 - 1.1, body, "Metal2"))
    if model == "sg13_hv_pmos":
        shape("NWell", -0.92, -1.97, right + 0.92, height + 0.62)
    else:
        shape("pSD", -0.33, -1.38, right + 0.33, -0.82)
    return height


def part_of(entry):
    name = entry.split(":")[0]
    parts = sum(1 for row in ROWS for side in row for other in side if other.split(":")[0] == name)
    return name, parts


# Draw each row in a cell of its own, the active areas from y = 0
print("placing transistor rows")
rows = []
for number, (left, middle, right) in enumerate(ROWS):
    if [SIZES[name.split(":")[0]] for name in left] != [SIZES[name.split(":")[0]] for name in right]:
        raise SystemExit(f"mirrored lists differ in size: {left} {right}")
    target = layout.create_cell(f"row{number}")
    widths = {entry: transistor_cell(*part_of(entry))[3] for entry in left + middle + right}
    middle_width = sum(widths[entry] + GAP for entry in middle) - GAP if middle else -GAP
    stubs = []
    heights = []
    x = -middle_width / 2
    for entry in middle:
        heights.append(transistor(stubs, *part_of(entry), x, 0.0, False))
        x += widths[entry] + GAP
    x = -middle_width / 2 - GAP
    for entry, mirrored in zip(left, right):
        origin = x - widths[entry]
        heights.append(transistor(stubs, *part_of(entry), origin, 0.0, False))
        heights.append(transistor(stubs, *part_of(mirrored), -origin, 0.0, True))
        x = origin - GAP
    box("ThickGateOx", x + GAP - 3.0, -2.5, -x - GAP + 3.0, max(heights) + 1.0)
    rows.append((target, stubs, max(heights)))

# Draw the capacitor array and the CMFB capacitors in a cell of their own
print("placing capacitors")
target = capacitors = layout.create_cell("capacitors")
unit = SIZES["xcap"][0] + 1.2
pitch = unit + ARRAY_GAP
array_left = -(4 * unit + 3 * ARRAY_GAP) / 2
array_bottom = 0.0
cap_stubs = []
plates = {}
for row, names in enumerate(ARRAY):
    for column, name in enumerate(names):
        x = array_left + column * pitch
        y = array_bottom + row * pitch
        width, length = SIZES["xcap"]
        cell = pcell("cmim", {"w": f"{width}u", "l": f"{length}u"})
        target.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x + 0.6, y + 0.6)))
        plates[row, column] = (x, y, x + unit, y + unit)


# Connect a capacitor's top plate through TopMetal1 to a Metal5 island at
# (x, y) beside it, and both plates down to Metal4 stubs. The TopMetal1 arm
# starts 2 um inside the plate because the PCell's TopMetal1 stops 0.3 um
# short of the MIM edge on these sizes, and an arm from the edge left a
# notch (TM1.b, MIM.e).
def top_plate_island(net, plate_edge, x, y, stubs):
    box("TopMetal1", plate_edge, y - 1.0, x + (1.0 if x > plate_edge else -1.0), y + 1.0)
    box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    box("Metal5", x - 0.5, y - 0.5, x + 0.5, y + 0.5)
    box("Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    stubs.append(Stub(x, y, net, "Metal4"))


def bottom_plate_via(net, x, y, stubs):
    box("Via4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box("Metal4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    stubs.append(Stub(x, y, net, "Metal4"))


# Active units: the upper one of a column reaches its island nearer the
# plate, so the lower one's TopMetal1 passes over the upper one's stub.
for row in (1, 2):
    for column in (1, 2):
        name = ARRAY[row][column]
        model, (top_net, bottom_net), values = DEVICES[name]
        x0, y, x1, y1 = plates[row, column]
        outward = -1 if column == 1 else 1
        edge = x0 if column == 1 else x1
        island = 1.5 if row == 2 else 3.8
        middle = (y + y1) / 2
        top_plate_island(top_net, edge - outward * 2.0, edge + outward * island, middle, cap_stubs)
        inset = 1.0 if row == 1 else 2.5
        bottom_plate_via(bottom_net, edge - outward * inset, middle, cap_stubs)

# Dummy ring: plates bridged in Metal5 and TopMetal1, shorted once, tied to vss
ring = [(row, column) for row in range(4) for column in range(4) if ARRAY[row][column] == "dummy"]
for (row, column) in ring:
    for (other_row, other_column) in ((row + 1, column), (row, column + 1)):
        if (other_row, other_column) not in ring:
            continue
        a = plates[row, column]
        b = plates[other_row, other_column]
        if other_row > row:
            x = (a[0] + a[2]) / 2
            box("Metal5", x - 1.5, a[3] - 0.5, x + 1.5, b[1] + 0.5)
            box("TopMetal1", x - 1.5, a[3] - 1.0, x + 1.5, b[1] + 1.0)
        else:
            y = (a[1] + a[3]) / 2
            box("Metal5", a[2] - 0.5, y - 1.5, b[0] + 0.5, y + 1.5)
            box("TopMetal1", a[2] - 1.0, y - 1.5, b[0] + 1.0, y + 1.5)
a = plates[0, 0]
x = a[2] + ARRAY_GAP / 2
box("TopVia1", x - 0.21, (a[1] + a[3]) / 2 - 0.21, x + 0.21, (a[1] + a[3]) / 2 + 0.21)
bottom_plate_via("vss", (a[0] + a[2]) / 2, (a[1] + a[3]) / 2, cap_stubs)

# CMFB capacitors in one line on each side of the array, mirrored
small = SIZES["xcmfb.xccp"][0] + 1.2
for left_name, right_name in zip(*CMFB_CAPS):
    k = CMFB_CAPS[0].index(left_name)
    x_right_edge = array_left - ARRAY_GAP - k * (small + ARRAY_GAP)
    for name, sign in ((left_name, 1), (right_name, -1)):
        model, (top_net, bottom_net), values = DEVICES[name]
        width, length = SIZES[name]
        x0 = sign * (x_right_edge - small)
        x1 = sign * x_right_edge
        left_edge = min(x0, x1)
        cell = pcell("cmim", {"w": f"{width}u", "l": f"{length}u"})
        target.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(left_edge + 0.6, array_bottom + 0.6)))
        middle = array_bottom + small / 2
        top_plate_island(top_net, x1 - sign * 2.0, x1 + sign * 1.5, middle, cap_stubs)
        bottom_plate_via(bottom_net, x1 - sign * 1.5, middle, cap_stubs)

# Give every net that reaches more than one channel a Metal4 trunk in the
# spine at x = 0, in pairs about it so that A and B see equal lengths
print("routing")
target = top
reach = {}
for number, (cell, stubs, height) in enumerate(rows):
    for net in {stub.net for stub in stubs + (cap_stubs if cell is rows[-1][0] else [])}:
        reach.setdefault(net, []).append(number)
shared = ordered({net for net, numbers in reach.items() if len(numbers) > 1})
trunks = {net: (k - (len(shared) - 1) / 2) * TRACK for k, net in enumerate(shared)}
spine = max(abs(x) for x in trunks.values()) + TRACK
for stub in cap_stubs:
    if abs(stub.x) < spine:
        raise SystemExit(f"a capacitor stub of {stub.net} falls in the spine")


# Give the two nets of a pair one track where their wires do not overlap,
# else neighbouring tracks, with another net between differential ones
def slots_for(stubs):
    xs = {}
    for stub in stubs:
        xs.setdefault(stub.net, []).append(stub.x)
    for net in xs:
        if net in trunks:
            xs[net].append(trunks[net])
    plain = [net for net in ordered(set(xs)) if net not in partner or partner[net] not in xs]
    slots = []
    for net in sorted(net for net in xs if net in first and partner[net] in xs):
        other = partner[net]
        if max(xs[net]) + 1.0 < min(xs[other]) or max(xs[other]) + 1.0 < min(xs[net]):
            slots.append([net, other])
        elif (net, other) in DIFFERENTIAL and plain:
            slots += [[net], [plain.pop(0)], [other]]
        else:
            slots += [[net], [other]]
    return slots + [[net] for net in plain]


# Stack the rows with their channels, then the capacitors
channels = []
y = 0.0
for cell, stubs, height in rows:
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(0, y)))
    stubs = [Stub(stub.x, stub.y + y, stub.net, stub.layer) for stub in stubs]
    if cell is rows[-1][0]:
        stubs += cap_stubs
    base = y + height + 1.5
    slots = slots_for(stubs)
    tracks = {net: base + k * TRACK for k, slot in enumerate(slots) for net in slot}
    channels.append((stubs, tracks))
    y = base + len(slots) * TRACK + ROW_SPACE + 2.0
top.insert(pya.DCellInstArray(capacitors.cell_index(), pya.DTrans(0, y)))
for stub in cap_stubs:
    stub.y += y

# Draw stubs, tracks and trunks
for stubs, tracks in channels:
    ends = {}
    for stub in stubs:
        y = tracks[stub.net]
        box(stub.layer, stub.x - WIRE / 2, min(stub.y, y) - 0.2, stub.x + WIRE / 2, max(stub.y, y) + 0.2)
        via("Via2" if stub.layer == "Metal2" else "Via3", stub.x, y)
        ends.setdefault(stub.net, []).append(stub.x)
    for net, y in tracks.items():
        xs = ends.get(net, []) + ([trunks[net]] if net in trunks else [])
        box("Metal3", min(xs) - 0.2, y - WIRE / 2, max(xs) + 0.2, y + WIRE / 2)
        if net in trunks:
            via("Via3", trunks[net], y)
for net, x in trunks.items():
    levels = [tracks[net] for stubs, tracks in channels if net in tracks]
    box("Metal4", x - WIRE / 2, min(levels) - 0.2, x + WIRE / 2, max(levels) + 0.2)

# Label every port on its first track
for port in PORTS:
    for stubs, tracks in channels:
        if port in tracks:
            xs = [stub.x for stub in stubs if stub.net == port] + ([trunks[port]] if port in trunks else [])
            x, y = min(xs), tracks[port]
            box("Metal3.pin", x - 0.2, y - WIRE / 2, x + 0.2, y + WIRE / 2)
            top.shapes(index["Metal3.pin"]).insert(pya.DText(port, x, y))
            break
    else:
        raise SystemExit(f"port {port} is not drawn")

# Write the GDS, with the PCells flattened into the top cell
top.flatten(True)
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bounds = top.dbbox()
print(f"wrote {OUTPUT}: {bounds.width():.1f} x {bounds.height():.1f} um, {bounds.width() * bounds.height():.0f} um2")

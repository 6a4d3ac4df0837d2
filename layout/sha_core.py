# sha_core layout
import os
import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "gds", "sha_core.gds")
PITCH, GAP, CORRIDOR = 0.8, 4.0, 10.0
LAYERS = dict(Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), pSD=(14, 0), NWell=(31, 0), ThickGateOx=(44, 0),
              Metal1=(8, 0), Via1=(19, 0), Metal2=(10, 0), Via2=(29, 0), Metal3=(30, 0), Via3=(49, 0),
              Metal4=(50, 0), Via4=(66, 0), Metal5=(67, 0), TopVia1=(125, 0), TopMetal1=(126, 0), Pin=(30, 2))


# Read one subcircuit
def subcircuit(name):
    text = open(os.path.join(ROOT, "netlist", name + ".spice")).read().replace("\n+", " ")
    ports, devices = [], []
    for line in text.lower().splitlines():
        words = line.split(";")[0].split()
        if words[:2] == [".subckt", name]:
            ports = words[2:]
        elif ports and words and words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            devices.append((words[0], nets[:-1], nets[-1], dict(word.split("=") for word in words if "=" in word)))
    return ports, devices


# Expand the OTA, boosters and CMFB into sha_core's nets
PORTS, instances = subcircuit("sha_core")
DEVICES = {}
for name, nets, model, values in instances:
    if model not in ("ota", "boost_n", "boost_p", "cmfb"):
        DEVICES[name] = (model, nets, values)
        continue
    ports, inner = subcircuit(model)
    for part, part_nets, part_model, part_values in inner:
        mapping = dict(zip(ports, nets))
        DEVICES[f"{name}.{part}"] = (part_model, [mapping.get(net, f"{name}_{net}") for net in part_nets], part_values)
print(f"sha_core: {len(DEVICES)} devices read from netlist/")

# Fingers that neither ng nor 10 um fingers give. The cascodes take 44,
# not 45, so that their two halves match.
FINGERS = {"xcnp": 2, "xcpp": 2, "xcnn": 2, "xcpn": 2, "xota.xcasnn": 44, "xota.xcasnp": 44, "xbn.xrefsrc": 2,
           "xbn.xsrcp": 2, "xbn.xsrcn": 2, "xbn.xtailp": 4, "xbn.xtailn": 4, "xbp.xtailp": 4, "xbp.xtailn": 4}

# Left half's nets and their mirror images
LEFT = "sta sta_b suma suma_b trkb trkb_b tap tbn bap bbn xcmfb_t1p xcmfb_b1p xcmfb_t1n xcmfb_b1n".split()
RIGHT = "stb stb_b sumb sumb_b trka trka_b tbp tan bbp ban xcmfb_t2p xcmfb_b2p xcmfb_t2n xcmfb_b2n".split()
MIRROR = dict(zip(LEFT + RIGHT, RIGHT + LEFT))

# Rows bottom up: the half's first x and devices, then the corridor and
# the axis devices on either side of it
ROWS = [
    ("bp", 0, "", CORRIDOR, "xbp.xsnkp xbp.xfolp xbp.xtailp xbp.xinsp xbp.xinrp xbp.xmdp xbp.xmop xbp.xrefsnk",
     "xbp.xsnkn xbp.xfoln xbp.xtailn xbp.xinsn xbp.xinrn xbp.xmdn xbp.xmon xbp.xreffol"),
    ("bn", 0, "", CORRIDOR, "xbn.xsrcp xbn.xfolp xbn.xtailp xbn.xinsp xbn.xinrp xbn.xmdp xbn.xmop xbn.xrefsrc",
     "xbn.xsrcn xbn.xfoln xbn.xtailn xbn.xinsn xbn.xinrn xbn.xmdn xbn.xmon xbn.xreffol"),
    ("load", 0, "", CORRIDOR, "xota.xcaspn xota.xcaspp xota.xloadp", "xota.xcaspn xota.xcaspp xota.xloadn"),
    ("casn", 0, "", CORRIDOR, "xota.xcasnn xota.xcasnp", "xota.xcasnn xota.xcasnp"),
    ("in", 0, "", CORRIDOR, "xota.xinn xota.xinp xota.xtail", "xota.xinn xota.xinp xota.xtail"),
    ("cp", -18.0, "xcmfb.xpct1p xcmfb.xpcb1p xcmfb.xpct1n xcmfb.xpcb1n "
     "xcmfb.xprt1p xcmfb.xprb1p xcmfb.xprt1n xcmfb.xprb1n", 0, "", ""),
    ("cn", -18.0, "xcmfb.xnct1p xcmfb.xncb1p xcmfb.xnct1n xcmfb.xncb1n "
     "xcmfb.xnrt1p xcmfb.xnrb1p xcmfb.xnrt1n xcmfb.xnrb1n", 0, "", ""),
    ("sum", -14.0, "xuapp xuanp xubnn xubpn xoanp xoapp xobnn xobpn", 0, "", ""),
    ("steer", -35.5, "xtapp xtanp xtbnn xtbpn", 2.0, "xcnp xcpp xsn xsp", "xcnn xcpn xsn xsp"),
]
HALF_CHANNELS = {row[0] for row in ROWS if row[2]}

# Tracks above each row, bottom up. X:net is where that clock crosses the
# axis. A's clocks lie below the middle of a band and B's above it.
SUM_BAND = ("vss X:sumb X:sumb_b X:trka X:trka_b vss suma suma_b vss trkb trkb_b vss trka_b trka vss sumb_b sumb "
            "vss X:trkb_b X:trkb X:suma_b X:suma vss")
STEER_BAND = "vss X:stb X:stb_b vss sta sta_b vss stb_b stb vss X:sta_b X:sta vss"
BANK_NETS = "vss outp vss outn vss ctl vss xcmfb_t1p xcmfb_b1p xcmfb_t1n xcmfb_b1n vss"
CHANNELS = {
    "bp": "vss vdd vbn vbp vrefp xbp_lsr xbp_lsp xbp_lsn xbp_tlp xbp_tln xbp_mirp xbp_mirn vss spp spn gpp gpn vss",
    "bn": "vss vdd vbn vbp vrefn xbn_lsr xbn_lsp xbn_lsn xbn_tlp xbn_tln xbn_mirp xbn_mirn vss snp snn gnp gnn vss",
    "cp": f"vss vdd vcm vbp {BANK_NETS} trka_b trkb_b vss",
    "cn": f"vss vcm vbp {BANK_NETS} trka trkb vss",
    "load": "vss vdd spp spn gpp gpn vss ctl vss outn vss outp vss",
    "casn": "vss snp snn gnp gnn vss outn vss outp vss",
    "in": "vss vbn xota_tail snp snn vss xn vss xp vss",
    "sum": f"vss vdd vss outn vss outp vss xn vss xp {SUM_BAND} tbn vss tap vss bbn vss bap vss",
    "steer": f"vss vdd samp samp_b vss cm cm_b vcmx vss gn vss gp {STEER_BAND} tbn vss tap vss",
}
CROSSINGS = {channel: [(net, MIRROR[net]) for net in LEFT if "X:" + net in CHANNELS[channel].split()]
             for channel in ("steer", "sum")}

# Metal4 trunks: net, x, channels, then optionally a pad's y and a ceiling
HALF_TRUNKS = [(f"xcmfb_{net}", -57.8 - 0.8 * k, "cn cp") for k, net in enumerate(["t1p", "b1p", "t1n", "b1n"])] + [
    ("vcm", -95.2, "cn cp"), ("vbp", -96.0, "bn bp cn cp"), ("vss", -96.8, " ".join(CHANNELS)),
    ("vdd", -97.6, " ".join(CHANNELS))]
TOP_TRUNKS = [("snp", -10.8, "in casn bn"), ("snn", 10.8, "in casn bn"), ("gnp", -11.6, "casn bn"),
              ("gnn", 11.6, "casn bn"), ("spp", -12.4, "load bp"), ("spn", 12.4, "load bp"), ("gpp", -13.2, "load bp"),
              ("gpn", 13.2, "load bp"), ("vbn", -14.0, "in bn bp"), ("vbn", 14.0, "in bn bp")]

layout = pya.Layout()
layout.dbu = 0.001
top, half = layout.create_cell("sha_core"), layout.create_cell("sha_core_half")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def box(cell, layer, x0, y0, x1, y1, half_width=0.0):
    cell.shapes(index[layer]).insert(pya.DBox(min(x0, x1) - half_width, min(y0, y1) - half_width,
                                              max(x0, x1) + half_width, max(y0, y1) + half_width))


def via(cell, level, x, y):
    box(cell, f"Via{level}", x, y, x, y, 0.095)


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    return pcells[key]


# Draw a transistor from x0 towards sign, mirrored when leftwards, and
# list its stubs
def transistor(cell, stubs, name, parts, x0, y0, sign):
    model, (drain, gate, source, body), values = DEVICES[name]
    width, length = float(values["w"].rstrip("u")), float(values["l"].rstrip("u"))
    count = (FINGERS.get(name) or int(values.get("ng", 0)) or max(1, round(width / 10))) // parts
    height = round(width / parts / count / 0.005) * 0.005
    device = pcell(model[-4:] + "HV", {"w": f"{height * count:.3f}u", "l": values["l"], "ng": str(count)})
    stripes = sorted({round(shape.dbbox().center().x, 3) for shape in device.each_shape(index["Metal1"])})
    right = device.dbbox_per_layer(index["Activ"]).right
    mirror = pya.DTrans.M90 if sign < 0 else pya.DTrans.R0
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(mirror, x0, y0)))

    def shape(layer, xa, ya, xb, yb):
        box(cell, layer, x0 + sign * xa, y0 + ya, x0 + sign * xb, y0 + yb)

    # Strap sources and drains
    strap = 0.3 if height < 2.5 else 0.8
    for net, chosen, level, end in ((source, stripes[0::2], 0.1 + strap / 2, -1.2),
                                    (drain, stripes[1::2], height - 0.1 - strap / 2, right + 0.8)):
        shape("Metal2", min(chosen + [end]) - 0.2, level - strap / 2, max(chosen + [end]) + 0.2, level + strap / 2)
        for x in chosen:
            shape("Metal1", x - 0.105, level - 0.145, x + 0.105, level + 0.145)
            shape("Via1", x - 0.095, level - 0.095, x + 0.095, level + 0.095)
        stubs.append((cell, x0 + sign * end, y0 + level, net, "Metal2"))

    # Join the gates
    gates = [(stripes[k] + stripes[k + 1]) / 2 for k in range(len(stripes) - 1)]
    middle = gates[len(gates) // 2]
    shape("GatPoly", gates[0] - length / 2, height + 0.18, gates[-1] + length / 2, height + 0.56)
    shape("Metal1", gates[0] - 0.15, height + 0.22, gates[-1] + 0.15, height + 0.52)
    for x in gates:
        shape("Cont", x - 0.08, height + 0.29, x + 0.08, height + 0.45)
    shape("Via1", middle - 0.095, height + 0.275, middle + 0.095, height + 0.465)
    stubs.append((cell, x0 + sign * middle, y0 + height + 0.37, gate, "Metal2"))

    # Tap the body
    shape("Activ", -0.3, -1.35, right + 0.3, -0.85)
    shape("Metal1", -2.2, -1.35, right + 0.3, -0.85)
    for k in range(int((right - 0.16) / 0.4 + 1e-6) + 1):
        shape("Cont", 0.4 * k, -1.18, 0.4 * k + 0.16, -1.02)
    shape("Via1", -2.095, -1.195, -1.905, -1.005)
    stubs.append((cell, x0 - sign * 2.0, y0 - 1.1, body, "Metal2"))
    if model.endswith("pmos"):
        shape("NWell", -0.92, -1.97, right + 0.92, height + 0.62)
    else:
        shape("pSD", -0.33, -1.38, right + 0.33, -0.82)
    return height + 0.56, right


# Draw a MIM capacitor with its top plate led out to a Metal5 island. The
# TopMetal1 arm starts 2 um inside the plate because the PCell's TopMetal1
# stops 0.3 um short of the MIM edge, and an arm from the edge left a
# notch (TM1.b, MIM.e).
def capacitor(cell, name, x0, y0, outward, island=1.5, inset=1.5):
    model, (top_net, bottom_net), values = DEVICES[name]
    size = float(values["w"].rstrip("u")) + 1.2
    cell.insert(pya.DCellInstArray(pcell("cmim", {"w": values["w"], "l": values["l"]}).cell_index(),
                                   pya.DTrans(x0 + 0.6, y0 + 0.6)))
    edge, middle = x0 + size * (outward > 0), y0 + size / 2
    x = edge + outward * island
    box(cell, "TopMetal1", edge - outward * 2.0, middle - 1.0, x + outward * 1.0, middle + 1.0)
    box(cell, "TopVia1", x, middle, x, middle, 0.21)
    box(cell, "Metal5", x, middle, x, middle, 0.5)
    via(cell, 4, x, middle)
    via(cell, 4, edge - outward * inset, middle)
    return [(cell, x, middle, top_net, "Metal4"), (cell, edge - outward * inset, middle, bottom_net, "Metal4")]


# Place the rows bottom up, each with its channel above it
print("placing rows")
CAPACITORS = {"cn": [(half, "xcmfb.xcr1p", -75.4, -1), (half, "xcmfb.xcr1n", -92.4, -1)],
              "cp": [(top, "xcmfb.xccp", -72.4, -1), (top, "xcmfb.xccn", 63.0, 1)]}
stubs, tracks = {}, {}
y = 0.0
for name, start, half_list, corridor, left, right in ROWS:
    row, heights, entries = [], [0.0], f"{half_list} {left} {right}".split()
    for cell, x, devices, sign in ((half, start, half_list, -1), (top, -corridor, left, -1), (top, corridor, right, 1)):
        for device in devices.split():
            height, width = transistor(cell, row, device, entries.count(device), x, y, sign)
            heights.append(height)
            x += sign * (width + GAP)
        if devices:
            box(cell, "ThickGateOx", x - sign * 1.0, y - 2.5, 0, y + max(heights) + 0.5)
    for cell, device, x0, outward in CAPACITORS.get(name, []):
        row += capacitor(cell, device, x0, y, outward)
        heights.append(9.4)
    base = y + max(heights) + 1.5
    for position, net in enumerate(CHANNELS[name].split()):
        tracks.setdefault((name, net), []).append(base + position * PITCH)
    stubs[name] = row
    y = base + len(CHANNELS[name].split()) * PITCH + 5.5

# Draw the left half of the capacitor array, A's and B's units on the
# diagonals. The lower unit's TopMetal1 passes over the upper one's trunk.
print("placing capacitors")
for row, names in enumerate(["dummy dummy", "dummy xcbn", "dummy xcap", "dummy dummy"]):
    for column, name in enumerate(names.split()):
        x0, y0 = -63.0 + 33.0 * column, y + 33.0 * row
        if name == "dummy":
            half.insert(pya.DCellInstArray(pcell("cmim", {"w": "25.8u", "l": "25.8u"}).cell_index(),
                                           pya.DTrans(x0 + 0.6, y0 + 0.6)))
            continue
        for cell, x, level, net, layer in capacitor(half, name, x0, y0, -1, 1.5 if row == 2 else 3.8,
                                                    2.5 if row == 2 else 1.0):
            HALF_TRUNKS.append((net, x, "steer sum" if net[0] == "t" else "sum", level))

# Bridge the dummies and tie them to vss
for row in range(3):
    box(half, "Metal5", -51.0, y + 33.0 * row + 26.5, -48.0, y + 33.0 * row + 33.5)
    box(half, "TopMetal1", -51.0, y + 33.0 * row + 26.0, -48.0, y + 33.0 * row + 34.0)
for row in (0, 3):
    for x0, x1 in ((-36.0, -30.0), (-3.0, 3.0)):
        box(half, "Metal5", x0 - 0.5, y + 33.0 * row + 12.0, x1 + 0.5, y + 33.0 * row + 15.0)
        box(half, "TopMetal1", x0 - 1.0, y + 33.0 * row + 12.0, x1 + 1.0, y + 33.0 * row + 15.0)
box(half, "TopVia1", -33.0, y + 13.5, -33.0, y + 13.5, 0.21)
via(half, 4, -49.5, y + 13.5)
stubs["steer"].append((half, -49.5, y + 13.5, "vss", "Metal4"))

# Drop each track clock to the CMFB bank from its output switch's gate
HALF_TRUNKS += [(net, x, "sum cn cp") for cell, x, start, net, layer in stubs["sum"] if net.startswith("trk")]

# Bundle the shared nets on the axis between vss shields
for k, net in enumerate("vss xp vss xn vss outp vss outn vss ctl vss".split()):
    HALF_TRUNKS.append((net, -PITCH * k, "sum in casn load cn cp", None, tracks["sum", "xp"][0]))

# Draw trunks and stubs
print("routing")
connections = []
for cell, trunks in ((half, HALF_TRUNKS), (top, TOP_TRUNKS)):
    for net, x, channels, *extra in trunks:
        end, ceiling = (extra + [None, None])[:2]
        channels = [channel for channel in channels.split() if (channel, net) in tracks]
        levels = [level for channel in channels for level in tracks[channel, net] if not ceiling or level <= ceiling]
        box(cell, "Metal4", x, min(levels + [end or levels[0]]), x, max(levels + [end or levels[0]]), 0.2)
        for level in levels:
            via(cell, 3, x, level)
        connections += [(channel, net, x, cell) for channel in channels]
for channel, row in stubs.items():
    for cell, x, start, net, layer in row:
        level = min(tracks[channel, net], key=lambda level: abs(level - start))
        box(cell, layer, x, start, x, level, 0.2)
        via(cell, 2 if layer == "Metal2" else 3, x, level)
        connections.append((channel, net, x, cell))

# Draw the tracks, the half's in its own channels. A clock of the half
# stops at its crossing band and any other net runs on to the axis.
points, labels = {}, {}
for channel, net, x, cell in connections:
    owned = channel in HALF_CHANNELS
    points.setdefault((channel, net), []).extend(
        [-abs(x)] if owned and cell is top else [x, -x] if not owned and cell is half else [x])
for (channel, net), xs in points.items():
    cell = half if channel in HALF_CHANNELS else top
    if cell is half and net in MIRROR:
        xs += [-PITCH * (2 * len(CROSSINGS[channel]) + 3)] if "X:" + net in CHANNELS[channel].split() else []
        labels.setdefault(MIRROR[net], (-min(xs), tracks[channel, net][0]))
        if max(xs) > -1.0:
            raise RuntimeError(f"{net} reaches the axis in channel {channel}")
    elif cell is half:
        xs.append(0.0)
    labels.setdefault(net, (min(xs), tracks[channel, net][0]))
    for level in tracks[channel, net]:
        box(cell, "Metal3", min(xs), level, max(xs), level, 0.2)

# Cross each clock pair over the axis. A mirrored crossing would short the
# pair, so A's clock jogs up past it and B's down as far, a group of jogs
# aside, with vss jogs around each group to give both the same neighbours.
for channel, pairs in CROSSINGS.items():
    shift = PITCH * (len(pairs) + 1)
    edge = 2 * shift + PITCH
    band = [tracks[channel, "X:" + net][0] for pair in pairs for net in pair]
    for x in (-2 * shift, -shift, 0, shift, 2 * shift):
        box(top, "Metal2", x, min(band) - PITCH, x, max(band) + PITCH, 0.2)
        for level in [level for level in tracks[channel, "vss"] if min(band) - PITCH <= level <= max(band) + PITCH]:
            via(top, 2, x, level)
    for k, (a, b) in enumerate(pairs):
        inner = PITCH * (k + 1)
        ya, yb, xa, xb = (tracks[channel, net][0] for net in (a, b, "X:" + a, "X:" + b))
        for x0, level, x1 in ((-edge, ya, -inner), (-edge, yb, -inner - shift), (inner + shift, yb, edge),
                              (inner, ya, edge), (-inner, xa, inner + shift), (-inner - shift, xb, inner)):
            box(top, "Metal3", x0, level, x1, level, 0.2)
        for x, y0, y1 in ((-inner, ya, xa), (inner + shift, xa, yb), (-inner - shift, yb, xb), (inner, xb, ya)):
            box(top, "Metal2", x, y0, x, y1, 0.2)
            via(top, 2, x, y0)
            via(top, 2, x, y1)

# Place the half and its mirror image about x = 0
top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans()))
top.insert(pya.DCellInstArray(half.cell_index(), pya.DTrans(pya.DTrans.M90, 0, 0)))

# Label every port on a track
for port in PORTS:
    x, y = labels[port]
    box(top, "Pin", x, y, x, y, 0.2)
    top.shapes(index["Pin"]).insert(pya.DText(port, x, y))

# Write the GDS with the PCells flattened into the half and the top cell
half.flatten(True)
for instance in [instance for instance in top.each_inst() if instance.cell_index != half.cell_index()]:
    instance.flatten()
for cell in [cell for cell in layout.top_cells() if cell.cell_index() != top.cell_index()]:
    cell.prune_cell()
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bounds = top.dbbox()
print(f"wrote {OUTPUT}: {bounds.width():.1f} x {bounds.height():.1f} um, {bounds.width() * bounds.height():.0f} um2")

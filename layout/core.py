import os
import pya

# DEVICE SIZES
# MOS: kind, drain, gate, source, bulk, total w (um), l (um), fingers
CORE_MOS = {
    "xnginp": ("n", "bgp", "gs", "inp", "vss", 3, 0.13, 1),
    "xpginp": ("p", "bgp", "gsb", "inp", "vdd", 6, 0.13, 1),
    "xngrefp": ("n", "bgp", "gx", "vref", "vss", 3, 0.13, 1),
    "xpgrefp": ("p", "bgp", "gxb", "vref", "vdd", 6, 0.13, 1),
    "xngssp": ("n", "tgp", "gse", "vss", "vss", 0.5, 0.13, 1),
    "xngvgp": ("n", "tgp", "gxe", "vg1p", "vss", 0.5, 0.13, 1),
    "xngrhp": ("n", "bgp", "rp", "vref", "vss", 3, 0.13, 1),
    "xpgrhp": ("p", "bgp", "rpb", "vref", "vdd", 6, 0.13, 1),
    "xngrlp": ("n", "bgp", "rn", "vss", "vss", 2, 0.13, 1),
    "xnginn": ("n", "bgn", "gs", "inn", "vss", 3, 0.13, 1),
    "xpginn": ("p", "bgn", "gsb", "inn", "vdd", 6, 0.13, 1),
    "xngrefn": ("n", "bgn", "gx", "vref", "vss", 3, 0.13, 1),
    "xpgrefn": ("p", "bgn", "gxb", "vref", "vdd", 6, 0.13, 1),
    "xngssn": ("n", "tgn", "gse", "vss", "vss", 0.5, 0.13, 1),
    "xngvgn": ("n", "tgn", "gxe", "vg1n", "vss", 0.5, 0.13, 1),
    "xngrhn": ("n", "bgn", "rn", "vref", "vss", 3, 0.13, 1),
    "xpgrhn": ("p", "bgn", "rnb", "vref", "vdd", 6, 0.13, 1),
    "xngrln": ("n", "bgn", "rp", "vss", "vss", 2, 0.13, 1),
    "xncinp": ("n", "bcp", "p2", "v2n", "vss", 3, 0.13, 1),
    "xpcinp": ("p", "bcp", "p2b", "v2n", "vdd", 6, 0.13, 1),
    "xncrefp": ("n", "bcp", "p1", "vref", "vss", 3, 0.13, 1),
    "xpcrefp": ("p", "bcp", "p1b", "vref", "vdd", 6, 0.13, 1),
    "xncssp": ("n", "tcp", "p2e", "vss", "vss", 0.5, 0.13, 1),
    "xncvgp": ("n", "tcp", "p1e", "vg1p", "vss", 0.5, 0.13, 1),
    "xncinn": ("n", "bcn", "p2", "v2p", "vss", 3, 0.13, 1),
    "xpcinn": ("p", "bcn", "p2b", "v2p", "vdd", 6, 0.13, 1),
    "xncrefn": ("n", "bcn", "p1", "vref", "vss", 3, 0.13, 1),
    "xpcrefn": ("p", "bcn", "p1b", "vref", "vdd", 6, 0.13, 1),
    "xncssn": ("n", "tcn", "p2e", "vss", "vss", 0.5, 0.13, 1),
    "xncvgn": ("n", "tcn", "p1e", "vg1n", "vss", 0.5, 0.13, 1),
    "xnainp": ("n", "bap", "p2", "v1n", "vss", 3, 0.13, 1),
    "xpainp": ("p", "bap", "p2b", "v1n", "vdd", 6, 0.13, 1),
    "xnarefp": ("n", "bap", "p1", "vref", "vss", 3, 0.13, 1),
    "xparefp": ("p", "bap", "p1b", "vref", "vdd", 6, 0.13, 1),
    "xnavgp": ("n", "tap", "p2e", "vg2p", "vss", 0.5, 0.13, 1),
    "xnassp": ("n", "tap", "p1e", "vss", "vss", 0.5, 0.13, 1),
    "xnainn": ("n", "ban", "p2", "v1p", "vss", 3, 0.13, 1),
    "xpainn": ("p", "ban", "p2b", "v1p", "vdd", 6, 0.13, 1),
    "xnarefn": ("n", "ban", "p1", "vref", "vss", 3, 0.13, 1),
    "xparefn": ("p", "ban", "p1b", "vref", "vdd", 6, 0.13, 1),
    "xnavgn": ("n", "tan", "p2e", "vg2n", "vss", 0.5, 0.13, 1),
    "xnassn": ("n", "tan", "p1e", "vss", "vss", 0.5, 0.13, 1),
    "xnfinp": ("n", "bfp", "p2", "v2n", "vss", 3, 0.13, 1),
    "xpfinp": ("p", "bfp", "p2b", "v2n", "vdd", 6, 0.13, 1),
    "xnfrefp": ("n", "bfp", "p1", "vref", "vss", 3, 0.13, 1),
    "xpfrefp": ("p", "bfp", "p1b", "vref", "vdd", 6, 0.13, 1),
    "xnfvgp": ("n", "tfp", "p2e", "vg2p", "vss", 0.5, 0.13, 1),
    "xnfssp": ("n", "tfp", "p1e", "vss", "vss", 0.5, 0.13, 1),
    "xnfinn": ("n", "bfn", "p2", "v2p", "vss", 3, 0.13, 1),
    "xpfinn": ("p", "bfn", "p2b", "v2p", "vdd", 6, 0.13, 1),
    "xnfrefn": ("n", "bfn", "p1", "vref", "vss", 3, 0.13, 1),
    "xpfrefn": ("p", "bfn", "p1b", "vref", "vdd", 6, 0.13, 1),
    "xnfvgn": ("n", "tfn", "p2e", "vg2n", "vss", 0.5, 0.13, 1),
    "xnfssn": ("n", "tfn", "p1e", "vss", "vss", 0.5, 0.13, 1),
    "xnr1p": ("n", "vg1p", "rst", "vss", "vss", 0.5, 0.13, 1),
    "xnr2p": ("n", "vg2p", "rst", "vss", "vss", 0.5, 0.13, 1),
    "xnr1n": ("n", "vg1n", "rst", "vss", "vss", 0.5, 0.13, 1),
    "xnr2n": ("n", "vg2n", "rst", "vss", "vss", 0.5, 0.13, 1),
    "xnrv1": ("n", "v1p", "rst", "v1n", "vss", 1, 0.13, 1),
    "xprv1": ("p", "v1p", "rstb", "v1n", "vdd", 2, 0.13, 1),
    "xnrv2": ("n", "v2p", "rst", "v2n", "vss", 1, 0.13, 1),
    "xprv2": ("p", "v2p", "rstb", "v2n", "vdd", 2, 0.13, 1),
}

OTA_MOS = {
    "xmref": ("p", "ib", "ib", "vdd", "vdd", 5, 1, 1),
    "xmbn": ("p", "vbn", "ib", "vdd", "vdd", 5, 1, 1),
    "xmdn": ("n", "vbn", "vbn", "vss", "vss", 4.8, 4, 1),
    "xmbf": ("p", "vfr", "ib", "vdd", "vdd", 2.5, 1, 1),
    "xmfr": ("n", "vfm", "vbn", "vss", "vss", 3.6, 4, 1),
    "xmbp": ("n", "vpc", "vbn", "vss", "vss", 4.8, 4, 1),
    "xmdp": ("p", "vpc", "vpc", "vpr", "vdd", 5, 1, 1),
    "xmtail": ("p", "tail", "ib", "vdd", "vdd", 50, 1, 10),
    "xmin1": ("p", "foldn", "inp", "tail", "vdd", 48, 1, 12),
    "xmin2": ("p", "foldp", "inn", "tail", "vdd", 48, 1, 12),
    "xmsn1": ("n", "foldn", "vbn", "vss", "vss", 22.4, 4, 8),
    "xmsn2": ("n", "foldn", "cmc", "vss", "vss", 11.2, 4, 4),
    "xmsp1": ("n", "foldp", "vbn", "vss", "vss", 22.4, 4, 8),
    "xmsp2": ("n", "foldp", "cmc", "vss", "vss", 11.2, 4, 4),
    "xmcn": ("n", "outn", "gatn", "foldn", "vss", 5, 1, 1),
    "xmcp": ("n", "outp", "gatp", "foldp", "vss", 5, 1, 1),
    "xmtn": ("p", "srcn", "ib", "vdd", "vdd", 10, 1, 2),
    "xmtp": ("p", "srcp", "ib", "vdd", "vdd", 10, 1, 2),
    "xmpn": ("p", "outn", "vpc", "srcn", "vdd", 10, 1, 2),
    "xmpp": ("p", "outp", "vpc", "srcp", "vdd", 10, 1, 2),
    "xmbtn": ("p", "boostn", "ib", "vdd", "vdd", 2.5, 1, 1),
    "xmbin1": ("p", "gatn", "foldn", "boostn", "vdd", 3, 1, 1),
    "xmbin2": ("p", "mirn", "vfr", "boostn", "vdd", 3, 1, 1),
    "xmbld1": ("n", "mirn", "mirn", "vss", "vss", 2, 1, 1),
    "xmbld2": ("n", "gatn", "mirn", "vss", "vss", 2, 1, 1),
    "xmbtp": ("p", "boostp", "ib", "vdd", "vdd", 2.5, 1, 1),
    "xmbip1": ("p", "gatp", "foldp", "boostp", "vdd", 3, 1, 1),
    "xmbip2": ("p", "mirp", "vfr", "boostp", "vdd", 3, 1, 1),
    "xmblp1": ("n", "mirp", "mirp", "vss", "vss", 2, 1, 1),
    "xmblp2": ("n", "gatp", "mirp", "vss", "vss", 2, 1, 1),
    "xsrop1": ("n", "refop", "pha", "vref", "vss", 0.5, 0.13, 1),
    "xsrop2": ("p", "refop", "phab", "vref", "vdd", 1, 0.13, 1),
    "xsrop3": ("n", "refop", "phb", "outp", "vss", 0.5, 0.13, 1),
    "xsrop4": ("p", "refop", "phbb", "outp", "vdd", 1, 0.13, 1),
    "xsron1": ("n", "refon", "pha", "vref", "vss", 0.5, 0.13, 1),
    "xsron2": ("p", "refon", "phab", "vref", "vdd", 1, 0.13, 1),
    "xsron3": ("n", "refon", "phb", "outn", "vss", 0.5, 0.13, 1),
    "xsron4": ("p", "refon", "phbb", "outn", "vdd", 1, 0.13, 1),
    "xsrcp1": ("n", "refcp", "pha", "vbn", "vss", 0.5, 0.13, 1),
    "xsrcp2": ("n", "refcp", "phb", "cmc", "vss", 0.5, 0.13, 1),
    "xsrcn1": ("n", "refcn", "pha", "vbn", "vss", 0.5, 0.13, 1),
    "xsrcn2": ("n", "refcn", "phb", "cmc", "vss", 0.5, 0.13, 1),
}

UNIT = 8.2                # 100 fF cap_cmim side

# cap_cmim: top plate (PLUS), bottom plate, side (um)
OTA_CAPS = {
    "xcbn": ("gatn", "vss", UNIT),
    "xcbp": ("gatp", "vss", UNIT),
    "xcsp": ("cmc", "outp", UNIT),
    "xcsn": ("cmc", "outn", UNIT),
    "xcrp1": ("refcp", "refop", UNIT),
    "xcrp2": ("refcp", "refop", UNIT),
    "xcrn1": ("refcn", "refon", UNIT),
    "xcrn2": ("refcn", "refon", UNIT),
}

# resistors: PCell, ends, w, l (um)
OTA_RES = {
    "xrf": ("rppd", "vfr", "vfm", 0.5, 210),
    "xrp": ("rhigh", "vdd", "vpr", 0.5, 31),
}

OTA_PORTS = ["inp", "inn", "outp", "outn", "vdd", "vss", "ib", "vref", "pha", "phab", "phb", "phbb", "rst"]
OTAS = {
    "xota1": ["vg1p", "vg1n", "v1p", "v1n", "vdd", "vss", "ib1", "vref", "p1", "p1b", "p2", "p2b", "rst"],
    "xota2": ["vg2p", "vg2n", "v2p", "v2n", "vdd", "vss", "ib2", "vref", "p2", "p2b", "p1", "p1b", "rst"],
}

CORE_PORTS = ["inp", "inn", "v1p", "v1n", "v2p", "v2n", "vref", "ib1", "ib2",
              "p1", "p1b", "p1e", "p2", "p2b", "p2e", "gs", "gsb", "gse", "gx", "gxb", "gxe",
              "rp", "rpb", "rn", "rnb", "rst", "rstb", "vdd", "vss"]

VREF_CAP = 26             # 1 pF decoupling
ARRAY_ROWS, ARRAY_COLS = 8, 10
# units a side, top plate and bottom plate nets for the p side; the n side swaps p and n
ARRAY = {
    "D": (30, "vg1p", "v1n"),
    "B": (32, "vg2p", "v2n"),
    "G": (4, "tgp", "bgp"),
    "C": (4, "tcp", "bcp"),
    "A": (4, "tap", "bap"),
    "F": (6, "tfp", "bfp"),
}

# PLACEMENT
# A row lists (device, fingers of this piece); pieces of one device are wired in parallel.
PAIR_ROW = [("xmtail", 5)] + [("xmin1", 2), ("xmin2", 2), ("xmin2", 2), ("xmin1", 2)] * 3 + [("xmtail", 5)]
SINK_ROW = [(name, 2) for name in ["xmsn1", "xmsp1", "xmsn2", "xmsp2", "xmsn1", "xmsp1",
                                   "xmsp1", "xmsn1", "xmsp2", "xmsn2", "xmsp1", "xmsn1"]]
OTA_PMOS_ROW = [(name, OTA_MOS[name][7]) for name in
                ["xmref", "xmbn", "xmbf", "xmdp", "xmtn", "xmpn", "xmpp", "xmtp", "xmbtn", "xmbin1",
                 "xmbin2", "xmbtp", "xmbip1", "xmbip2", "xsrop2", "xsrop4", "xsron2", "xsron4"]]
OTA_NMOS_ROW = [(name, OTA_MOS[name][7]) for name in
                ["xmdn", "xmfr", "xmbp", "xmcn", "xmcp", "xmbld1", "xmbld2", "xmblp1", "xmblp2", "xsrop1",
                 "xsrop3", "xsron1", "xsron3", "xsrcp1", "xsrcp2", "xsrcn1", "xsrcn2"]]
# Taps flank the output reset switches. Each switch has one output on each side, and without a
# tap between them V1 and V2 would run side by side on one half only.
CORE_NMOS_ROW = [(name, 1) for name, dev in CORE_MOS.items() if dev[0] == "n"]
CORE_PMOS_ROW = [(name, 1) for name, dev in CORE_MOS.items() if dev[0] == "p"]
CORE_NMOS_ROW.insert(CORE_NMOS_ROW.index(("xnrv2", 1)), ("tap", 0))
CORE_PMOS_ROW.insert(CORE_PMOS_ROW.index(("xprv2", 1)), ("tap", 0))
CORE_PMOS_ROW.insert(CORE_PMOS_ROW.index(("xprv1", 1)), ("tap", 0))

# DRAWING RULES USED
TRACK_PITCH = 0.8
TRACK_WIDTH = 0.3
STRAP_WIDTH = 0.24
DEVICE_GAP = 0.6
GRID = 0.005
TAP_SPACING = 15.0        # latch-up: every active within 20 um of a tap

# Every virtual ground and top plate runs between two vss tracks, and every other net runs beside
# its twin, the pair flanked by vss. Both halves then see the same neighbours, and the p and n
# tracks of a pair are drawn to the same length.
QUIET = ["vg1p", "vg1n", "vg2p", "vg2n", "tgp", "tgn", "tcp", "tcn", "tap", "tan", "tfp", "tfn"]
TWINS = {"rpb": "rnb", "rnb": "rpb"}


def twin(net, present):
    other = TWINS.get(net, net[:-1] + {"p": "n", "n": "p"}.get(net[-1], net[-1]))
    return other if other != net and other in present else None


def shielded(nets):
    """Order nets across a channel or corridor, with vss wherever a shield is due."""
    nets = [net for net in nets if net != "vss"]
    quiet, pairs, loose, seen = [], [], [], set()
    for net in nets:
        if net in seen:
            continue
        other = twin(net, nets)
        group = sorted([net, other], key=lambda name: name == "rnb" or name.endswith("n")) if other else [net]
        seen.update(group)
        if net in QUIET or other in QUIET:
            quiet += group
        elif other or twin(net, design_nets):
            pairs.append(group)
        else:
            loose.append(net)
    order = ["vss"]
    for net in quiet:
        order += [net, "vss"]
    for group in pairs:
        order += group + ["vss"]
    if loose:
        order += loose + ["vss"]
    return order


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout", "core.gds")

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("core")


def layer(number, datatype=0):
    return layout.layer(number, datatype)


L = {
    "Activ": layer(1), "GatPoly": layer(5), "Cont": layer(6), "Metal1": layer(8),
    "Via1": layer(19), "Metal2": layer(10), "Via2": layer(29), "Metal3": layer(30),
    "Via3": layer(49), "Metal4": layer(50), "Via4": layer(66), "Metal5": layer(67),
    "TopVia1": layer(125), "TopMetal1": layer(126), "NWell": layer(31),
    "Metal4.pin": layer(50, 2), "Metal4.text": layer(50, 25),
}


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x1, y1, x2, y2):
    top.shapes(L[name]).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def square(name, x, y, half):
    rect(name, x - half, y - half, x + half, y + half)


def via(name, x, y):
    square(name, x, y, 0.095 if name != "TopVia1" else 0.21)


variants = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in variants:
        cell = layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            raise RuntimeError("PCell %s %s not created" % (name, params))
        variants[key] = cell
    return variants[key]


def boxes(cell, name):
    found = set()
    for shape in cell.shapes(L[name]).each():
        if shape.is_box():
            found.add((shape.dbox.left, shape.dbox.bottom, shape.dbox.right, shape.dbox.top))
    return sorted(found)


def micron(value):
    return "%gu" % value


# ROWS
class Row:
    """Devices in a line, with a track channel below (gates, caps) and above (drains, sources)."""

    def __init__(self, kind):
        self.kind = kind
        self.items = []
        self.pins = []            # (net, x, y, side, strap layer)
        self.taps = []

    def nets(self, side):
        found = []
        for pin in self.pins:
            if pin[3] == side and pin[0] not in found:
                found.append(pin[0])
        return shielded(found) if found else []


def mos_piece(row, kind, nets, w, l, fingers, x, y):
    cell = pcell("nmos" if kind == "n" else "pmos", w=micron(w), l=micron(l), ng=fingers)
    bbox = cell.dbbox()
    origin = x - bbox.left
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(origin, y)))
    width = w / fingers
    drain, gate, source = nets

    columns = sorted({(b[0], b[2]) for b in boxes(cell, "Metal1")})
    for index, (left, right) in enumerate(columns):
        xc = origin + (left + right) / 2
        yv = y + width - 0.2
        square("Metal1", xc, yv, 0.145)
        via("Via1", xc, yv)
        row.pins.append((drain if index % 2 == 0 else source, xc, yv, "up", "Metal2"))

    polys = sorted({(b[0], b[2]) for b in boxes(cell, "GatPoly")})
    xc = origin + (polys[0][0] + polys[-1][1]) / 2
    bar_left = min(origin + polys[0][0], xc - 0.16)
    bar_right = max(origin + polys[-1][1], xc + 0.16)
    for left, right in polys:
        rect("GatPoly", origin + left, y - 0.3, origin + right, y - 0.18)
    rect("GatPoly", bar_left, y - 0.62, bar_right, y - 0.3)
    square("Cont", xc, y - 0.46, 0.08)
    rect("Metal1", xc - 0.16, y - 0.61, xc + 0.16, y - 0.31)
    via("Via1", xc, y - 0.46)
    row.pins.append((gate, xc, y - 0.46, "down", "Metal2"))
    return bbox.width()


def tap_piece(row, kind, net, x, y):
    cell = pcell("ptap1" if kind == "n" else "ntap1", w="1u", l="1u")
    bbox = cell.dbbox()
    origin = x - bbox.left
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(origin, y)))
    row.taps.append(origin)
    via("Via1", origin + 0.5, y + 0.5)
    row.pins.append((net, origin + 0.5, y + 0.5, "up", "Metal2"))
    return bbox.width()


def mos_row(kind, table, order, rename, y):
    row = Row(kind)
    pieces = {}
    height = max(table[name][5] / table[name][7] for name, _ in order if name != "tap")
    # The n-tap sits mid-row so that its buried layer lies wholly inside the one the deck derives from NWell.
    tap_y = y if kind == "n" else snap(y + (height - 1.0) / 2)
    x = 0.0 if kind == "n" else 1.5
    bulk = "vss" if kind == "n" else "vdd"
    x += tap_piece(row, kind, rename(bulk), x, tap_y) + DEVICE_GAP
    for name, fingers in order:
        if name == "tap":
            x += tap_piece(row, kind, rename(bulk), x, tap_y) + DEVICE_GAP
            continue
        dev_kind, drain, gate, source, _, w, l, total = table[name]
        assert dev_kind == kind, name
        if x - row.taps[-1] > TAP_SPACING:
            x += tap_piece(row, kind, rename(bulk), x, tap_y) + DEVICE_GAP
        pieces[name] = pieces.get(name, 0) + fingers
        nets = (rename(drain), rename(gate), rename(source))
        x += mos_piece(row, kind, nets, w * fingers / total, l, fingers, x, y) + DEVICE_GAP
    x += tap_piece(row, kind, rename(bulk), x, tap_y)
    for name, fingers in pieces.items():
        assert fingers == table[name][7], "%s: %d of %d fingers placed" % (name, fingers, table[name][7])
    row.height = height
    if kind == "p":
        x += 1.5
        rect("NWell", 0, y - 0.31, x, y + height + 0.31)
    row.width = x
    return row


def cap_piece(row, plus, minus, side, x, y):
    cell = pcell("cmim", w=micron(side), l=micron(side))
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x + 0.6, y)))
    x0 = x + 0.6
    # The top plate leaves the MIM on TopMetal1 and comes down through TopVia1 beside the bottom plate.
    rect("TopMetal1", x0 + 0.5, y - 2.05, x0 + 2.14, y + 1.0)
    rect("Metal5", x0 + 0.82, y - 1.9, x0 + 1.82, y - 0.9)
    via("TopVia1", x0 + 1.32, y - 1.4)
    via("Via4", x0 + 1.32, y - 1.4)
    square("Metal4", x0 + 1.32, y - 1.4, 0.15)
    row.pins.append((plus, x0 + 1.32, y - 1.4, "down", "Metal4"))
    via("Via4", x0 + side - 0.7, y - 0.3)
    square("Metal4", x0 + side - 0.7, y - 0.3, 0.15)
    row.pins.append((minus, x0 + side - 0.7, y - 0.3, "down", "Metal4"))
    return side + 1.8


def cap_row(caps, y, pitch=None):
    row = Row("cap")
    x = 0.0
    for plus, minus, side in caps:
        step = cap_piece(row, plus, minus, side, x, y)
        x += pitch if pitch else step
    row.height = max(side for _, _, side in caps) + 0.6
    row.width = x
    return row


def res_row(table, rename, y):
    row = Row("res")
    x = 0.0
    for name, (kind, end1, end2, w, l) in table.items():
        cell = pcell(kind, w=micron(w), l=micron(l), b=0)
        turned = pya.DTrans(pya.DTrans.R90) * cell.dbbox()
        trans = pya.DTrans(pya.DTrans.R90, pya.DVector(x + 0.2 - turned.left, y + 0.2 - turned.bottom))
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        pads = [trans * pya.DBox(*b) for b in boxes(cell, "Metal1")]
        pads.sort(key=lambda box: box.center().x)
        for net, pad in zip((rename(end2), rename(end1)), pads):
            centre = pad.center()
            via("Via1", centre.x, centre.y)
            row.pins.append((net, centre.x, centre.y, "up", "Metal2"))
        x += turned.width() + 2.0
    row.height = 0.9
    row.width = x
    return row


# COMMON-CENTROID ARRAY
def centroid_grid(rows, cols, counts):
    """Point-symmetric assignment: every unit has its mirror about the array centre in the same group."""
    centre = ((rows - 1) / 2, (cols - 1) / 2)
    places = sorted(((r, c) for r in range(rows) for c in range(cols)),
                    key=lambda p: ((p[0] - centre[0]) ** 2 + (p[1] - centre[1]) ** 2, p))
    pairs, seen = [], set()
    for place in places:
        if place in seen:
            continue
        mirror = (rows - 1 - place[0], cols - 1 - place[1])
        seen.update({place, mirror})
        pairs.append((place, mirror))
    need = {group: count // 2 for group, count in counts.items()}
    total = sum(need.values())
    assert total == len(pairs), "array holds %d pairs, groups need %d" % (len(pairs), total)
    done = dict.fromkeys(need, 0)
    grid = {}
    for index, (place, mirror) in enumerate(pairs):
        group = max(need, key=lambda g: ((index + 1) * need[g] / total - done[g], need[g]))
        done[group] += 1
        grid[place] = grid[mirror] = group
    return grid


def side_nets(group, side):
    _, plus, minus = ARRAY[group]
    if side == "n":
        swap = {"p": "n", "n": "p"}
        plus = plus[:-1] + swap[plus[-1]]
        minus = minus[:-1] + swap[minus[-1]]
    return plus, minus


grid_p = centroid_grid(ARRAY_ROWS, ARRAY_COLS, {g: v[0] for g, v in ARRAY.items()})
grid_n = centroid_grid(ARRAY_ROWS, ARRAY_COLS, {g: v[0] for g, v in ARRAY.items()})


def array_caps(row_index):
    """One row of both arrays with their dummy ring; dummies have both plates on vss."""
    caps = []
    for side, grid in (("p", grid_p), ("n", grid_n)):
        for col in range(ARRAY_COLS + 2):
            r, c = row_index - 1, col - 1
            if (r, c) in grid:
                plus, minus = side_nets(grid[(r, c)], side)
            else:
                plus, minus = "vss", "vss"
            caps.append((plus, minus, UNIT))
    return caps


# FLOOR PLAN
def ota_rename(instance):
    mapping = dict(zip(OTA_PORTS, OTAS[instance]))
    return lambda net: mapping.get(net, "%s_%s" % (instance, net))


def core_rename(net):
    return net


design_nets = {net for dev in CORE_MOS.values() for net in dev[1:4]}
design_nets.update(net for group in ARRAY for side in "pn" for net in side_nets(group, side))
for instance in OTAS:
    rename = ota_rename(instance)
    design_nets.update(rename(net) for dev in OTA_MOS.values() for net in dev[1:4])
    design_nets.update(rename(net) for dev in OTA_CAPS.values() for net in dev[:2])
    design_nets.update(rename(net) for dev in OTA_RES.values() for net in dev[1:3])

builders = []                 # (group, row builder)
for index in range(ARRAY_ROWS + 2):
    builders.append(("core", lambda y, index=index: cap_row(array_caps(index), y, pitch=UNIT + 1.8)))
builders.append(("core", lambda y: cap_row([("vref", "vss", VREF_CAP)], y)))
builders.append(("core", lambda y: mos_row("n", CORE_MOS, CORE_NMOS_ROW, core_rename, y)))
builders.append(("core", lambda y: mos_row("p", CORE_MOS, CORE_PMOS_ROW, core_rename, y)))
for instance in OTAS:
    rename = ota_rename(instance)
    builders += [
        (instance, lambda y, r=rename: cap_row([(r(p), r(m), s) for p, m, s in OTA_CAPS.values()], y)),
        (instance, lambda y, r=rename: res_row(OTA_RES, r, y)),
        (instance, lambda y, r=rename: mos_row("n", OTA_MOS, SINK_ROW, r, y)),
        (instance, lambda y, r=rename: mos_row("n", OTA_MOS, OTA_NMOS_ROW, r, y)),
        (instance, lambda y, r=rename: mos_row("p", OTA_MOS, OTA_PMOS_ROW, r, y)),
        (instance, lambda y, r=rename: mos_row("p", OTA_MOS, PAIR_ROW, r, y)),
    ]

# Each row is drawn once at a trial height to learn its channel nets, then cleared and drawn in place.
CLEARANCE = {"n": 0.9, "p": 0.9, "cap": 2.6, "res": 0.9}
rows = []
y = 0.0
for group, build in builders:
    trial = layout.create_cell("trial")
    saved, top = top, trial
    probe = build(0.0)
    top = saved
    layout.delete_cell(trial.cell_index())
    below, above = len(probe.nets("down")), len(probe.nets("up"))
    base = y + 0.6 + max(below - 1, 0) * TRACK_PITCH + CLEARANCE[probe.kind]
    row = build(base)
    row.base = base
    row.group = group
    row.below = [base - CLEARANCE[row.kind] - i * TRACK_PITCH for i in range(below)]
    first_up = base + row.height + 0.9
    row.above = [first_up + i * TRACK_PITCH for i in range(above)]
    rows.append(row)
    y = (row.above[-1] if above else base + row.height) + 0.6 + 0.4

# TRACKS AND TRUNKS
channels = {}
for index, row in enumerate(rows):
    for side, ys in (("down", row.below), ("up", row.above)):
        for net, track_y in zip(row.nets(side), ys):
            channels.setdefault(net, []).append((index, side, track_y))

# Nets inside one OTA get their trunks beside that OTA, which keeps the fold and booster nodes short.
def home(net):
    groups = {rows[index].group for index, _, _ in channels[net]}
    return groups.pop() if len(groups) == 1 and net not in CORE_PORTS else "core"


def reach(net):
    ys = [track_y for name in (net, twin(net, channels)) if name for _, _, track_y in channels[name]]
    return min(ys), max(ys)


trunk_nets = sorted(net for net, found in channels.items()
                    if net != "vss" and (len(found) > 1 or net in CORE_PORTS))
# The core corridor starts past every OTA corridor, because a long resistor can make an OTA row
# the widest one. Its shields run the full height, so that every vss track lands on one.
all_ys = [track_y for found in channels.values() for _, _, track_y in found]
trunk_x = {}
shields = []                  # x, lowest and highest y of each vss trunk
corridor_end = 0.0
for group in list(OTAS) + ["core"]:
    members = [net for net in trunk_nets if home(net) == group]
    widths = [row.width for row in rows if group == "core" or row.group == group]
    corridor = max(widths) + 2.0
    if group == "core":
        corridor = max(corridor, corridor_end + 2.0)
        low, high = min(all_ys) - 0.4, max(all_ys) + 0.4
    else:
        low = min(reach(net)[0] for net in members) - 2.0
        high = max(reach(net)[1] for net in members) + 2.0
    order = shielded(members)
    for i, net in enumerate(order):
        x = corridor + i * TRACK_PITCH
        if net == "vss":
            shields.append((x, low, high))
        else:
            trunk_x[net] = x
    if group == "core":
        trunk_x["vss"] = corridor
    corridor_end = max(corridor_end, corridor + len(order) * TRACK_PITCH)
guard_end = max(x for x, _, _ in shields)

for index, row in enumerate(rows):
    for side, ys in (("down", row.below), ("up", row.above)):
        order = row.nets(side)
        if not order:
            continue
        track = {net: track_y for net, track_y in zip(order, ys) if net != "vss"}
        guards = [track_y for net, track_y in zip(order, ys) if net == "vss"]
        spans = {}
        edge = None
        for net, x, yp, pin_side, strap in row.pins:
            if pin_side != side:
                continue
            ty = guards[0] if net == "vss" else track[net]
            half = STRAP_WIDTH / 2 if strap == "Metal2" else 0.15
            low, high = min(yp, ty) - 0.15, max(yp, ty) + 0.15
            rect(strap, x - half, low, x + half, high)
            via("Via2" if strap == "Metal2" else "Via3", x, ty)
            edge = x if edge is None else min(edge, x)
            if net != "vss":
                left, right = spans.get(net, (x, x))
                spans[net] = (min(left, x), max(right, x))

        # Twins are drawn over the union of their spans, so each pair has the same length.
        for net, (left, right) in list(spans.items()):
            other = twin(net, spans)
            if other:
                spans[net] = (min(left, spans[other][0]), max(right, spans[other][1]))
        for net, (left, right) in spans.items():
            if net in trunk_x:
                right = trunk_x[net]
                via("Via3", right, track[net])
            rect("Metal3", left - 0.15, track[net] - TRACK_WIDTH / 2, right + 0.15, track[net] + TRACK_WIDTH / 2)

        # vss guard tracks
        for track_y in guards:
            rect("Metal3", edge - 0.15, track_y - TRACK_WIDTH / 2, guard_end + 0.15, track_y + TRACK_WIDTH / 2)
            for x, low, high in shields:
                if low <= track_y <= high:
                    via("Via3", x, track_y)

for net, x in trunk_x.items():
    if net != "vss":
        low, high = reach(net)
        rect("Metal4", x - 0.15, low - 0.4, x + 0.15, high + 0.4)
for x, low, high in shields:
    rect("Metal4", x - 0.15, low, x + 0.15, high)

# PORT LABELS
for net in CORE_PORTS:
    x = trunk_x[net]
    ys = [track_y for _, _, track_y in channels[net]] if net != "vss" else [min(all_ys), max(all_ys)]
    y_mid = snap((min(ys) + max(ys)) / 2)
    rect("Metal4.pin", x - 0.15, y_mid - 0.15, x + 0.15, y_mid + 0.15)
    top.shapes(L["Metal4.text"]).insert(pya.DText(net, pya.DTrans(x, y_mid)))
    top.shapes(L["Metal4.pin"]).insert(pya.DText(net, pya.DTrans(x, y_mid)))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
print("core: %.1f x %.1f um, %d rows, %d trunks -> %s" % (
    top.dbbox().width(), top.dbbox().height(), len(rows), len(trunk_nets), OUT))

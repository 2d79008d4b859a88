# Core cell layouts
import os
import sys

import gdstk
import numpy

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")

LAYER = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0), "v3": (49, 0),
    "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0),
}
LABEL = (50, 25)

# Routing pitches (um)
TRACK = 0.6
WIRE = 0.3
STRAP = 0.26
CUT = 0.19

# Largest distance from any part of an active area to its well or substrate tie (LU.a, LU.b)
LATCHUP_REACH = 20.0


def snap(value):
    return round(value / 0.005) * 0.005


# Kit devices
kit = pya.Layout()
kit.dbu = 0.001
devices = {}


def device(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key in devices:
        return devices[key]
    pcell = kit.create_cell(name, "SG13_dev", dict(params))
    cell = gdstk.Cell(f"{name}_{len(devices)}")
    shapes = {}
    for index in kit.layer_indexes():
        info = kit.get_info(index)
        for polygon in pya.Region(pcell.begin_shapes_rec(index)).each():
            points = [(p.x * kit.dbu, p.y * kit.dbu) for p in polygon.resolved_holes().each_point_hull()]
            cell.add(gdstk.Polygon(points, layer=info.layer, datatype=info.datatype))
            shapes.setdefault((info.layer, info.datatype), []).append(polygon.bbox())
    devices[key] = (cell, shapes)
    return devices[key]


class Block:
    def __init__(self, name, ports, rank=None, shield="vssa"):
        self.name = name
        self.ports = ports
        self.rank = rank or (lambda net: 0)
        self.shield = shield
        self.cell = gdstk.Cell(name)
        self.tracks = {}
        self.spine = {}
        self.x_start = 0.0

    def box(self, layer, x0, y0, x1, y1):
        layer, datatype = LAYER[layer]
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer, datatype=datatype))

    def place(self, kind, x, y, **params):
        cell, shapes = device(kind, **params)
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y))))
        return shapes

    def cut(self, layer, x, y, size=CUT):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # Draw a vertical stub from y0 up to the track of net, with the via onto it
    def stub(self, metal, via, x, y0, net, channel):
        y = channel[net]
        self.box(metal, x - STRAP / 2, y0, x + STRAP / 2, y + WIRE / 2 + 0.05)
        self.cut(via, x, y)
        self.tracks[net].append((y, x))

    # Reserve one M3 track a net in a channel above y, sorted by rank, a shield between ranks
    def channel(self, y, nets, end):
        ordered = []
        for net in sorted(nets, key=self.rank):
            if ordered and self.rank(net) != self.rank(ordered[-1]) and self.shield not in (net, ordered[-1]):
                ordered.append(self.shield)
            ordered.append(net)
        nets = ordered
        channel = {}
        for number, net in enumerate(nets):
            if net == self.shield:
                self.tracks.setdefault(net, []).append((y + TRACK * (number + 0.5), end))
            channel[net] = y + TRACK * (number + 0.5)
            self.tracks.setdefault(net, [])
        return channel, y + TRACK * len(nets)

    # Draw the tracks and the M4 spine that joins each net's tracks
    def finish(self):
        nets = sorted(self.tracks, key=lambda net: (self.rank(net), net not in self.ports, net))
        for number, net in enumerate(nets):
            self.spine[net] = self.x_start - 2.0 - TRACK * number
        for net in nets:
            x = self.spine[net]
            rows = {}
            for y, xs in self.tracks[net]:
                rows.setdefault(y, []).append(xs)
            if not rows:
                continue
            for y, xs in rows.items():
                self.box("m3", x - 0.2, y - WIRE / 2, max(xs) + STRAP / 2 + 0.05, y + WIRE / 2)
                self.cut("v3", x, y)
            top = max(rows)
            self.box("m4", x - WIRE / 2, min(rows) - WIRE / 2 - 0.05, x + WIRE / 2, top + WIRE / 2 + 1.0)
            if net in self.ports:
                self.cell.add(gdstk.Label(net, (snap(x), snap(top + 0.8)), layer=LABEL[0], texttype=LABEL[1]))


# Transistor rows: units side by side, source and drain strips alternating from the left
def mos_row(block, y, kind, units, well=None):
    pmos = kind == "pmosHV"
    x = block.x_start + 3.0
    finger_top = max(unit["w"] / unit["ng"] for unit in units)
    # A substrate tie 1 um above an NMOS row reaches fingers up to 19 um wide (LU.b: 20 um from each part
    # of N+ active). Fingers over 18 um, 1 um kept, get a second tie below, the row raised 1 um to hold it.
    tie_below = not pmos and finger_top + 1.0 > LATCHUP_REACH - 1.0
    if tie_below:
        y += 1.0
    pins = []
    left = x
    for unit in units:
        width = unit["w"] / unit["ng"]
        shapes = block.place(kind, x, y, w=f"{unit['w']:.3f}u", l=f"{unit['l']:.3f}u", ng=unit["ng"])
        strips = sorted((b.center().x * kit.dbu for b in shapes[LAYER["m1"]] if b.width() == 160))
        fingers = sorted(((b.left * kit.dbu, b.right * kit.dbu) for b in shapes[LAYER["poly"]]))
        source, drain, gate = unit["nets"]

        # widen the contact strips and drop them onto Metal2
        for number, strip in enumerate(strips):
            center = x + strip
            block.box("m1", center - STRAP / 2, y, center + STRAP / 2, y + width)
            for via_y in numpy.arange(y + 0.2, y + width - 0.15, 0.41):
                block.cut("v1", center, via_y)
            pins.append((center, y + 0.05, drain if number % 2 else source))

        # join the gate fingers above the active area
        gate_x = x + strips[-1] + 0.5
        block.box("poly", x + fingers[0][0], y + width + 0.12, x + fingers[-1][1], y + width + 0.56)
        for first, last in fingers:
            block.box("poly", x + first, y + width, x + last, y + width + 0.2)
            block.cut("cont", x + (first + last) / 2, y + width + 0.34, 0.16)
        block.box("m1", x + (fingers[0][0] + fingers[0][1]) / 2 - 0.13, y + width + 0.21, gate_x + 0.145, y + width + 0.47)
        block.cut("v1", gate_x, y + width + 0.34)
        pins.append((gate_x, y + width + 0.19, gate))
        x = gate_x + 0.35

    right = x
    tap_net = well if pmos else "vssa"
    taps = []
    if pmos:
        # Tie the well above and below: the widest fingers leave P+ over 20 um from a single tie (LU.a).
        tap_y = y + finger_top + 0.95
        block.box("tgo", left - 0.8, y - 0.65, right + 0.8, y + finger_top + 0.65)
        block.box("psd", left - 0.4, y - 0.4, right, y + finger_top + 0.4)
        block.box("nwell", left - 3.0, y - 2.6, right + 1.0, tap_y + 1.6)
        for row_y in (y - 1.95, tap_y):
            block.place("ntap1", left - 2.4, row_y, w=f"{right - left + 2.4:.3f}u", l="1u")
            taps.append(row_y + 0.5)
    else:
        tap_y = y + finger_top + 1.0
        block.box("tgo", left - 0.8, y - 0.8, right + 0.8, y + finger_top + 0.7)
        for row_y in (tap_y, y - 1.88) if tie_below else (tap_y,):
            block.place("ptap1", left - 2.4, row_y, w=f"{right - left + 2.4:.3f}u", l="0.78u")
            taps.append(row_y + 0.39)
    for tap_center in taps:
        for via_x in (left - 1.8, left - 1.2):
            block.cut("v1", via_x, tap_center)
        block.box("m2", left - 1.95, tap_center - 0.2, left - 1.05, tap_center + 0.2)
    pins.append((left - 1.5, taps[0] - 0.2, tap_net))

    # run every pin up to its net's track
    nets = []
    for _, _, net in pins:
        if net not in nets:
            nets.append(net)
    channel, top = block.channel(tap_y + 2.6, nets, right)
    for pin_x, pin_y, net in pins:
        block.stub("m2", "v2", pin_x, pin_y, net, channel)
    return top + 1.5


# Expand a pattern such as DABBAD into units, D a shorted dummy
def interleave(pattern, first, second, dummy):
    return [{"A": first, "B": second, "D": dummy}[letter] for letter in pattern]


# Poly resistors, laid along x
def res_row(block, y, resistors):
    pins = []
    x = block.x_start + 3.0
    for number, (length, first, second) in enumerate(resistors):
        cell, _ = device("rppd", w="0.5u", l=f"{length}u")
        row_y = y + 2.0 * number
        origin = x + 2.0 * number + length + 0.61
        block.cell.add(gdstk.Reference(cell, (snap(origin), snap(row_y + 0.2)), rotation=numpy.pi / 2))
        for pad_x, net in ((origin - length - 0.28, first), (origin + 0.28, second)):
            block.cut("v1", pad_x, row_y + 0.45)
            pins.append((pad_x, row_y + 0.2, net))
    right = max(pin[0] for pin in pins) + 1.0
    nets = []
    for _, _, net in pins:
        if net not in nets:
            nets.append(net)
    channel, top = block.channel(y + 2.0 * len(resistors) + 1.0, nets, right)
    for pin_x, pin_y, net in pins:
        block.stub("m2", "v2", pin_x, pin_y, net, channel)
    return top + 1.5


# MIM grid
UNIT = 21.03
PITCH = 23.0


# MIM units (top, bottom, side) in a row, both plates brought up to the channel above
def mim_row(block, y, units, size=UNIT):
    pins = []
    x = block.x_start + 3.0
    height = max(unit[2] if len(unit) > 2 else size for unit in units)
    for unit in units:
        top, bottom = unit[:2]
        side = unit[2] if len(unit) > 2 else size
        block.place("cmim", x, y, w=f"{side}u", l=f"{side}u")
        lift = height - side

        # bring the top plate down beside the unit
        plate = y + side
        block.box("tm1", x + 1.0, plate - 1.0, x + 2.64, plate + lift + 2.37)
        block.box("m5", x + 1.0, plate + lift + 1.02, x + 2.64, plate + lift + 2.37)
        block.cut("tv1", x + 1.82, plate + lift + 1.47, 0.42)
        block.cut("v4", x + 1.82, plate + lift + 2.12)
        pins.append((x + 1.82, plate + lift + 1.92, top))

        # bottom plate tab
        block.box("m5", x + side - 2.0, plate, x + side - 1.0, plate + lift + 2.37)
        block.cut("v4", x + side - 1.5, plate + lift + 2.12)
        pins.append((x + side - 1.5, plate + lift + 1.92, bottom))
        x += side + PITCH - UNIT

    nets = []
    for _, _, net in pins:
        if net not in nets:
            nets.append(net)
    channel, top = block.channel(y + height + 2.97, nets, x)
    for pin_x, pin_y, net in pins:
        block.stub("m4", "v3", pin_x, pin_y, net, channel)
    return top + 2.5


# Write a small picture of the cell for the documents
def picture(path, name):
    view = pya.LayoutView()
    view.load_layout(path)
    view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    bbox = view.cellview(0).layout().top_cell().dbbox()
    view.zoom_box(bbox.enlarged(2.0, 2.0))
    width = 700
    height = max(200, int(width * bbox.height() / bbox.width()))
    picture_path = os.path.join(ROOT, "doc", f"layout_{name}.png")
    view.save_image(picture_path, width, height)
    print(f"  picture {picture_path}, {os.path.getsize(picture_path) // 1024} kB")


def save(block):
    block.finish()
    os.makedirs(OUT, exist_ok=True)
    block.cell.flatten()
    library = gdstk.Library("venta_core", unit=1e-6, precision=1e-9)
    library.add(block.cell)
    path = os.path.join(OUT, f"{block.name}.gds")
    library.write_gds(path)
    x0, y0 = block.cell.bounding_box()[0]
    x1, y1 = block.cell.bounding_box()[1]
    print(f"{block.name}: {x1 - x0:.1f} x {y1 - y0:.1f} um, {path}")
    picture(path, block.name)
    return path


# Gain array
def gain_array():
    # Keep the summing side and the output side of the array on separate tracks, a shield between them.
    # Wiring that couples them adds to each segment by its own routing, not by its units, and skews the ratios.
    classes = {"sump": 0, "tp1": 0, "tp2": 0, "tp6": 0, "sumn": 1, "tn1": 1, "tn2": 1, "tn6": 1,
               "outn": 3, "bp1": 3, "bp2": 3, "bp6": 3, "outp": 4, "bn1": 4, "bn2": 4, "bn6": 4}
    block = Block("gain_array", "sump sumn outp outn vcm en1 en1b en2 en2b en6 en6b vdda vssa".split(),
                  rank=lambda net: classes.get(net, 2))
    y = 0.0

    # switches, the summing side first
    nmos, pmos = [], []
    for side in ("sum", "out"):
        for half, (sum_net, out_net) in (("p", ("sump", "outn")), ("n", ("sumn", "outp"))):
            for size in (6, 2, 1):
                plate = f"t{half}{size}" if side == "sum" else f"b{half}{size}"
                nmos.append(dict(w=10.0 * size, l=0.6, ng=size, nets=(plate, sum_net if side == "sum" else out_net, f"en{size}")))
            for size in (1, 2, 6):
                plate = f"t{half}{size}" if side == "sum" else f"b{half}{size}"
                nmos.append(dict(w=2.0, l=0.6, ng=1, nets=(plate, "vcm", f"en{size}b")))
                if side == "out":
                    pmos.append(dict(w=10.0 * size, l=0.5, ng=size, nets=(plate, out_net, f"en{size}b")))
    y = mos_row(block, y, "nmosHV", nmos)
    y = mos_row(block, y, "pmosHV", pmos, well="vdda")

    # common-centroid grid: each segment point-symmetric about the centre, the n half the mirror of the p half
    grid = [["p6", "n3", "n6", "p6", "p3", "n6"],
            ["p2", "p6", "p1", "n1", "n6", "n2"],
            ["n2", "n6", "n3", "p3", "p6", "p2"],
            ["n6", "p3", "p6", "n6", "n3", "p6"]]
    nets = {"p3": ("sump", "outn"), "n3": ("sumn", "outp")}
    for half in "pn":
        for size in "126":
            nets[half + size] = (f"t{half}{size}", f"b{half}{size}")
    dummy = ("vssa", "vssa")
    rows = [[dummy] * 8] + [[dummy] + [nets[name] for name in row] + [dummy] for row in reversed(grid)] + [[dummy] * 8]
    for name in sorted(nets):
        places = [(c, r) for r, row in enumerate(grid) for c, item in enumerate(row) if item == name]
        cx = sum(c for c, _ in places) / len(places) - 2.5
        cy = sum(r for _, r in places) / len(places) - 1.5
        print(f"  {name}: {len(places)} units, centroid offset ({cx:+.2f}, {cy:+.2f}) pitches")
    y += 2.0
    for row in rows:
        y = mim_row(block, y, row)
    return save(block)


# Switched-capacitor CMFB
def cmfb_sc():
    block = Block("cmfb_sc", "outp outn cmc cmref vcm ph ph_b phr phr_b vdda vssa".split())
    y = 0.0

    # switches mirrored about the centre, a dummy at each end
    nmos = [dict(w=1.0, l=0.6, ng=1, nets=nets) for nets in
            [("vssa", "vssa", "vssa"),
             ("rp", "outp", "ph"), ("rp", "vcm", "phr"), ("cp", "cmref", "phr"), ("cp", "cmc", "ph"),
             ("cn", "cmc", "ph"), ("cn", "cmref", "phr"), ("rn", "vcm", "phr"), ("rn", "outn", "ph"),
             ("vssa", "vssa", "vssa")]]
    pmos = [dict(w=2.0, l=0.5, ng=1, nets=nets) for nets in
            [("vdda", "vdda", "vdda"),
             ("rp", "outp", "ph_b"), ("rp", "vcm", "phr_b"), ("cp", "cmref", "phr_b"), ("cp", "cmc", "ph_b"),
             ("cn", "cmc", "ph_b"), ("cn", "cmref", "phr_b"), ("rn", "vcm", "phr_b"), ("rn", "outn", "ph_b"),
             ("vdda", "vdda", "vdda")]]
    y = mos_row(block, y, "nmosHV", nmos)
    y = mos_row(block, y, "pmosHV", pmos, well="vdda")

    # sense and refresh capacitors mirrored about the centre, dummies at the ends
    sense, refresh = 11.49, 8.11
    row = [("vssa", "vssa", refresh), ("cp", "rp", refresh), ("cmc", "outp", sense),
           ("cmc", "outn", sense), ("cn", "rn", refresh), ("vssa", "vssa", refresh)]
    y = mim_row(block, y + 2.0, row)
    return save(block)


# Folded-cascode OTA
def ota_fc():
    block = Block("ota_fc", "inp inn outp outn cmc cmref ib vdda vssa".split())

    def mos(w, l, ng, nets):
        return dict(w=w, l=l, ng=ng, nets=nets)

    # sinks in three rows of cross-coupled units
    sink = 1092.0 / 42
    y = 0.0
    for _ in range(3):
        row = interleave("DABBAD", mos(7 * sink, 4.0, 7, ("vssa", "fp", "ib")), mos(7 * sink, 4.0, 7, ("vssa", "fn", "ib")),
                         mos(2 * sink, 4.0, 2, ("vssa", "vssa", "vssa")))
        y = mos_row(block, y, "nmosHV", row)

    # NMOS cascodes, NMOS bias
    row = interleave("DABBAD", mos(138.0, 1.0, 6, ("fp", "outp", "vcn")), mos(138.0, 1.0, 6, ("fn", "outn", "vcn")),
                     mos(46.0, 1.0, 2, ("vssa", "vssa", "vssa")))
    row += [mos(17.0, 1.0, 1, ("snr", "vcn", "vcn")), mos(10.8, 1.0, 1, ("vssa", "vci", "vci"))]
    row += [mos(17.6, 4.0, 1, nets) for nets in
            [("vssa", "ib", "ib"), ("vssa", "vbp", "ib"), ("vssa", "cmref", "ib"), ("vssa", "vcp", "ib")]]
    y = mos_row(block, y, "nmosHV", row)

    # tail, top sources and cascodes, PMOS bias
    row = [mos(872.0, 1.0, 24, ("vdda", "tail", "vbp"))]
    row += interleave("DABBAD", mos(89.0, 0.5, 4, ("vdda", "sp", "cmc")), mos(89.0, 0.5, 4, ("vdda", "sn", "cmc")),
                      mos(44.5, 0.5, 2, ("vdda", "vdda", "vdda")))
    row += interleave("DABBAD", mos(146.0, 0.5, 6, ("sp", "outp", "vcp")), mos(146.0, 0.5, 6, ("sn", "outn", "vcp")),
                      mos(292.0 / 6, 0.5, 2, ("vdda", "vdda", "vdda")))
    row += [mos(9.5, 1.0, 1, ("vdda", "vbp", "vbp")), mos(11.0, 0.5, 1, ("vdda", "cmref", "cmref")),
            mos(18.0, 0.5, 1, ("spr", "vcp", "vcp")), mos(9.5, 1.0, 1, ("vdda", "vcn", "vbp")),
            mos(9.5, 1.0, 1, ("vdda", "vci", "vbp"))]
    y = mos_row(block, y, "pmosHV", row, well="vdda")

    # input pair interdigitated, and its cascodes, in the well on the tail
    row = interleave("DABBAABBAD", mos(414.0, 0.5, 12, ("tail", "dn", "inp")), mos(414.0, 0.5, 12, ("tail", "dp", "inn")),
                     mos(69.0, 0.5, 2, ("tail", "tail", "tail")))
    row += interleave("DABBAD", mos(252.0, 0.5, 12, ("dp", "fp", "vci")), mos(252.0, 0.5, 12, ("dn", "fn", "vci")),
                      mos(42.0, 0.5, 2, ("tail", "tail", "tail")))
    y = mos_row(block, y, "pmosHV", row, well="tail")

    # bias resistors
    y = res_row(block, y, [(98, "vdda", "spr"), (88, "snr", "vssa")])
    return save(block)


if __name__ == "__main__":
    gain_array()
    cmfb_sc()
    ota_fc()

#!/usr/bin/env python3
"""Draw the Dertic core (tcap, cascodes, comparator, divider) on SG13G2."""

import json
import os
import re
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "layout")

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)

TRACK_PITCH = 1.2
RISER = 0.30
PAD = 0.38
CUT = 0.19

# Comparator nets whose wiring delays the decision by tens of ps per fF.
# They get the lowest tracks, so their risers are the shortest.
FAST_NETS = ["first", "mirror", "sense", "sense_b", "decide", "pgate", "stop_b",
             "pull", "hold", "set_b", "stop"]


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    """The top cell, with the shapes and labels that the blocks draw into it."""

    def __init__(self, library, devices):
        self.cell = library.new_cell("core")
        self.devices = devices
        self.tracks = {}
        self.track_y = {}
        self.track_x = {}
        self.lifts = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, name, x, y, mirror=False):
        ref = gdstk.Reference(self.devices[name], (snap(x), snap(y)), x_reflection=mirror)
        self.cell.add(ref)

    def label(self, net, metal, x, y, width=0.2, height=0.2):
        layer = METAL[metal][0] if metal in METAL else TOPMETAL1[0]
        self.rect((layer, 2), x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        self.cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=layer, texttype=2))

    def stack(self, x, y, low, high):
        """Vias from metal `low` up to metal `high` at one point, with pads between."""
        for level in range(low, high):
            self.square(VIA[level], x, y, CUT)
            if level + 1 < high:
                self.square(METAL[level + 1], x, y, PAD)

    def riser(self, net, x, y, metal):
        """A Metal3 riser from a terminal on `metal` to the net's Metal4 track."""
        if metal < 3:
            self.stack(x, y, metal, 3)
        if metal == 4:
            self.square(VIA[3], x, y, CUT)
        self.tracks.setdefault(net, []).append(("riser", x, y))

    def lift(self, net, x):
        """Connect a plate's Metal5 at x, above the channel, down to the net's track."""
        self.tracks.setdefault(net, []).append(("lift", x, None))
        self.lifts.append((net, x))

    def draw_lifts(self, y):
        """Metal5 straps from the plates down to the tracks, clear of every Metal3 riser."""
        for net, x in self.lifts:
            track = self.track_y[net]
            self.rect(METAL[5], x - 0.3, track - 0.3, x + 0.3, y)
            self.square(VIA[4], x, track, CUT)

    def draw_tracks(self, base):
        """Metal4 tracks above the row, nets packed onto shared tracks where their spans leave room."""
        spans = {}
        for net, points in self.tracks.items():
            xs = [x for _, x, _ in points]
            spans[net] = (min(xs) - 0.3, max(max(xs) + 0.3, min(xs) + 2.0))
        tracks = []
        rank = lambda net: (FAST_NETS.index(net) if net in FAST_NETS else len(FAST_NETS), spans[net])
        for net in sorted(spans, key=rank):
            low, high = spans[net]
            clear = lambda taken: all(high + 1.0 < start or end + 1.0 < low for start, end in taken)
            index = next((i for i, taken in enumerate(tracks) if clear(taken)), len(tracks))
            if index == len(tracks):
                tracks.append([])
            tracks[index].append((low, high))
            self.track_y[net] = base + index * TRACK_PITCH
            self.track_x[net] = low

        for net, points in self.tracks.items():
            track = self.track_y[net]
            low, high = spans[net]
            self.rect(METAL[4], low, track - RISER / 2, high, track + RISER / 2)
            for kind, x, y in points:
                if kind == "riser":
                    self.rect(METAL[3], x - RISER / 2, min(y, track) - 0.15, x + RISER / 2, max(y, track) + 0.15)
                    self.square(VIA[3], x, track, CUT)
        return base + len(tracks) * TRACK_PITCH


# netlist and device cells

def read_subckt(name):
    """Device lines of spice/NAME.spice as (instance, nodes, model, parameters)."""
    devices = []
    for line in open(os.path.join(ROOT, "spice", name + ".spice")):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("x"):
            continue
        params = dict(field.split("=", 1) for field in fields if "=" in field)
        plain = [field for field in fields[1:] if "=" not in field]
        devices.append((fields[0].lower(), plain[:-1], plain[-1], params))
    return devices


def microns(text):
    return float(re.sub("u$", "", text))


def mos_spec(model, w, l, ng):
    kind = "pmos" if "pmos" in model else "nmos"
    name = ("%s_w%g_l%g_ng%d" % (kind, w, l, ng)).replace(".", "p")
    return name, {"name": name, "pcell": kind,
                  "params": {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)}}


def make_devices(specs):
    path = os.path.join(OUT, "pcells.json")
    gds = os.path.join(OUT, "pcells.gds")
    json.dump(list(specs.values()), open(path, "w"), indent=1)
    env = dict(os.environ, PCELL_SPECS=path, PCELL_GDS=gds,
               KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    subprocess.run(["klayout", "-zz", "-r", os.path.join(ROOT, "layout", "pcells.py")], env=env, check=True)
    return {cell.name: cell for cell in gdstk.read_gds(gds).cells}


# one MOS device with its gate, source and drain straps

class Mos:
    def __init__(self, instance, nets, model, w, l, ng):
        self.instance = instance
        self.nets = nets  # drain, gate, source, bulk
        self.pmos = "pmos" in model
        self.w, self.l, self.ng = w, l, ng
        self.finger = w / ng
        self.pitch = l + 0.38
        self.width = ng * self.pitch + 0.30
        self.cell, self.spec = mos_spec(model, w, l, ng)

    def stripe(self, index):
        return 0.15 + index * self.pitch

    def gate_centre(self, index):
        return 0.34 + index * self.pitch + self.l / 2

    def draw(self, canvas, x, y, mirror=False, stacks=True, drain_bar=True):
        """Place at (x, y), the active area's lower left corner; return the terminal points."""
        sign = -1 if mirror else 1
        finger = self.finger

        def box(layer, x0, y0, x1, y1):
            canvas.rect(layer, x + x0, y + sign * y0, x + x1, y + sign * y1)

        canvas.place(self.cell, x, y, mirror)
        left = -0.79 if stacks else 0.19
        right_gate = self.gate_centre(self.ng - 1) + self.l / 2 + 0.15

        # gate bar: poly across the finger ends, a contact on each finger
        box(GATPOLY, 0.19, finger + 0.10, right_gate, finger + 0.50)
        for index in range(self.ng):
            centre = self.gate_centre(index)
            box(CONT, centre - 0.08, finger + 0.245, centre + 0.08, finger + 0.405)
        box(METAL[1], left, finger + 0.18, max(right_gate, left + 0.6), finger + 0.47)
        if self.pmos:
            box(PSD, -0.18, -0.30, self.width + 0.18, finger + 0.60)

        # source bar below, fed from every even stripe
        sources = range(0, self.ng + 1, 2)
        for index in sources:
            box(METAL[1], self.stripe(index) - 0.08, -0.50, self.stripe(index) + 0.08, 0)
        source_right = self.width + 0.79 if stacks else self.width - 0.07
        box(METAL[1], 0.07, -0.50, source_right, -0.18)

        # drain bar on Metal2 over the odd stripes
        drains = list(range(1, self.ng + 1, 2))
        middle = finger / 2
        for index in drains:
            centre = self.stripe(index)
            box(METAL[1], centre - 0.2, middle - 0.145, centre + 0.2, middle + 0.145)
            box(VIA[1], centre - CUT / 2, middle - CUT / 2, centre + CUT / 2, middle + CUT / 2)
        if drain_bar:
            box(METAL[2], self.stripe(drains[0]) - 0.25, middle - 0.145,
                self.stripe(drains[-1]) + 0.25, middle + 0.145)
        else:
            for index in drains:
                centre = self.stripe(index)
                box(METAL[2], centre - PAD / 2, middle - PAD / 2, centre + PAD / 2, middle + PAD / 2)

        closest = min(drains, key=lambda index: abs(self.stripe(index) - self.width / 2))
        return {
            "gate": (x - 0.6, y + sign * (finger + 0.325)),
            "source": (x + self.width + 0.6, y - sign * 0.34),
            "drain": (x + self.stripe(closest), y + sign * middle),
            "drains": [(x + self.stripe(index), y + sign * middle) for index in drains],
            "gate_bar": (x + (0.19 + right_gate) / 2, y + sign * (finger + 0.325)),
            "source_bar": (x + self.width / 2, y - sign * 0.34),
            "top": y + sign * (finger + 0.50),
        }


def tap(canvas, x0, x1, y, well):
    """A substrate (well=False) or well tie strip, with Metal1 from x0 to x1."""
    canvas.rect(ACTIV, x0, y - 0.25, x1, y + 0.25)
    canvas.rect(METAL[1], x0, y - 0.23, x1, y + 0.23)
    count = int((x1 - x0 - 0.30) / 0.36) + 1
    for index in range(count):
        cx = x0 + 0.15 + index * 0.36
        canvas.square(CONT, cx, y, 0.16)
    if not well:
        canvas.rect(PSD, x0 - 0.03, y - 0.28, x1 + 0.03, y + 0.28)


# row of the comparator, tcap and divider devices, wired through a channel above

class Row:
    GAP = 0.4
    GROUP_GAP = 2.5
    TAP_SLOT = 1.4

    def __init__(self):
        self.groups = []  # (well net or None, [Mos])
        self.positions = {}

    def add(self, well, devices):
        if self.groups and self.groups[-1][0] == well:
            self.groups[-1][1].extend(devices)
        else:
            self.groups.append((well, list(devices)))

    def draw(self, canvas, x, y):
        top = y
        for well, devices in self.groups:
            start = x
            x += self.TAP_SLOT
            for device in devices:
                terminals = device.draw(canvas, x + 1.0, y)
                self.positions[device.instance] = x + 1.0
                drain, gate, source, _ = device.nets
                canvas.riser(gate, *terminals["gate"], 1)
                canvas.riser(source, *terminals["source"], 1)
                canvas.riser(drain, *terminals["drain"], 2)
                top = max(top, terminals["top"])
                x += device.width + 2.0 + self.GAP
            tap(canvas, start + 0.3, x - self.GAP, y - 1.65, well is not None)
            canvas.riser(well or "avss", start + 0.6, y - 1.65, 1)
            if well:
                canvas.rect(NWELL, start, y - 2.3, x - self.GAP + 0.3, top + 0.5)
            x += self.GROUP_GAP
        return x, top


def split(device, parts):
    """The same device as `parts` equal devices in parallel."""
    return [Mos(device.instance + "_" + str(index), device.nets, "pmos" if device.pmos else "nmos",
                device.w / parts, device.l, device.ng // parts if device.ng >= parts else 1)
            for index in range(parts)]


def dummy(device, net):
    return Mos(device.instance + "_dummy", [net, net, net, device.nets[3]],
               "pmos" if device.pmos else "nmos", device.w, device.l, device.ng)


def mos_devices(name):
    found = {}
    for instance, nodes, model, params in read_subckt(name):
        if model.startswith("sg13_lv"):
            found[instance] = Mos(instance, nodes, model, microns(params["w"]), microns(params["l"]),
                                  int(params.get("ng", "1")))
    return found


def caps(name):
    return {instance: (nodes, microns(params["w"]), microns(params["l"]))
            for instance, nodes, model, params in read_subckt(name) if model == "cap_cmim"}


def tcap(row):
    devices = mos_devices("tcap")
    row.add("avdd", [devices["xmp"]])
    return caps("tcap")["xct"]


def divider(row):
    devices = mos_devices("divider")
    row.add("avdd", [devices["xmp"]])
    resistors = {instance: (nodes, microns(params["w"]), microns(params["l"]))
                 for instance, nodes, model, params in read_subckt("divider") if model == "rppd"}
    return resistors, caps("divider")["xcd"]


def comparator(row):
    devices = mos_devices("comparator")
    take = lambda *names: [devices.pop(name) for name in names]

    row.add("avdd", take("xmcopy", "xmtaildiode", "xmtail"))
    row.add(None, take("xmndiode", "xmnmirror", "xmpd3"))

    # pair common-centroid, dummies at both ends tied to the tail
    first = split(devices.pop("xmin1"), 2)
    second = split(devices.pop("xmin2"), 2)
    row.add("tail", [dummy(first[0], "tail"), first[0], second[0], second[1], first[1],
                     dummy(first[0], "tail")])

    # load interdigitated, then each stage's devices side by side
    diode = split(devices.pop("xmload1"), 2)
    output = split(devices.pop("xmload2"), 2)
    row.add(None, [devices.pop("xmshunt1"), diode[0], output[0], diode[1], output[1],
                   devices.pop("xmshunt2")])
    row.add(None, take("xmpd1", "xmpd2", "xmclamp", "xmref", "xmgain"))
    row.add("avdd", take("xmpdiode", "xmpout", "xmbuf1p"))
    row.add(None, take("xmbuf1n", "xmbuf2n"))
    row.add("avdd", take("xmbuf2p", "xmsetp", "xmlatp1", "xmlatp2", "xmlatp3", "xmfbp"))
    row.add(None, take("xmsetn", "xmlatn1", "xmlatn2", "xmlatn3", "xmfbn"))
    assert not devices, "comparator devices left unplaced: %s" % sorted(devices)
    return caps("comparator")["xclead"]


def cascodes(canvas, specs_only=False):
    """Node cascodes in a row on the node trunk, each bit's dump cascode mirrored below it."""
    devices = mos_devices("cascodes")
    if specs_only:
        return devices.values()
    bits = sorted({int(name[2:]) for name in devices})
    finger = max(device.finger for device in devices.values())
    node_y = 0.0
    dump_y = node_y - 0.68
    trunk = node_y + finger + 2.1
    dump_trunk = dump_y - finger - 2.1
    x = 0.0
    for bit in bits:
        node, dump = devices["xn%d" % bit], devices["xd%d" % bit]
        # Each drain stripe has its own riser, so no Metal2 bar runs over the
        # gates and sources, where it would add to the timing node.
        upper = node.draw(canvas, x + 0.5, node_y, stacks=False, drain_bar=False)
        lower = dump.draw(canvas, x + 0.5, dump_y, mirror=True, stacks=False, drain_bar=False)
        for cx, cy in upper["drains"]:
            canvas.stack(cx, cy, 2, 3)
            canvas.rect(METAL[3], cx - RISER / 2, cy - 0.15, cx + RISER / 2, trunk + 0.15)
            canvas.square(VIA[3], cx, trunk, CUT)
        for cx, cy in lower["drains"]:
            canvas.stack(cx, cy, 2, 3)
            canvas.rect(METAL[3], cx - RISER / 2, dump_trunk - 0.15, cx + RISER / 2, cy + 0.15)
            canvas.square(VIA[3], cx, dump_trunk, CUT)
        canvas.label(node.nets[1], 1, *upper["gate_bar"])
        canvas.label(dump.nets[1], 1, *lower["gate_bar"])
        canvas.label(node.nets[2], 1, *upper["source_bar"])
        x += node.width + 1.2
    right = x

    # trunks and ties, brought out to the left for the jumpers
    canvas.rect(METAL[4], -6.0, trunk - 0.5, right, trunk + 0.5)
    canvas.rect(METAL[4], -6.0, dump_trunk - 0.5, right, dump_trunk + 0.5)
    top_tie = node_y + finger + 0.95
    bottom_tie = dump_y - finger - 0.95
    for tie in (top_tie, bottom_tie):
        tap(canvas, 0.0, right, tie, False)
    canvas.rect(METAL[1], -5.5, top_tie - 0.23, 0.0, top_tie + 0.23)
    canvas.rect(METAL[1], -5.5, bottom_tie - 0.23, 0.0, bottom_tie + 0.23)
    return {"node": (-2.0, trunk, 4), "avdd": (-3.0, dump_trunk, 4),
            "avss": [(-4.0, top_tie, 1), (-5.0, bottom_tie, 1)], "top": trunk + 0.5, "right": right}


def resistors(canvas, units, x, y):
    """Divider units side by side between their dummies, every end on a riser."""
    order = ["xrd0", "xr2", "xr1", "xr0", "xrd1"]
    for index, instance in enumerate(order):
        (low, high, _), w, l = units[instance]
        left = x + index * 2.5
        canvas.place(instance + "_cell", left, y)
        canvas.riser(low, left + 0.25, y - 0.28, 1)
        canvas.stack(left + 0.25, y + l + 0.28, 1, 2)
        canvas.rect(METAL[2], left + 0.06, y + l + 0.09, left + 1.44, y + l + 0.47)
        canvas.riser(high, left + 1.25, y + l + 0.28, 2)
    return x + len(order) * 2.5


def capacitor(canvas, name, nets, x, size):
    """Lifts for a MIM plate at x: the bottom plate tabbed out left, the top plate strapped right."""
    top_net, bottom_net = nets
    canvas.lift(bottom_net, x - 1.6)
    canvas.lift(top_net, x + size + 2.42)


def draw_capacitor(canvas, name, x, y, size):
    canvas.place(name, x, y)
    canvas.rect(METAL[5], x - 2.6, y - 0.6, x - 0.6, y + size + 0.6)
    island = x + size + 2.42
    canvas.square(METAL[5], island, y + 1.0, 0.8)
    canvas.square(TOPVIA1, island, y + 1.0, 0.42)
    plate_right = max(polygon.bounding_box()[1][0] for polygon in canvas.devices[name].polygons
                      if (polygon.layer, polygon.datatype) == TOPMETAL1)
    canvas.rect(TOPMETAL1, x + plate_right - 1.0, y - 0.2, island + 1.2, y + 2.2)


def main():
    os.makedirs(OUT, exist_ok=True)

    # collect every device cell first, so KLayout runs once
    row = Row()
    ct = tcap(row)
    lead = comparator(row)
    units, decoupling = divider(row)
    specs = {}
    for _, devices in row.groups:
        for device in devices:
            specs[device.cell] = device.spec
    for device in cascodes(None, specs_only=True):
        specs[device.cell] = device.spec
    for instance, ((_, _, _), w, l) in units.items():
        specs[instance + "_cell"] = {"name": instance + "_cell", "pcell": "rppd",
                                     "params": {"w": "%gu" % w, "l": "%gu" % l, "b": "0"}}
    plates = {"xct": ct, "xclead": lead, "xcd": decoupling}
    for instance, (_, w, l) in plates.items():
        specs[instance + "_cell"] = {"name": instance + "_cell", "pcell": "cmim",
                                     "params": {"w": "%gu" % w, "l": "%gu" % l}}

    library = gdstk.Library("dertic", unit=1e-6, precision=1e-9)
    canvas = Canvas(library, make_devices(specs))

    # steering cascodes along the node trunk
    edges = cascodes(canvas)

    # comparator, tcap and divider in one row above the trunk
    base = edges["top"] + 4.0
    right, top = row.draw(canvas, 0.0, base)
    end = resistors(canvas, units, right + 1.0, base)

    # jumpers from the cascode trunks and ties to the row's tracks
    for net, (jx, jy, metal) in (("node", edges["node"]), ("avdd", edges["avdd"])):
        canvas.riser(net, jx, jy, 4)
    for jx, jy, metal in edges["avss"]:
        canvas.riser("avss", jx, jy, metal)

    # Plates above the channel, the lead capacitor over the pair and C_T beside it.
    # Keep them off the tracks, because a plate couples into every track below it.
    channel = top + 1.0
    lead_x = row.positions["xmin1_0"] - 4.0
    sizes = {instance: plates[instance][1] for instance in plates}
    sites = {"xclead": lead_x,
             "xct": lead_x - sizes["xct"] - 10.0,
             "xcd": lead_x + sizes["xclead"] + 10.0}
    for instance, cx in sites.items():
        nets, w, _ = plates[instance]
        capacitor(canvas, instance + "_cell", nets, cx, w)
    cap_y = canvas.draw_tracks(channel) + 1.5
    for instance, cx in sites.items():
        _, w, _ = plates[instance]
        draw_capacitor(canvas, instance + "_cell", cx, cap_y, w)
    canvas.draw_lifts(cap_y + 1.0)

    # ports on the row's tracks
    for net in ("set", "pd", "vbp", "stop", "avdd", "avss"):
        canvas.label(net, 4, canvas.track_x[net] + 0.5, canvas.track_y[net])

    path = os.path.join(OUT, "core.gds")
    library.add(*canvas.cell.dependencies(True))
    library.write_gds(path)
    print("wrote", path)


if __name__ == "__main__":
    sys.exit(main())

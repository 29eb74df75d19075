import os
import re

import pya

NETLIST = "analog/esker_tgsw.spice"
OUTPUT = "build/layout/esker_tgsw.gds"

GRID = 0.005
PITCH = 0.9
RAIL_GAP = 0.65

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "m2.label": (10, 25), "m3.label": (30, 25),
}
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}

# columns from the vcm side: the four gate drivers, the main gate, its dummies on the top plate side
COLUMNS = [("xia1", "xia2"), ("xib1", "xib2"), ("xic1", "xic2"), ("xid1", "xid2"),
           ("xmn", "xmp"), ("xdn", "xdp")]

# gate tracks from the nmos side up; where a column's two gates differ, the nmos one is lower
GATE_TRACKS = ["EN", "enm", "enbd", "enbm", "end"]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text.strip())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


class Element:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    def um(self, key):
        return number(self.params[key]) * 1e6

    @property
    def fingers(self):
        return int(self.params.get("ng", "1"))


def read_netlist(path):
    elements = {}
    for raw in open(path):
        words = raw.split(";")[0].split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        if words[0][0] in "xX":
            params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
            rest = [w for w in words[1:] if "=" not in w]
            elements[words[0].lower()] = Element(words[0].lower(), rest[:-1], rest[-1], params)
    return elements


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.points = {}
        self.placed = []

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.index[layer]).insert(box)

    def label(self, layer, text, x, y):
        self.top.shapes(self.index[layer]).insert(pya.DText(text, snap(x), snap(y)))

    def pcell(self, name, params, trans):
        cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            raise RuntimeError("no PCell %s in SG13_dev" % name)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell

    def cell_boxes(self, cell, layer, trans):
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return []
        found = sorted({(b.left, b.bottom, b.right, b.top) for b in
                        (trans * s.dbbox() for s in cell.shapes(index).each() if s.is_box())})
        return [pya.DBox(*b) for b in found]

    def point(self, net, x, y):
        self.points.setdefault(snap(y), {}).setdefault(net, []).append(snap(x))

    def tracks(self):
        """Each Metal2 track is one piece a net, from its first via to its last."""
        for y, nets in sorted(self.points.items()):
            for xs in nets.values():
                left, right = min(xs) - 0.2, max(xs) + 0.2
                if right - left < 0.72:
                    middle = (left + right) / 2
                    left, right = middle - 0.36, middle + 0.36
                self.box("m2", left, y - 0.1, right, y + 0.1)

    def complete(self, elements):
        missing = sorted({e.name for e in elements.values() if e.model in MOS} - set(self.placed))
        if missing:
            raise RuntimeError("not drawn: %s" % " ".join(missing))


class Mos:
    """One kit nmos or pmos PCell, its source and drain strips named by net from the left."""

    def __init__(self, drawing, element, x, y):
        self.drawing, self.element = drawing, element
        params = {"w": "%gu" % element.um("w"), "l": "%gu" % element.um("l"),
                  "ng": element.fingers}
        trans = pya.DTrans(x, y)
        self.cell = drawing.pcell(MOS[element.model], params, trans)
        drawing.placed.append(element.name)
        self.strips = drawing.cell_boxes(self.cell, "m1", trans)
        self.polys = drawing.cell_boxes(self.cell, "poly", trans)
        self.body = pya.DBox()
        for b in drawing.cell_boxes(self.cell, "activ", trans):
            self.body += b
        drain, gate, source = element.nodes[:3]
        self.gate_net = gate
        self.nets = [source if i % 2 == 0 else drain for i in range(len(self.strips))]
        if len(self.strips) != element.fingers + 1:
            raise RuntimeError("%s: %d strips for %d fingers"
                               % (element.name, len(self.strips), element.fingers))
        contacts = drawing.cell_boxes(self.cell, "cont", trans)
        for strip in self.strips:
            if not any(strip.contains(c.center()) for c in contacts):
                raise RuntimeError("%s drawn without contacts" % element.name)

    def centre(self, index):
        return (self.strips[index].left + self.strips[index].right) / 2

    def middle(self):
        return (self.body.bottom + self.body.top) / 2

    def strip_to(self, index, y, pad=True):
        strip, net = self.strips[index], self.nets[index]
        end = 0.145 if pad else 0.0
        if y > strip.top:
            self.drawing.box("m1", strip.left, strip.top, strip.right, y + end)
        elif y < strip.bottom:
            self.drawing.box("m1", strip.left, y - end, strip.right, strip.bottom)
        if pad:
            via1(self.drawing, self.centre(index), y, net)

    def gate_to(self, y):
        """The PCells draw no gate contact: the fingers run on to a poly bar at y with a
        contact on each finger."""
        drawing = self.drawing
        for poly in self.polys:
            if y > poly.top:
                drawing.box("poly", poly.left, poly.top, poly.right, y + 0.15)
            else:
                drawing.box("poly", poly.left, y - 0.15, poly.right, poly.bottom)
        centres = [(p.left + p.right) / 2 for p in self.polys]
        left = min(min(p.left for p in self.polys), min(centres) - 0.15)
        right = max(max(p.right for p in self.polys), max(centres) + 0.15)
        drawing.box("poly", left, y - 0.15, right, y + 0.15)
        for c in centres:
            drawing.box("cont", c - 0.08, y - 0.08, c + 0.08, y + 0.08)
        drawing.box("m1", min(centres) - 0.16, y - 0.15, max(centres) + 0.16, y + 0.15)
        for c in centres:
            via1(drawing, c, y, self.gate_net, pad=False)


def via1(drawing, x, y, net, pad=True):
    if pad:
        drawing.box("m1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    drawing.box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    drawing.point(net, x, y)


def riser(drawing, net, x, tracks, lands=()):
    """A Metal3 riser at x with vias onto the net's tracks and onto Metal2 pads at lands."""
    reach = list(tracks) + list(lands)
    drawing.box("m3", x - 0.1, min(reach) - 0.145, x + 0.1, max(reach) + 0.145)
    for y in tracks:
        drawing.box("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        drawing.point(net, x, y)
    for y in lands:
        drawing.box("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(drawing, x, y):
    drawing.box("v1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    drawing.box("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    drawing.box("m1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)
    for layer in ("m2", "m3"):
        drawing.box(layer, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def rail(drawing, x1, x2, y, tap):
    """A supply rail on Metal1 and Metal2 over a substrate tie (ptap1) or a well tie."""
    drawing.box("m1", x1, y - 0.3, x2, y + 0.3)
    drawing.box("m2", x1, y - 0.3, x2, y + 0.3)
    count = int((x2 - x1 - 0.2) // 0.6)
    for i in range(count):
        c = (x1 + x2) / 2 + (i - (count - 1) / 2) * 0.6
        drawing.box("v1", c - 0.095, y - 0.095, c + 0.095, y + 0.095)
    length = snap(x2 - x1 - 0.2)
    left = (x1 + x2) / 2 - length / 2
    if tap == "p":
        drawing.pcell("ptap1", {"w": "%gu" % length, "l": "0.3u"}, pya.DTrans(left, y - 0.15))
    else:
        # own well tie: ntap1 also draws nBuLay, which is narrower than NBL.a here
        drawing.box("activ", left, y - 0.15, left + length, y + 0.15)
        count = int((length + 0.04) // 0.34)
        for i in range(count):
            c = (x1 + x2) / 2 + (i - (count - 1) / 2) * 0.34
            drawing.box("cont", c - 0.08, y - 0.08, c + 0.08, y + 0.08)


def main():
    elements = read_netlist(os.path.join(os.getcwd(), NETLIST))
    drawing = Drawing("esker_tgsw")

    # rows
    n_height = max(elements[n].um("w") / elements[n].fingers for n, _ in COLUMNS)
    p_height = max(elements[p].um("w") / elements[p].fingers for _, p in COLUMNS)
    avss = 0.0
    lower = {"B": avss + RAIL_GAP, "A": avss + RAIL_GAP + PITCH}
    n_row = lower["A"] + 0.42
    gates = {net: n_row + n_height + 0.42 + i * PITCH for i, net in enumerate(GATE_TRACKS)}
    p_row = gates[GATE_TRACKS[-1]] + 0.42
    upper = {"A": p_row + p_height + 0.42, "B": p_row + p_height + 0.42 + PITCH}
    avdd = upper["B"] + RAIL_GAP

    # devices, each column as wide as its wider device
    x = 0.6
    columns = []
    for n_name, p_name in COLUMNS:
        if n_name == "xmn":
            # room for the vcm riser beside the last driver's output riser
            x += 0.6
        n = Mos(drawing, elements[n_name], x, n_row)
        p = Mos(drawing, elements[p_name], x, p_row)
        columns.append((n, p))
        x += max(n.body.width(), p.body.width()) + 0.6
    right = x

    # sources and drains: supplies to the rails, the switch to its tracks, the driver
    # outputs up a riser through their gate track
    for n, p in columns:
        for device, supply, rail_y, tracks in ((n, "AVSS", avss + 0.3, lower),
                                               (p, "AVDD", avdd - 0.3, upper)):
            for index, net in enumerate(device.nets):
                if net == supply:
                    device.strip_to(index, rail_y, pad=False)
                elif net in tracks:
                    device.strip_to(index, tracks[net])
        for device in (n, p):
            device.gate_to(gates[device.gate_net])
        outputs = [i for i, net in enumerate(n.nets) if net in gates]
        for index in outputs:
            net = n.nets[index]
            if p.nets[index] != net:
                raise RuntimeError("%s: drains of the driver do not face each other" % net)
            stack(drawing, n.centre(index), n.middle())
            stack(drawing, p.centre(index), p.middle())
            if abs(n.centre(index) - p.centre(index)) > 1e-6:
                raise RuntimeError("%s: drains of the driver are not aligned" % net)
            riser(drawing, net, n.centre(index), [gates[net]], lands=[n.middle(), p.middle()])

    # the vcm side rises just left of the main gate, the top plate beyond the dummies
    main_n = columns[4][0]
    a_x = main_n.body.left - 0.45
    b_x = right - 0.3
    riser(drawing, "A", a_x, [lower["A"], upper["A"]])
    riser(drawing, "B", b_x, [lower["B"], upper["B"]])

    # rails, well and implant
    rail(drawing, 0.0, right, avss, "p")
    rail(drawing, 0.0, right, avdd, "n")
    drawing.box("nwell", -0.3, p_row - 0.31, right + 0.3, avdd + 0.46)
    drawing.box("psd", 0.32, p_row - 0.3, right - 0.32, p_row + p_height + 0.3)

    # ports
    drawing.label("m3.label", "A", a_x, (lower["A"] + upper["A"]) / 2)
    drawing.label("m3.label", "B", b_x, (lower["B"] + upper["B"]) / 2)
    en_x = min(drawing.points[snap(gates["EN"])]["EN"])
    drawing.label("m2.label", "EN", en_x, gates["EN"])
    drawing.label("m2.label", "AVSS", right / 2, avss)
    drawing.label("m2.label", "AVDD", right / 2, avdd)

    drawing.tracks()
    drawing.complete(elements)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)


main()

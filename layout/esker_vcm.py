import os
import re

import pya

NETLIST = "analog/esker_vcm.spice"
OUTPUT = "build/layout/esker_vcm.gds"

GRID = 0.005
PITCH = 0.48
TRACK_PITCH = 0.6
LEFT = 2.0

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "extblock": (111, 0), "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0),
    "m3": (30, 0), "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0), "m2.label": (10, 25), "m3.label": (30, 25),
}
MOS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text.strip())
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


# schematic

class Element:
    def __init__(self, name, nodes, model, params):
        self.name, self.nodes, self.model, self.params = name, nodes, model, params

    def um(self, key):
        return number(self.params[key]) * 1e6

    @property
    def fingers(self):
        return int(self.params.get("ng", "1"))


def read_netlist(root):
    elements = {}
    for raw in open(os.path.join(root, NETLIST)):
        words = raw.split(";")[0].split()
        if not words or words[0][0] not in "xX":
            continue
        params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
        rest = [w for w in words[1:] if "=" not in w]
        elements[words[0].lower()] = Element(words[0].lower(), rest[:-1], rest[-1], params)
    return elements


# drawing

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
        return box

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
        """Every horizontal Metal2 track is drawn as one piece a net, from its first via to
        its last."""
        for y, nets in sorted(self.points.items()):
            for xs in nets.values():
                left, right = min(xs) - 0.2, max(xs) + 0.2
                if right - left < 0.72:
                    middle = (left + right) / 2
                    left, right = middle - 0.36, middle + 0.36
                self.box("m2", left, y - 0.1, right, y + 0.1)

    def complete(self, elements):
        expected = {e.name for e in elements.values()
                    if e.model in MOS or e.model in ("rppd", "cap_cmim")}
        missing = sorted(expected - set(self.placed))
        if missing:
            raise RuntimeError("not drawn: %s" % " ".join(missing))


class Mos:
    """One kit nmos or pmos PCell, its source and drain strips named by net from the left."""

    def __init__(self, drawing, element, x, y, w=None, fingers=None, nets=None):
        self.drawing, self.element = drawing, element
        fingers = fingers or element.fingers
        width = w if w is not None else element.um("w")
        params = {"w": "%gu" % width, "l": "%gu" % element.um("l"), "ng": fingers}
        trans = pya.DTrans(x, y)
        self.cell = drawing.pcell(MOS[element.model], params, trans)
        if nets is None:
            drawing.placed.append(element.name)
        self.strips = drawing.cell_boxes(self.cell, "m1", trans)
        self.polys = drawing.cell_boxes(self.cell, "poly", trans)
        self.body = pya.DBox()
        for b in drawing.cell_boxes(self.cell, "activ", trans):
            self.body += b
        drain, gate, source = (nets or element.nodes)[:3]
        self.gate_net = gate
        self.nets = [source if i % 2 == 0 else drain for i in range(len(self.strips))]
        if len(self.strips) != fingers + 1:
            raise RuntimeError("%s: %d strips for %d fingers"
                               % (element.name, len(self.strips), fingers))
        contacts = drawing.cell_boxes(self.cell, "cont", trans)
        for strip in self.strips:
            if not any(strip.contains(c.center()) for c in contacts):
                raise RuntimeError("%s drawn without contacts" % element.name)

    def centre(self, index):
        return (self.strips[index].left + self.strips[index].right) / 2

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
        left = min(p.left for p in self.polys)
        right = max(p.right for p in self.polys)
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


def via2(drawing, x, y, net):
    drawing.box("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    drawing.point(net, x, y)


def link(drawing, net, x, tracks, lands=(), ends=()):
    """A Metal3 riser at x with vias onto the net's tracks, vias onto Metal2 drawn already at
    lands, and plain ends."""
    reach = list(tracks) + list(lands)
    low, high = min(reach + list(ends)), max(reach + list(ends))
    low -= 0.145 if low in reach else 0.0
    high += 0.145 if high in reach else 0.0
    drawing.box("m3", x - 0.1, low, x + 0.1, high)
    for y in tracks:
        via2(drawing, x, y, net)
    for y in lands:
        drawing.box("v2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(drawing, x, y, low, high):
    for level in range(low, high):
        drawing.box("v%d" % level, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for level in range(low, high + 1):
        size = 0.155 if level == 1 else 0.19
        drawing.box("m%d" % level, x - size, y - size, x + size, y + size)


def rail(drawing, x1, x2, y, tap=None):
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
    elif tap == "n":
        # own well tie: ntap1 also draws nBuLay, which is narrower than NBL.a here
        drawing.box("activ", left, y - 0.15, left + length, y + 0.15)
        count = int((length + 0.04) // 0.34)
        for i in range(count):
            c = (x1 + x2) / 2 + (i - (count - 1) / 2) * 0.34
            drawing.box("cont", c - 0.08, y - 0.08, c + 0.08, y + 0.08)


# resistor array: one bent rppd each, the bias resistor above the divider, dummies at the ends

# Resistors from the bottom. The three divider units below the tap take the middle places and the
# two above it the ends, so a linear gradient across the array leaves the 0.6 ratio unchanged.
ORDER = ("xr2", "xr3", "xr4", "xr5", "xr1", "xrb")


def bent(element):
    params = {key: element.params.get(key, "") for key in ("w", "l", "b", "ps")}
    if element.model != "rppd" or "" in params.values() or int(params["b"]) % 2 == 0:
        raise RuntimeError("%s: drawn as one bent rppd with w, l, b and ps given and an odd b, "
                           "so that both heads lie on one side" % element.name)
    return params


def resistor_array(drawing, elements, exits):
    resistors = [elements[name] for name in ORDER]
    shapes = [bent(element) for element in resistors]
    if any(dict(s, b="") != dict(shapes[0], b="") for s in shapes) or \
            len({s["b"] for s in shapes[:5]}) != 1:
        raise RuntimeError("the divider units are drawn alike, and the bias resistor with "
                           "their w, l and ps")
    dummy = dict(shapes[0], b="1")
    length = resistors[0].um("l")
    pitch = resistors[0].um("w") + resistors[0].um("ps")

    # each head joins a net; the lower head of a unit takes the net it shares with the one below
    heads, extent = [], pya.DBox()
    y, below = 0.0, None
    for element, params in [(None, dummy)] + list(zip(resistors, shapes)) + [(None, dummy)]:
        trans = pya.DTrans(pya.DTrans.M45, pya.DVector(0, y))
        cell = drawing.pcell("rppd", params, trans)
        extent += trans * cell.dbbox()
        found = sorted(drawing.cell_boxes(cell, "m1", trans), key=lambda box: box.bottom)
        if len(found) != 2:
            raise RuntimeError("rppd with %s: %d heads" % (params, len(found)))
        if element is None:
            nets = ["AVSS", "AVSS"]
        else:
            nets = list(element.nodes[:2])
            if below is not None and nets[1] in below.nodes[:2]:
                nets.reverse()
            drawing.placed.append(element.name)
            below = element
        heads += [(box.center().x, box.center().y, net) for box, net in zip(found, nets)]
        # the last leg's SalBlock reaches 0.2 um past it beside the next head (Sal.d)
        y += (int(params["b"]) + 1) * pitch - resistors[0].um("ps") + 0.4
    top = y - 0.4

    # pSD and EXTBlock over the 0.04 um steps between the PCells' own (pSD.b, EXTB.b)
    for layer in ("psd", "extblock"):
        drawing.box(layer, extent.left, extent.bottom, extent.right, extent.top)

    # vertical Metal2 tracks left of the heads, packed from the inside; nets that leave the
    # array run down past its bottom
    bottom = -1.2
    joints = {}
    for head_x, head_y, net in heads:
        joints.setdefault(net, []).append((head_x, head_y))
    spans = sorted((bottom if net in exits else min(p[1] for p in points),
                    max(p[1] for p in points), net) for net, points in joints.items())
    places, ends = {}, []
    for low, high, net in spans:
        track = next((t for t, end in enumerate(ends) if end + 0.6 < low), len(ends))
        if track == len(ends):
            ends.append(high)
        else:
            ends[track] = high
        x = min(head[0] for head in heads) - 0.9 - track * TRACK_PITCH
        for head_x, head_y in joints[net]:
            drawing.box("m1", x - 0.15, head_y - 0.15, head_x + 0.15, head_y + 0.15)
            drawing.box("v1", x - 0.095, head_y - 0.095, x + 0.095, head_y + 0.095)
        drawing.box("m2", x - 0.1, low if net in exits else low - 0.145, x + 0.1, high + 0.145)
        if net in exits:
            places.setdefault(net, []).append(x)
    return places, bottom, top


# amplifier below the array: pmos row, input pair, tail mirror, each with its own tracks

def pair_row(drawing, elements, y):
    """Halves in common centroid (A B B A) with a dummy finger at each end."""
    first, second = elements["xm1"], elements["xm2"]
    order = [first, second, second, first]
    half_fingers = first.fingers // 2
    finger = first.um("w") / first.fingers
    x = LEFT
    devices = []
    dummy = Mos(drawing, first, x, y, w=finger, fingers=1, nets=["AVSS", "AVSS", "AVSS"])
    devices.append(dummy)
    x = dummy.body.right + 0.4
    for element in order:
        half = Mos(drawing, element, x, y, w=element.um("w") / 2, fingers=half_fingers)
        devices.append(half)
        x = half.body.right + 0.4
    devices.append(Mos(drawing, first, x, y, w=finger, fingers=1, nets=["AVSS", "AVSS", "AVSS"]))
    return devices


def row_of(drawing, elements, names, y, gap=0.4):
    devices, x = [], LEFT
    for name in names:
        device = Mos(drawing, elements[name], x, y)
        devices.append(device)
        x = device.body.right + gap
    return devices


def amplifier(drawing, elements, top, left):
    # rows from the top down
    avss_top = top - 1.0
    avdd = avss_top - 2.2
    p_height = elements["xm3"].um("w") / elements["xm3"].fingers
    p_tracks = {net: avdd - 1.0 - i * PITCH for i, net in enumerate(("nm", "nmf", "vcmf", "VCM"))}
    p_row = p_tracks["VCM"] - 0.42 - p_height
    p_gate = p_row - 0.5
    well_bottom = p_gate - 0.5
    pair_tracks = {"AVSS": well_bottom - 1.2}
    pair_tracks["tail"] = pair_tracks["AVSS"] - PITCH
    pair_tracks["nm"] = pair_tracks["tail"] - PITCH
    pair_tracks["VCM"] = pair_tracks["nm"] - PITCH
    n_height = elements["xm1"].um("w") / elements["xm1"].fingers
    pair_y = pair_tracks["VCM"] - 0.42 - n_height
    # the dummies' gate track runs between the two inputs, which keeps VCM off the divider tap
    pair_gates = {"inp": pair_y - 0.5, "AVSS": pair_y - 0.5 - PITCH,
                  "VCM": pair_y - 0.5 - 2 * PITCH}
    mirror_gates = {"nb": pair_gates["VCM"] - 0.8, "FAST": pair_gates["VCM"] - 0.8 - PITCH}
    m_height = max(elements[n].um("w") / elements[n].fingers
                   for n in ("xmb", "xmt", "xmf", "xms", "xs3", "xs4"))
    mirror_y = mirror_gates["FAST"] - 0.5 - m_height
    mirror_nets = ("nb", "tail", "fleg", "nm", "nmf", "vcmf", "VCM")
    mirror_tracks = {net: mirror_y - 0.42 - i * PITCH for i, net in enumerate(mirror_nets)}
    avss_bottom = min(mirror_tracks.values()) - 0.95

    # pmos mirror: gates down, strips up to its tracks and the rail
    pmos = row_of(drawing, elements, ["xm3f", "xm3", "xm4", "xm4f"], p_row)
    for device in pmos:
        device.gate_to(p_gate)
        for index, net in enumerate(device.nets):
            if net == "AVDD":
                device.strip_to(index, avdd - 0.3, pad=False)
            else:
                device.strip_to(index, p_tracks[net])

    # input pair: strips up, gates down
    pair = pair_row(drawing, elements, pair_y)
    for device in pair:
        device.gate_to(pair_gates[device.gate_net])
        for index, net in enumerate(device.nets):
            device.strip_to(index, pair_tracks[net])

    # tail mirror: gates up, strips down
    mirror = row_of(drawing, elements, ["xmb", "xmt", "xmf", "xms", "xs3", "xs4"], mirror_y)
    for device in mirror:
        device.gate_to(mirror_gates[device.gate_net])
        for index, net in enumerate(device.nets):
            if net == "AVSS":
                device.strip_to(index, avss_bottom + 0.3, pad=False)
            else:
                device.strip_to(index, mirror_tracks[net])

    # risers, each at its own column right of the rows
    right = max(d.body.right for d in pmos + pair + mirror) + 0.8
    columns = {}
    x = right + 1.0
    for net in ("nm", "VCM", "tail", "nb", "AVSS", "nmf", "vcmf"):
        columns[net] = x
        x += 0.8
    link(drawing, "nm", columns["nm"], [p_tracks["nm"], pair_tracks["nm"], p_gate,
                                        mirror_tracks["nm"]])
    link(drawing, "VCM", columns["VCM"], [p_tracks["VCM"], pair_tracks["VCM"], pair_gates["VCM"],
                                          mirror_tracks["VCM"]])
    for net in ("nmf", "vcmf"):
        link(drawing, net, columns[net], [p_tracks[net], mirror_tracks[net]])
    link(drawing, "tail", columns["tail"], [pair_tracks["tail"], mirror_tracks["tail"]])
    link(drawing, "nb", columns["nb"], [mirror_gates["nb"], mirror_tracks["nb"]])
    link(drawing, "AVSS", columns["AVSS"], [pair_tracks["AVSS"], pair_gates["AVSS"]],
         lands=[avss_bottom, avss_top])

    # rails, well and ties
    end = x + 0.5
    rail(drawing, left, end, avss_top, tap="p")
    rail(drawing, left, end, avss_bottom, tap="p")
    rail(drawing, LEFT - 0.6, end, avdd, tap="n")
    drawing.box("nwell", LEFT - 0.9, well_bottom, end + 0.3, avdd + 0.46)
    drawing.box("psd", LEFT - 0.3, p_row - 0.3, max(d.body.right for d in pmos) + 0.3,
                p_row + p_height + 0.3)
    for side in (pair[0].body.left - 0.9, pair[-1].body.right + 0.6):
        drawing.pcell("ptap1", {"w": "0.3u", "l": "%gu" % (n_height + 1.0)},
                      pya.DTrans(side, pair_y - 0.5))
        drawing.box("m1", side, pair_y - 0.5, side + 0.3, pair_y + n_height + 0.5)
        middle = pair_y + n_height / 2
        link(drawing, "AVSS", side + 0.15, [], lands=[avss_bottom], ends=[middle])
        stack(drawing, side + 0.15, middle, 1, 3)

    return {"avss_top": avss_top, "avss_bottom": avss_bottom, "avdd": avdd, "right": end,
            "inp": pair_gates["inp"], "nb": mirror_gates["nb"], "FAST": mirror_gates["FAST"],
            "VCM": columns["VCM"], "VCM_top": p_tracks["VCM"], "left": left}


# decoupling beside the array, top plates joined on TopMetal1

def decoupling(drawing, elements, x0, y0):
    caps = [e for e in elements.values() if e.model == "cap_cmim"]
    size = max(max(c.um("w"), c.um("l")) for c in caps)
    step = size + 2.2
    for position, element in enumerate(caps):
        x = x0 + (position % 2) * step
        y = y0 + (position // 2) * step
        drawing.pcell("cmim", {"w": "%gu" % element.um("w"), "l": "%gu" % element.um("l")},
                      pya.DTrans(x, y))
        drawing.placed.append(element.name)
        drawing.box("m5", x - 0.6, y - 0.6, x + element.um("w") + 0.6, y + element.um("l") + 0.6)
    span = 2 * step - 2.2
    rows = (len(caps) + 1) // 2
    height = rows * step - 2.2

    # plates: bottom plates merged on Metal5, tops on TopMetal1 down to an island below
    drawing.box("m5", x0 - 0.6, y0 - 0.6, x0 + span + 0.6, y0 + height + 0.6)
    drawing.box("tm1", x0, y0, x0 + span, y0 + height)
    island = (x0 - 3.0, y0 - 2.0)
    drawing.box("tm1", island[0] - 0.82, island[1] - 0.82, x0 + 2.0, y0 + 2.0)
    drawing.box("tv1", island[0] - 0.21, island[1] - 0.21, island[0] + 0.21, island[1] + 0.21)
    drawing.box("m5", island[0] - 0.31, island[1] - 0.31, island[0] + 0.31, island[1] + 0.31)
    return island, (x0, x0 + span)


def main():
    elements = read_netlist(os.getcwd())
    drawing = Drawing("esker_vcm")
    inp, nb, vref = elements["xr2"].nodes[1], elements["xrb"].nodes[1], elements["xr1"].nodes[0]
    places, bottom, top = resistor_array(drawing, elements, {inp, nb, vref, "AVSS"})
    left = min(x for xs in places.values() for x in xs) - 0.8
    amp = amplifier(drawing, elements, bottom - 0.6, left)

    # divider tap and bias down from the array to their rows
    for net, y in ((inp, amp["inp"]), (nb, amp["nb"])):
        x = places[net][0]
        link(drawing, net, x, [y], lands=[bottom + 0.3])
    for x in places["AVSS"]:
        drawing.box("m2", x - 0.1, amp["avss_top"], x + 0.1, bottom)
    drawing.label("m2.label", vref, places[vref][0], bottom + 0.3)

    # decoupling above the array, ground through a stack at each corner
    base = top + 4.0
    island, (left, right) = decoupling(drawing, elements, 0.0, base)
    # two straps narrower than Metal5's slit width
    for low, high in ((left - 0.6, left + 19.0), (right - 19.0, right + 0.6)):
        drawing.box("m5", low, amp["avss_top"] - 0.3, high, base)
    for x in (left + 1.0, right - 1.0):
        stack(drawing, x, amp["avss_top"], 2, 5)

    # output: from the island over to the riser on Metal4
    stack(drawing, island[0], island[1], 3, 5)
    column = amp["VCM"]
    drawing.box("m4", min(column, island[0]) - 0.19, island[1] - 0.19,
                max(column, island[0]) + 0.19, island[1] + 0.19)
    stack(drawing, column, island[1], 3, 4)
    drawing.box("m3", column - 0.1, amp["VCM_top"], column + 0.1, island[1])

    # ports
    drawing.label("m3.label", "VCM", column, island[1])
    drawing.label("m2.label", "FAST", amp["right"] - 1.0, amp["FAST"])
    drawing.label("m2.label", "AVDD", LEFT, amp["avdd"])
    drawing.label("m2.label", "AVSS", amp["left"] + 0.5, amp["avss_bottom"])
    drawing.point("FAST", amp["right"] - 1.0, amp["FAST"])

    drawing.tracks()
    drawing.complete(elements)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)


main()

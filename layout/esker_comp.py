import os
import re

import pya

NETLISTS = ["analog/esker_comp.spice", "analog/esker_preamp.spice", "analog/esker_latch.spice"]
OUTPUT = "build/layout/esker_comp.gds"

GRID = 0.005
PITCH = 0.48
RAIL_GAP = 0.65
ROW_PITCH = 0.9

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


def read_netlists(root):
    circuits, ports = {}, {}
    for path in NETLISTS:
        lines = []
        for raw in open(os.path.join(root, path)):
            text = raw.split(";")[0].rstrip()
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:]
            else:
                lines.append(text)
        current = None
        for text in lines:
            words = text.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = circuits[words[1]] = {}
                ports[words[1]] = words[2:]
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None and words[0][0] in "xX":
                params = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
                rest = [w for w in words[1:] if "=" not in w]
                current[words[0].lower()] = Element(words[0].lower(), rest[:-1], rest[-1], params)
    return flatten(circuits, ports)


def flatten(circuits, ports, top="esker_comp"):
    """Each block's elements with their nodes renamed to nets of the top cell: a port takes
    the instance's net, an inner node becomes INSTANCE_NODE as in the extracted netlist."""
    blocks = {"": {}}
    for name, element in circuits[top].items():
        if element.model in circuits:
            mapping = dict(zip(ports[element.model], element.nodes))
            blocks[element.model] = {
                key: Element("%s.%s" % (name, key),
                             [mapping.get(n, "%s_%s" % (name, n)) for n in inner.nodes],
                             inner.model, inner.params)
                for key, inner in circuits[element.model].items()}
        else:
            blocks[""][name] = element
    return blocks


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
        self.gate_contacts = []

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

    def width(self, kind, w, l, fingers):
        scratch = pya.Layout()
        scratch.technology_name = "sg13g2"
        params = {"w": "%gu" % w, "l": "%gu" % l, "ng": fingers}
        cell = scratch.create_cell(kind, "SG13_dev", params)
        return cell.dbbox_per_layer(scratch.find_layer(*LAYERS["activ"])).width()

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
        """Every Metal2 track is drawn as one piece a net, from its first via to its last."""
        for y, nets in sorted(self.points.items()):
            for xs in nets.values():
                left, right = min(xs) - 0.2, max(xs) + 0.2
                if right - left < 0.72:
                    middle = (left + right) / 2
                    left, right = middle - 0.36, middle + 0.36
                self.box("m2", left, y - 0.1, right, y + 0.1)

    def complete(self, blocks):
        """Every device of the schematic is drawn, so one added there can not go missing."""
        expected = {e.name for elements in blocks.values() for e in elements.values()
                    if e.model in MOS or e.model in ("rppd", "cap_cmim")}
        missing = sorted(expected - set(self.placed))
        if missing:
            raise RuntimeError("not drawn: %s" % " ".join(missing))


class Frame:
    """Local coordinates that map onto the drawing by a mirror and a shift."""

    def __init__(self, drawing, x=0.0, y=0.0, flip_x=False, flip_y=False):
        self.drawing = drawing
        code = {(False, False): pya.DTrans.R0, (True, False): pya.DTrans.M90,
                (False, True): pya.DTrans.M0, (True, True): pya.DTrans.R180}[(flip_x, flip_y)]
        self.trans = pya.DTrans(code, pya.DVector(x, y))

    def point(self, u, v):
        p = self.trans * pya.DPoint(u, v)
        return p.x, p.y

    def box(self, layer, u1, v1, u2, v2):
        b = self.trans * pya.DBox(u1, v1, u2, v2)
        return self.drawing.box(layer, b.left, b.bottom, b.right, b.top)

    def label(self, layer, text, u, v):
        self.drawing.label(layer, text, *self.point(u, v))


class Mos:
    """One kit nmos or pmos PCell, its source and drain strips named by net from the left."""

    def __init__(self, frame, element, u, v, order="sd", w=None, fingers=None, nets=None):
        self.frame, self.element = frame, element
        drawing = frame.drawing
        fingers = fingers or element.fingers
        width = w if w is not None else element.um("w")
        params = {"w": "%gu" % width, "l": "%gu" % element.um("l"), "ng": fingers}
        trans = pya.DTrans(u, v)
        self.cell = drawing.pcell(MOS[element.model], params, frame.trans * trans)
        drawing.placed.append(element.name)
        self.strips = drawing.cell_boxes(self.cell, "m1", trans)
        self.polys = drawing.cell_boxes(self.cell, "poly", trans)
        self.body = pya.DBox()
        for b in drawing.cell_boxes(self.cell, "activ", trans):
            self.body += b
        drain, gate, source = (nets or element.nodes)[:3]
        self.gate_net = gate
        first, second = (source, drain) if order == "sd" else (drain, source)
        self.nets = [first if i % 2 == 0 else second for i in range(len(self.strips))]
        if len(self.strips) != fingers + 1:
            raise RuntimeError("%s: %d strips for %d fingers"
                               % (element.name, len(self.strips), fingers))

        # the PCell leaves a finger under 0.3 um that is no multiple of 10 nm without contacts
        contacts = drawing.cell_boxes(self.cell, "cont", trans)
        for strip in self.strips:
            if not any(strip.contains(c.center()) for c in contacts):
                raise RuntimeError("%s drawn without contacts, width %g" % (element.name, width))
        for strip in self.strips:
            frame.box("m1", strip.left, strip.bottom, strip.right, strip.top)
        for poly in self.polys:
            frame.box("poly", poly.left, poly.bottom, poly.right, poly.top)

    def centre(self, index):
        return (self.strips[index].left + self.strips[index].right) / 2

    def middle(self):
        return (self.body.bottom + self.body.top) / 2

    def strip_to(self, index, v, pad=True):
        strip, net = self.strips[index], self.nets[index]
        end = 0.145 if pad else 0.0
        if v > strip.top:
            self.frame.box("m1", strip.left, strip.top, strip.right, v + end)
        elif v < strip.bottom:
            self.frame.box("m1", strip.left, v - end, strip.right, strip.bottom)
        if pad:
            via1(self.frame, self.centre(index), v, net)

    def gate_to(self, v, pad_u=None):
        """The PCells draw no gate contact: the fingers run on to a poly bar at v with a
        contact on each finger, or one contact at pad_u."""
        net, frame = self.gate_net, self.frame
        for poly in self.polys:
            if v > poly.top:
                frame.box("poly", poly.left, poly.top, poly.right, v + 0.15)
            else:
                frame.box("poly", poly.left, v - 0.15, poly.right, poly.bottom)
        centres = [(p.left + p.right) / 2 for p in self.polys] if pad_u is None else [pad_u]
        left = min(min(p.left for p in self.polys), min(centres) - 0.15)
        right = max(max(p.right for p in self.polys), max(centres) + 0.15)
        frame.box("poly", left, v - 0.15, right, v + 0.15)
        frame.box("m1", min(centres) - 0.16, v - 0.15, max(centres) + 0.16, v + 0.15)

        # the two rows of a bank meet on one gate row, so a contact that lands within a contact
        # pitch of one already drawn is left out: the poly and Metal1 bars join the two
        for c in centres:
            x, y = frame.point(c, v)
            near = [n for (cx, cy, n) in frame.drawing.gate_contacts
                    if abs(cy - y) < 0.01 and abs(cx - x) < 0.36]
            if near and any(n != net for n in near):
                raise RuntimeError("gate contact of %s too close to another net" % net)
            if near:
                continue
            frame.drawing.gate_contacts.append((x, y, net))
            frame.box("cont", c - 0.08, v - 0.08, c + 0.08, v + 0.08)
            via1(frame, c, v, net, pad=False)


def via1(frame, u, v, net, pad=True):
    if pad:
        frame.box("m1", u - 0.155, v - 0.155, u + 0.155, v + 0.155)
    frame.box("v1", u - 0.095, v - 0.095, u + 0.095, v + 0.095)
    frame.drawing.point(net, *frame.point(u, v))


def via2(frame, u, v, net):
    frame.box("v2", u - 0.095, v - 0.095, u + 0.095, v + 0.095)
    frame.drawing.point(net, *frame.point(u, v))


def link(frame, net, u, tracks, lands=(), ends=()):
    """A Metal3 riser at u with vias onto the net's tracks, vias onto Metal2 drawn already at
    lands, and plain ends."""
    reach = list(tracks) + list(lands)
    low, high = min(reach + list(ends)), max(reach + list(ends))
    low -= 0.145 if low in reach else 0.0
    high += 0.145 if high in reach else 0.0
    frame.box("m3", u - 0.1, low, u + 0.1, high)
    for v in tracks:
        via2(frame, u, v, net)
    for v in lands:
        frame.box("v2", u - 0.095, v - 0.095, u + 0.095, v + 0.095)


def stack(frame, u, v, low, high):
    for level in range(low, high):
        frame.box("v%d" % level, u - 0.095, v - 0.095, u + 0.095, v + 0.095)
    for level in range(low, high + 1):
        size = 0.155 if level == 1 else 0.19
        frame.box("m%d" % level, u - size, v - size, u + size, v + size)


def rail(frame, u1, u2, v, tap=None):
    """A supply rail on Metal1 and Metal2 over a substrate tie (ptap1) or a well tie."""
    frame.box("m1", u1, v - 0.3, u2, v + 0.3)
    frame.box("m2", u1, v - 0.3, u2, v + 0.3)
    count = int((u2 - u1 - 0.2) // 0.6)
    for i in range(count):
        c = (u1 + u2) / 2 + (i - (count - 1) / 2) * 0.6
        frame.box("v1", c - 0.095, v - 0.095, c + 0.095, v + 0.095)
    length = snap(u2 - u1 - 0.2)
    left = (u1 + u2) / 2 - length / 2
    if tap == "p":
        frame.drawing.pcell("ptap1", {"w": "%gu" % length, "l": "0.3u"},
                            frame.trans * pya.DTrans(left, v - 0.15))
    elif tap == "n":
        # own well tie: ntap1 also draws nBuLay, which is narrower than NBL.a here
        frame.box("activ", left, v - 0.15, left + length, v + 0.15)
        count = int((length + 0.04) // 0.34)
        for i in range(count):
            c = (u1 + u2) / 2 + (i - (count - 1) / 2) * 0.34
            frame.box("cont", c - 0.08, v - 0.08, c + 0.08, v + 0.08)


def resistor(frame, length, u, v):
    """A horizontal rppd piece 0.5 um wide whose body starts at u; returns its head centres."""
    frame.drawing.pcell("rppd", {"w": "0.5u", "l": "%gu" % length},
                        frame.trans * pya.DTrans(pya.DTrans.R90, pya.DVector(u + length, v)))
    return (u - 0.28, v + 0.25), (u + length + 0.28, v + 0.25)


def mim(frame, u, v, w, l):
    """A cap_cmim with its lower left corner at (u, v). The top plate is led out on
    TopMetal1 to a Metal5 island on the right, whose centre is returned."""
    frame.drawing.pcell("cmim", {"w": "%gu" % w, "l": "%gu" % l}, frame.trans * pya.DTrans(u, v))
    middle = v + l / 2
    island = u + w + 1.21

    # the TopMetal1 strap is 1.64 um high (TM1.a) over the whole cap, wider than a small cap's plate
    frame.box("tm1", u - 0.25, middle - 0.82, island + 0.63, middle + 0.82)
    frame.box("tv1", island - 0.21, middle - 0.21, island + 0.21, middle + 0.21)
    frame.box("m5", island - 0.31, middle - 0.31, island + 0.31, middle + 0.31)
    frame.box("m5", u - 0.6, v - 0.6, u + w + 0.6, v + l + 0.6)
    return island, middle


# lower band: input pair on the axis, bias below it, a trim bank on either side

GATE_ROW = 2 * PITCH + 0.42


def pair(drawing, preamp):
    """ABBA input pair with a dummy finger at each end; each half keeps the finger width."""
    order = [preamp["xminp"], preamp["xminn"], preamp["xminn"], preamp["xminp"]]
    finger = order[0].um("w") / order[0].fingers
    half_width = drawing.width("nmos", order[0].um("w") / 2, order[0].um("l"),
                               order[0].fingers // 2)
    dummy_width = drawing.width("nmos", finger, order[0].um("l"), 1)
    frame = Frame(drawing)
    halves = []
    u = -2 * half_width - 1.5 * 0.4
    for element in order:
        halves.append(Mos(frame, element, u, GATE_ROW, w=element.um("w") / 2,
                          fingers=element.fingers // 2))
        u += half_width + 0.4
    top = halves[0].body.top
    outn, inp, tail = order[0].nodes[:3]
    outp, inn = order[1].nodes[:2]
    rows = {tail: top + 0.42, outp: top + 0.42 + PITCH, outn: top + 0.42 + 2 * PITCH}
    rail_v = rows[outn] + RAIL_GAP
    inputs = {inp: PITCH, inn: -PITCH}
    for half in halves:
        half.gate_to(inputs[half.gate_net])
        for index, net in enumerate(half.nets):
            half.strip_to(index, rows[net])

    # dummies
    edge = 2 * half_width + 1.5 * 0.4 + 0.4
    for u in (-edge - dummy_width, edge):
        dummy = Mos(frame, order[0], u, GATE_ROW, w=finger, fingers=1,
                    nets=["AVSS", "AVSS", "AVSS"])
        dummy.gate_to(2 * PITCH)
        for index in range(2):
            dummy.strip_to(index, rail_v - 0.3, pad=False)
        link(frame, "AVSS", dummy.polys[0].center().x, [2 * PITCH], lands=[rail_v])
    return halves, rows, rail_v, edge + dummy_width


def bias(drawing, preamp):
    """Bias diode among the tail devices (m of them) below the pair, gates up."""
    frame = Frame(drawing)
    tail, diode = preamp["xmtail"], preamp["xmbias"]
    width = drawing.width("nmos", tail.um("w"), tail.um("l"), 1)
    bottom = -GATE_ROW - max(tail.um("w"), diode.um("w"))
    rows = {tail.nodes[0]: bottom - 0.42, diode.nodes[0]: bottom - 0.42 - PITCH}
    rail_v = rows[diode.nodes[0]] - RAIL_GAP
    elements = [tail] * int(tail.params.get("m", "1"))
    elements.insert(len(elements) // 2, diode)
    pitch = width + 0.4
    devices = []
    for position, element in enumerate(elements):
        u = (position - len(elements) / 2) * pitch + 0.3
        device = Mos(frame, element, u, bottom, order="ds" if element is diode else "sd")
        device.gate_to(-2 * PITCH)
        for index, net in enumerate(device.nets):
            if net == "AVSS":
                device.strip_to(index, rail_v + 0.3, pad=False)
            else:
                device.strip_to(index, rows[net])
        devices.append(device)
    return devices, rows, rail_v, len(elements) / 2 * pitch + 0.3


def bank_rows(preamp):
    """Rows of a bank in its own frame, measured from the input channel, each as high as its
    tallest device."""
    def height(*prefixes):
        return max(max(e.um("w") for k, e in preamp.items() if k.startswith(prefixes)), 0.3)

    rows = {"out": [GATE_ROW + height("xmtp", "xmtn", "xmsp", "xmsn") + 0.42 + i * PITCH
                    for i in range(3)]}
    rows["avss"] = rows["out"][2] + RAIL_GAP
    rows["n"] = rows["avss"] + 0.6
    rows["gate"] = rows["n"] + height("xbn") + 0.42
    rows["p"] = rows["gate"] + 0.42
    rows["avdd"] = rows["p"] + height("xbp") + RAIL_GAP
    rows["top"] = rows["avdd"] + 0.6
    return rows


def bank(drawing, preamp, side, origin, rows):
    """Bits 8 to 15 in a row above the input channel, 0 to 7 below it. Bank p is drawn as
    the mirror image of bank n, so unit k of one faces unit k of the other."""
    mirror = side == "p"
    frames = [Frame(drawing, x=-origin if mirror else origin, flip_x=mirror, flip_y=not upper)
              for upper in (True, False)]
    ends = []
    for frame, bits in zip(frames, (range(8, 16), range(0, 8))):
        u = 0.3
        for bit in bits:
            u = trim_slice(frame, preamp, side, bit, u, rows)
        ends.append(u)
    end = max(ends)
    for frame in frames:
        rail(frame, 0.0, end + 1.2, rows["avss"], tap="p")
        rail(frame, 0.3, end + 1.8, rows["avdd"], tap="n")
        frame.box("nwell", 0.0, rows["p"] - 0.31, end + 2.1, rows["avdd"] + 0.46)
        frame.box("psd", 0.3, rows["p"] - 0.3, end, rows["avdd"] - RAIL_GAP + 0.3)
    return end


def trim_slice(frame, preamp, side, bit, u, rows):
    """The unit (or the two series half units) with its tail switch beside it, and the two
    inverters above that rebuffer its trim input. Returns where the next slice starts."""
    names = ["xmt%s%d" % (side, bit)] if bit else ["xmt%s0a" % side, "xmt%s0b" % side]
    outputs = {preamp["xminp"].nodes[0], preamp["xminn"].nodes[0]}
    tail = preamp["xminp"].nodes[2]

    def track(net):
        if net in outputs:
            return rows["out"][2]
        return rows["out"][1] if net == tail else rows["out"][0]

    # units and switch
    for name in names:
        unit = Mos(frame, preamp[name], u, GATE_ROW, order="ds")
        unit.gate_to(0.0)
        for index, net in enumerate(unit.nets):
            unit.strip_to(index, track(net))
        u += unit.body.width() + 0.3
    switch = Mos(frame, preamp["xms%s%d" % (side, bit)], u, GATE_ROW, order="ds")
    switch.gate_to(2 * PITCH)
    for index, net in enumerate(switch.nets):
        switch.strip_to(index, track(net))

    # input buffer
    inverters = {}
    for stage, offset in (("b", -0.6), ("a", 0.42)):
        n = Mos(frame, preamp["xbn%s%d%s" % (side, bit, stage)], u + offset, rows["n"], order="ds")
        p = Mos(frame, preamp["xbp%s%d%s" % (side, bit, stage)], u + offset, rows["p"], order="ds")
        n.strip_to(1, rows["avss"] + 0.3, pad=False)
        p.strip_to(1, rows["avdd"] - 0.3, pad=False)
        pad = n.centre(1) + (0.3 if stage == "a" else 0.0)
        n.gate_to(rows["gate"], pad)
        p.gate_to(rows["gate"], pad)
        for device in (n, p):
            stack(frame, device.centre(0), device.middle(), 1, 3)
        inverters[stage] = (n, pad, [n.middle(), p.middle()])
    n, _, middles = inverters["b"]
    link(frame, n.nets[0], n.centre(0), [2 * PITCH], lands=middles)
    n, pad, middles = inverters["a"]
    link(frame, n.nets[0], n.centre(0), [rows["gate"]], lands=middles)
    link(frame, n.gate_net, pad, [rows["gate"]], ends=[rows["top"]])
    frame.label("m3.label", n.gate_net, pad, rows["top"])
    return u + switch.body.width() + 0.45


def lower_band(drawing, preamp):
    frame = Frame(drawing)
    halves, rows, centre_rail, pair_edge = pair(drawing, preamp)
    devices, bias_rows, bias_rail, bias_edge = bias(drawing, preamp)
    outn, inp, tail = preamp["xminp"].nodes[:3]
    outp, inn = preamp["xminn"].nodes[:2]
    bias_net = preamp["xmbias"].nodes[0]

    # columns between the pair and the banks
    tie = pair_edge + 0.45
    x = {"riser": tie + 0.6, "tail": tie + 1.2, "out": tie + 1.75}
    x["bank"] = max(tie + 2.3, bias_edge + 0.5)
    bank_row = bank_rows(preamp)
    end = max(bank(drawing, preamp, "p", x["bank"], bank_row),
              bank(drawing, preamp, "n", x["bank"], bank_row))

    # inputs, as mirror images about the axis
    reach = max(half.polys[-1].center().x for half in halves if half.gate_net == inp)
    for net, sign in ((inp, -1), (inn, 1)):
        v = -sign * PITCH
        drawing.point(net, sign * x["tail"], 0.0)
        drawing.point(net, sign * x["tail"], v)
        drawing.point(net, -sign * reach, v)
        frame.box("m2", sign * x["tail"] - 0.1, min(0.0, v), sign * x["tail"] + 0.1, max(0.0, v))

    # outputs down to both rows of the banks and up to the loads; the output with the
    # shorter step down carries a stub, so the two stay mirror images
    for net, sign, v in ((outn, -1, rows[outn]), (outp, 1, rows[outp])):
        drawing.point(net, sign * x["out"], v)
        drawing.point(net, sign * x["out"], bank_row["out"][2])
        frame.box("m2", sign * x["out"] - 0.1, bank_row["out"][2], sign * x["out"] + 0.1,
                  rows[outn] + 0.1)
        link(frame, net, sign * x["out"], [bank_row["out"][2], -bank_row["out"][2]])
        link(frame, net, -sign * x["riser"], [v], ends=[centre_rail + 0.6])
        drawing.point(net, -sign * x["riser"], v)

    # tail and bias
    for sign in (-1, 1):
        drawing.point(tail, sign * x["tail"], rows[tail])
        frame.box("m2", sign * x["tail"] - 0.1, bank_row["out"][1], sign * x["tail"] + 0.1,
                  rows[tail])
        link(frame, tail, sign * x["tail"], [bank_row["out"][1], -bank_row["out"][1]])
    link(frame, tail, 0.0, [bias_rows[tail], rows[tail]])
    diode = [d for d in devices if d.element is preamp["xmbias"]][0]
    link(frame, bias_net, diode.centre(0), [bias_rows[bias_net], -2 * PITCH],
         ends=[centre_rail + 0.6])

    # substrate ties beside the pair, rails above and below it joined to the banks' rails
    for sign in (-1, 1):
        u = sign * tie - (0.3 if sign < 0 else 0.0)
        height = halves[0].body.height()
        drawing.pcell("ptap1", {"w": "0.3u", "l": "%gu" % height}, pya.DTrans(u, GATE_ROW))
        frame.box("m1", u, GATE_ROW, u + 0.3, centre_rail)
    rail(frame, -x["bank"], x["bank"], centre_rail, tap="p")
    rail(frame, -x["bank"], x["bank"], bias_rail, tap="p")
    for sign in (-1, 1):
        for low, high in ((bank_row["avss"] - 0.3, centre_rail + 0.3),
                          (bias_rail - 0.3, -bank_row["avss"] + 0.3)):
            frame.box("m1", sign * (x["bank"] - 0.3), low, sign * (x["bank"] + 0.05), high)
    return {"edge": x["bank"] + end, "bank_x": x["bank"], "bias_x": diode.centre(0),
            "riser": x["riser"], "top": centre_rail + 0.6, "bottom": bias_rail - 0.3,
            "bank": bank_row}


# middle band: resistor array between the two band-limit caps

def resistor_array(drawing, preamp, base):
    """Rows from the bottom: dummy, the two loads as ABBA halves, dummy, the bias resistor
    in five pieces. LVS joins the series pieces again; in simulation each piece adds its
    own contact resistance, under 1 % of the resistor."""
    frame = Frame(drawing)
    load_p, load_n, bias_r = preamp["xrloadp"], preamp["xrloadn"], preamp["xrbias"]
    if abs(load_n.um("l") - load_p.um("l")) > 1e-6:
        raise RuntimeError("the loads are drawn as equal halves of one length")
    for element in (load_p, load_n, bias_r):
        if element.um("w") != 0.5:
            raise RuntimeError("%s: the array is drawn for rppd 0.5 um wide" % element.name)
        drawing.placed.append(element.name)
    rows = [None, load_p, load_n, load_n, load_p, None] + [bias_r] * 5
    load_length, bias_length = load_p.um("l") / 2, bias_r.um("l") / 5
    heads = []
    for position, element in enumerate(rows):
        length = bias_length if element is bias_r else load_length
        heads.append(resistor(frame, length, -length / 2, base + position * ROW_PITCH))
    top = base + (len(rows) - 1) * ROW_PITCH + 0.5

    # pSD and EXTBlock of neighbouring pieces would leave gaps under pSD.b; SalBlock is left
    # to the PCells, because a wider SalBlock changes the length that extraction reads
    half = max(load_length, bias_length) / 2
    frame.box("psd", -half - 0.61, base - 0.18, half + 0.61, top + 0.18)
    frame.box("extblock", -half - 0.61, base - 0.2, half + 0.61, top + 0.2)
    load_head = load_length / 2 + 0.28
    outer = max(load_head, bias_length / 2 + 0.28)
    supply_exit, out_column, bias_column = load_head + 0.62, outer + 0.82, outer + 1.42

    def bar(a, b):
        frame.box("m1", a[0] - 0.15, min(a[1], b[1]) - 0.23, a[0] + 0.15,
                  max(a[1], b[1]) + 0.23)

    def leave(head, u):
        frame.box("m1", min(head[0], u) - 0.15, head[1] - 0.15, max(head[0], u) + 0.15,
                  head[1] + 0.15)

    # loads: halves of one load meet at one end, so both of its terminals are at the other
    joint = [heads[1][0], heads[4][0]]
    for head in joint:
        stack(frame, head[0], head[1], 1, 2)
    frame.box("m2", joint[0][0] - 0.1, joint[0][1], joint[0][0] + 0.1, joint[1][1])
    bar(heads[2][1], heads[3][1])
    stack(frame, heads[1][1][0], heads[1][1][1], 1, 4)
    leave(heads[2][0], -supply_exit)
    stack(frame, -supply_exit, heads[2][0][1], 1, 4)
    leave(heads[4][1], out_column)
    stack(frame, out_column, heads[4][1][1], 1, 3)
    leave(heads[3][0], -out_column)
    stack(frame, -out_column, heads[3][0][1], 1, 3)
    for row in (0, 5):
        for head in heads[row]:
            stack(frame, head[0], head[1], 1, 4)

    # bias resistor, the diode at the first piece and the reference at the last
    chain = heads[6:]
    for position in range(4):
        side = 1 - position % 2
        bar(chain[position][side], chain[position + 1][side])
    leave(chain[0][0], -bias_column)
    stack(frame, -bias_column, chain[0][0][1], 1, 3)
    leave(chain[4][1], bias_column)
    stack(frame, bias_column, chain[4][1][1], 1, 3)
    return {"supply": [heads[1][1], (-supply_exit, heads[2][0][1])],
            "ground": [head for row in (0, 5) for head in heads[row]], "low": chain[0][0][1],
            "high": chain[4][1][1], "top": top, "out_column": out_column,
            "bias_column": bias_column}


def middle_band(drawing, preamp, lower):
    frame = Frame(drawing)
    jog = lower["top"] + 0.3
    array = resistor_array(drawing, preamp, jog + 0.5)
    outn, outp = preamp["xrloadp"].nodes[1], preamp["xrloadn"].nodes[1]

    # outputs step out on Metal4 from the pair's risers to the columns beside the array
    for sign in (1, -1):
        stack(frame, sign * lower["riser"], jog, 3, 4)
        stack(frame, sign * array["out_column"], jog, 3, 4)
        frame.box("m4", sign * lower["riser"], jog - 0.1, sign * array["out_column"], jog + 0.1)
        frame.box("m3", sign * lower["riser"] - 0.1, lower["top"], sign * lower["riser"] + 0.1,
                  jog)
    stack(frame, lower["bias_x"], jog - 0.6, 3, 4)
    stack(frame, -array["bias_column"], jog - 0.6, 3, 4)
    frame.box("m4", -array["bias_column"], jog - 0.7, lower["bias_x"], jog - 0.5)
    frame.box("m3", -array["bias_column"] - 0.1, jog - 0.6, -array["bias_column"] + 0.1,
              array["low"])

    # band-limit caps, top plates on the outputs
    caps = []
    for net, sign in ((outp, -1), (outn, 1)):
        element = [e for e in preamp.values() if e.model == "cap_cmim" and e.nodes[0] == net][0]
        side = Frame(drawing, flip_x=sign > 0)
        w, l = element.um("w"), element.um("l")
        u = -array["out_column"] - 1.21 - w
        island = mim(side, u, array["top"] - 2.0 - l, w, l)
        drawing.placed.append(element.name)
        stack(side, island[0], island[1], 3, 5)
        caps.append((sign, u, w))
    return array, caps


# top band: latch, clock gate and output buffer in one CMOS row, gates between nmos and pmos

LATCH_COLUMNS = [
    # name, nmos (element, order), pmos [(element, order)]; a leading dot is a core element
    ("clock", ("xmcn1", "ds"), [("xmcp1", "ds")]),
    ("enable", ("xmen1", "ds"), [("xmep1", "sd")]),
    ("clock buffer", ("xmcn2", "ds"), [("xmcp2", "ds")]),
    ("load qb", (".xmdn1", "ds"), [(".xmdp1", "ds")]),
    ("nor q", ("xmsn2", "sd"), [("xmsp2", "ds")]),
    ("nor sp", ("xmsn1", "ds"), [("xmsp1", "ds")]),
    ("input p riser", None, []),
    ("isolate p", ("xmon1", "ds"), [("xmop1", "ds")]),
    ("regenerate p", ("xmnp", "ds"), [("xmpp", "ds")]),
    ("input p", ("xminp", "sd"), [("xmrp", "ds"), ("xmrxp", "sd")]),
    ("tail", ("xmtail", "ds"), []),
    ("input n", ("xminn", "sd"), [("xmrxn", "ds"), ("xmrn", "sd")]),
    ("regenerate n", ("xmnn", "sd"), [("xmpn", "sd")]),
    ("isolate n", ("xmon2", "sd"), [("xmop2", "sd")]),
    ("input n riser", None, []),
    ("nor sn", ("xmrn1", "sd"), [("xmrp1", "sd")]),
    ("nor qb", ("xmrn2", "ds"), [("xmrp2", "sd")]),
    ("drive q", (".xmon1", "ds"), [(".xmop1", "ds")]),
    ("drive cmp", (".xmon2", "ds"), [(".xmop2", "ds")]),
]

# gate tracks from the nmos side up; a column that holds an nmos and a pmos with different
# gates needs the nmos gate on the lower track, so the pair's inputs sit below the clock
GATE_TRACKS = {"OUTP": 0, "OUTN": 0, "CLK": 0, "xlatch_outn": 1, "xlatch_clkb": 1, "cmpb": 1,
               "xlatch_outp": 2, "EN": 2, "xlatch_sp": 3, "xlatch_sn": 3, "Q": 4, "QB": 5,
               "xlatch_clki": 6}
LOWER_TRACKS = {"xlatch_tail": 1}

# risers: net, column, row and strip
LATCH_RISERS = [
    ("xlatch_clkb", "clock", "n", 0), ("xlatch_clki", "clock buffer", "n", 0),
    ("qbb", "load qb", "n", 0), ("QB", "nor q", "p", 0), ("xlatch_sp", "isolate p", "n", 0),
    ("xlatch_outp", "regenerate p", "n", 0), ("xlatch_xp", "regenerate p", "n", 1),
    ("xlatch_xp", "input p", "p", 1), ("xlatch_xn", "input n", "p", 0),
    ("xlatch_xn", "regenerate n", "n", 0), ("xlatch_outn", "regenerate n", "n", 1),
    ("xlatch_sn", "isolate n", "n", 1), ("Q", "nor qb", "p", 1), ("cmpb", "drive q", "n", 0),
    ("CMP", "drive cmp", "n", 0),
]


def latch_band(drawing, blocks, base):
    frame = Frame(drawing)
    latch, core = blocks["esker_latch"], blocks[""]

    def element(name):
        return core[name[1:]] if name.startswith(".") else latch[name]

    # columns packed from the left, then shifted to put the tail on the axis
    widths = []
    for _, nmos, pmos in LATCH_COLUMNS:
        if nmos is None:
            widths.append(0.2)
            continue
        n = element(nmos[0])
        n_width = drawing.width("nmos", n.um("w"), n.um("l"), n.fingers)
        p_width = sum(drawing.width("pmos", element(p).um("w"), element(p).um("l"), 1)
                      for p, _ in pmos) + 0.4 * max(0, len(pmos) - 1)
        widths.append(max(n_width, p_width))
    lefts, u = [], 0.0
    for width in widths:
        lefts.append(u)
        u += width + 0.5
    centre = [c[0] for c in LATCH_COLUMNS].index("tail")
    shift = -(lefts[centre] + widths[centre] / 2)
    lefts = [left + shift for left in lefts]

    # rows
    n_height = max(element(c[1][0]).um("w") / element(c[1][0]).fingers
                   for c in LATCH_COLUMNS if c[1])
    p_height = max(element(p).um("w") for c in LATCH_COLUMNS for p, _ in c[2])
    avss = base + 0.3
    lower = [avss + RAIL_GAP + PITCH, avss + RAIL_GAP]
    n_row = lower[0] + 0.42
    gates = [n_row + n_height + 0.42 + i * PITCH for i in range(7)]
    p_row = gates[-1] + 0.42
    upper = p_row + p_height + 0.42
    avdd = upper + RAIL_GAP

    # devices
    devices, inputs = {}, []
    for (name, nmos, pmos), left, width in zip(LATCH_COLUMNS, lefts, widths):
        if nmos is None:
            inputs.append(left + width / 2)
            continue
        devices[(name, "n")] = Mos(frame, element(nmos[0]), left, n_row, order=nmos[1])
        u = left
        for position, (p_name, p_order) in enumerate(pmos):
            p = Mos(frame, element(p_name), u, p_row, order=p_order)
            devices[(name, "p%d" % position)] = p
            u += p.body.width() + 0.4

    # strips to the rails and to the tracks of nets with more than one strip in a row
    counts = {}
    for (name, row), device in devices.items():
        for net in device.nets:
            counts[(row[0], net)] = counts.get((row[0], net), 0) + 1
    for (name, row), device in devices.items():
        nmos = row == "n"
        for index, net in enumerate(device.nets):
            if net == ("AVSS" if nmos else "AVDD"):
                device.strip_to(index, avss + 0.3 if nmos else avdd - 0.3, pad=False)
            elif counts[(row[0], net)] > 1:
                device.strip_to(index, lower[LOWER_TRACKS.get(net, 0)] if nmos else upper)
        device.gate_to(gates[GATE_TRACKS[device.gate_net]])
        partner = devices.get((name, "p0"))
        if nmos and partner is not None and partner.gate_net == device.gate_net:
            if len(device.polys) != 1 or len(partner.polys) != 1:
                raise RuntimeError("%s: a shared gate column has one finger" % name)
            frame.box("poly", device.polys[0].left, device.polys[0].top, device.polys[0].right,
                      partner.polys[0].bottom)

    # risers through the rows; a net with one strip in a row lands on it where it stands
    risers = {}
    for net, name, row, index in LATCH_RISERS:
        device = devices[(name, "n" if row == "n" else "p0")]
        if row == "p" and net not in device.nets:
            device = devices[(name, "p1")]
        if device.nets[index] != net:
            raise RuntimeError("%s is not on %s strip %d" % (net, name, index))
        x = device.centre(index)
        tracks, lands = [], []
        for side, track in (("n", lower[LOWER_TRACKS.get(net, 0)]), ("p", upper)):
            if counts.get((side, net), 0) > 1:
                tracks.append(track)
            elif counts.get((side, net), 0) == 1:
                owner = [d for (c, r), d in devices.items() if r[0] == side and net in d.nets][0]
                if abs(owner.centre(owner.nets.index(net)) - x) < 1e-6:
                    stack(frame, x, owner.middle(), 1, 3)
                    lands.append(owner.middle())
        if net in GATE_TRACKS:
            tracks.append(gates[GATE_TRACKS[net]])
        link(frame, net, x, tracks, lands=lands)
        risers.setdefault(net, []).append((x, tracks + lands))

    # rails and wells
    left, right = lefts[0] - 0.5, lefts[-1] + widths[-1] + 0.5
    rail(frame, left, right, avss, tap="p")
    rail(frame, left, right, avdd, tap="n")
    frame.box("nwell", left - 0.3, p_row - 0.31, right + 0.3, avdd + 0.46)
    frame.box("psd", left + 0.32, p_row - 0.3, right - 0.32, p_row + p_height + 0.3)
    return {"gates": gates, "risers": risers, "avss": avss, "avdd": avdd, "p_row": p_row,
            "inputs": inputs, "left": left, "right": right, "devices": devices}


def latch_caps(drawing, latch_block, latch):
    """Integration caps over the pmos row, top plates on the risers from the pair drains."""
    frame = Frame(drawing)
    caps = []
    for sign, net in ((-1, "xlatch_xp"), (1, "xlatch_xn")):
        element = [e for e in latch_block.values()
                   if e.model == "cap_cmim" and e.nodes[0] == net][0]
        x, ends = max(latch["risers"][net], key=lambda r: abs(r[0]))
        v = latch["p_row"] + 0.9
        w, l = element.um("w"), element.um("l")
        u = -abs(x) - 1.21 - w
        mim(Frame(drawing, flip_x=sign > 0), u, v - l / 2, w, l)
        drawing.placed.append(element.name)
        frame.box("m3", x - 0.1, min(ends) - 0.145, x + 0.1, v + 0.19)
        stack(frame, x, v, 3, 5)
        caps.append((sign * (-u - w / 2), v))
    return caps


def finish(drawing, blocks, lower, array, caps, latch, latch_plates):
    frame = Frame(drawing)
    preamp = blocks["esker_preamp"]
    bank_row = lower["bank"]
    edge = lower["edge"]
    ground_x, supply_x = edge + 1.0, edge + 1.6
    bottom, top = lower["bottom"], latch["avdd"] + 0.3

    # substrate ties closing the banks at their outer ends
    for sign in (-1, 1):
        u = sign * (edge + 0.3) - (0.3 if sign < 0 else 0.0)
        height = 2 * (bank_row["avss"] - 0.55)
        drawing.pcell("ptap1", {"w": "0.3u", "l": "%gu" % height}, pya.DTrans(u, -height / 2))
        frame.box("m1", u, -bank_row["avss"], u + 0.3, bank_row["avss"])

    # supply straps at both ends
    for sign in (-1, 1):
        link(frame, "AVSS", sign * ground_x, [],
             lands=[bank_row["avss"], -bank_row["avss"], latch["avss"]], ends=[bottom, top])
        link(frame, "AVDD", sign * supply_x, [],
             lands=[bank_row["avdd"], -bank_row["avdd"], latch["avdd"]], ends=[bottom, top])
        for net, v, reach in (("AVSS", latch["avss"], ground_x), ("AVDD", latch["avdd"], supply_x)):
            end = latch["left"] if sign < 0 else latch["right"]
            frame.box("m2", end, v - 0.3, sign * (reach + 0.2), v + 0.3)

    def strap(net, x, v):
        reach = supply_x if net == "AVDD" else ground_x
        sign = 1 if x > 0 else -1
        frame.box("m4", x - sign * 0.25, v - 0.15, sign * (reach + 0.2), v + 0.15)
        stack(frame, sign * reach, v, 3, 4)

    for x, v in array["supply"]:
        strap("AVDD", x, v)
    for x, v in array["ground"]:
        strap("AVSS", x, v)
    for sign, u, w in caps:
        for x, v in array["ground"]:
            if x * sign > 0:
                for i in range(int(w)):
                    c = sign * (-u - 0.5 - i)
                    frame.box("v4", c - 0.095, v - 0.095, c + 0.095, v + 0.095)
    for x, v in latch_plates:
        strap("AVSS", x, v)
        frame.box("v4", x - 0.095, v - 0.095, x + 0.095, v + 0.095)

    # outputs on up beside the array, in on Metal4 and into the latch's input track
    step = array["top"] + 0.5
    for net, sign in ((preamp["xrloadp"].nodes[1], 1), (preamp["xrloadn"].nodes[1], -1)):
        x = latch["inputs"][1 if sign > 0 else 0]
        column = sign * array["out_column"]
        link(frame, net, column, [], ends=[lower["top"] + 0.3, step])
        stack(frame, column, step, 3, 4)
        stack(frame, x, step, 3, 4)
        frame.box("m4", min(x, column), step - 0.1, max(x, column), step + 0.1)
        link(frame, net, x, [latch["gates"][GATE_TRACKS[net]]], ends=[step])
        frame.label("m3.label", net, column, lower["top"] + 0.3)

    # ports
    for net, sign in ((preamp["xminp"].nodes[1], -1), (preamp["xminn"].nodes[1], 1)):
        frame.label("m2.label", net, sign * (lower["bank_x"] + 0.3), 0.0)
    frame.label("m3.label", preamp["xrbias"].nodes[0], array["bias_column"], array["high"])
    for net in ("CLK", "EN"):
        device = [d for d in latch["devices"].values() if d.gate_net == net][0]
        frame.label("m2.label", net, device.polys[0].center().x, latch["gates"][GATE_TRACKS[net]])
    x, ends = latch["risers"]["CMP"][0]
    frame.label("m3.label", "CMP", x, max(ends))
    for sign in (-1, 1):
        frame.label("m3.label", "AVSS", sign * ground_x, top - 0.5)
        frame.label("m3.label", "AVDD", sign * supply_x, top - 0.5)


def main():
    blocks = read_netlists(os.getcwd())
    drawing = Drawing("esker_comp")
    lower = lower_band(drawing, blocks["esker_preamp"])
    array, caps = middle_band(drawing, blocks["esker_preamp"], lower)
    latch = latch_band(drawing, blocks, array["top"] + 1.0)
    plates = latch_caps(drawing, blocks["esker_latch"], latch)
    finish(drawing, blocks, lower, array, caps, latch, plates)
    drawing.tracks()
    drawing.complete(blocks)
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    drawing.layout.write(OUTPUT)


main()

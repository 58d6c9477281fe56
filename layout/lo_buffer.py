import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db

from ppf_core import SchematicError, load_kit, snap

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "ip" / "lo_buffer.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
# cut size and its enclosure by the metal below and above; least width and area of each metal
VIA_RULES = {
    "Via1": (0.19, 0.05, 0.05), "Via2": (0.19, 0.05, 0.05), "Via3": (0.19, 0.05, 0.05),
    "Via4": (0.19, 0.05, 0.05), "TopVia1": (0.42, 0.1, 0.42), "TopVia2": (0.9, 0.5, 0.5),
}
METAL_RULES = {"Metal1": (0.16, 0.09), "TopMetal1": (1.64, 0.0), "TopMetal2": (2.0, 0.0)}
GRID = 0.005

# the kit's npn13G2 in its own frame (u, v): strips, emitter and substrate-tie ring
NPN_COLLECTOR_V = 1.13
NPN_BASE_V = -1.14
NPN_RING_U = 2.9
NPN_RING_V = (-2.88, 3.33)
CONTACT = 0.16

# pair row down the axis, p, n, n, p from the top; each half's nets stay on its own side
PITCH = 5.8
TRUNK_X = 3.0
LINE_X = 5.0
LINE = 0.3
# neutralization capacitors beside the row, output pads above it, coupling capacitors below it
NEUTRAL_X = 7.0
NEUTRAL_Y = 0.0
# the pads stand between the inner trunks and the outer lines, so both outputs jog alike to them
PAD_X = (TRUNK_X + LINE_X) / 2
PAD_Y = 14.0
JOG_Y = 12.6
PAD = 2.5
VCC_Y = (18.5, 21.5)
COUPLING_X = 5.5
COUPLING_TOP = -13.0
BIAS_X = 0.75
# tail isolation above the pads, sink halves beside everything
ISOLATION_Y = 16.6
SINK_X = 10.6
TIE = 0.6
TIE_GAP = 0.6


def parse_size(text):
    """A SPICE size in um (w, l) or a plain count (ng, Nx)."""
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([a-z]*)", text.strip().lower())
    if not match:
        raise SchematicError(f"cannot read the size {text!r}")
    scale = {"": 1.0, "u": 1.0, "n": 1e-3, "p": 1e-6}.get(match.group(2))
    if scale is None:
        raise SchematicError(f"cannot read the unit of {text!r}")
    return float(match.group(1)) * scale


def read_schematic(path):
    """Ports and instances of the subcircuit named after the file: {name: (nodes, model, {param: text})}."""
    path = Path(path)
    text = path.read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(path.stem)}\b([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise SchematicError(f"{path}: no {path.stem} subcircuit")
    ports = match.group(1).lower().split()
    devices = {}
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        params = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
        positional = [word.lower() for word in words if "=" not in word]
        devices[positional[0]] = (positional[1:-1], positional[-1], params)
    return path.stem, ports, devices


class Roles:
    """The schematic's devices and nets by their place in the buffer, each side keyed p or n."""

    def __init__(self, ports, devices):
        self.devices = devices

        def of(model):
            return {name: device for name, device in devices.items() if device[1] == model}

        capacitors, npns = of("cap_cmim"), of("npn13g2")
        self.coupling, self.neutral, self.bias, self.base, self.output, self.input = {}, {}, {}, {}, {}, {}
        for side in ("p", "n"):
            port = f"in_{side}"
            found = [name for name, (nodes, _, _) in capacitors.items() if nodes[0] == port]
            if len(found) != 1 or port not in ports:
                raise SchematicError(f"expected one coupling capacitor with its top plate on port {port}")
            self.coupling[side], self.input[side] = found[0], port
            self.base[side] = capacitors[found[0]][0][1]
        for side in ("p", "n"):
            found = [name for name, (nodes, _, _) in capacitors.items()
                     if nodes[1] == self.base[side] and name != self.coupling[side]]
            if len(found) != 1:
                raise SchematicError(f"expected one neutralization capacitor on {self.base[side]}")
            self.neutral[side] = found[0]
            self.output[side] = capacitors[found[0]][0][0]
            found = [name for name, (nodes, model, _) in devices.items() if model == "rppd" and self.base[side] in nodes[:2]]
            if len(found) != 1:
                raise SchematicError(f"expected one rppd bias resistor on {self.base[side]}")
            self.bias[side] = found[0]
        for side, other in (("p", "n"), ("n", "p")):
            found = sorted(name for name, (nodes, _, _) in npns.items() if nodes[1] == self.base[side])
            if len(found) != 2:
                raise SchematicError(f"expected two npn13G2 instances on {self.base[side]}, found {found}")
            for name in found:
                nodes, _, params = npns[name]
                if nodes[0] != self.output[other] or parse_size(params.get("nx", "1")) != 1:
                    raise SchematicError(f"{name} must be Nx=1 with its collector on {self.output[other]}")
        self.tail = {npns[name][0][2] for name in npns}
        if len(self.tail) != 1 or len(npns) != 4:
            raise SchematicError("the pair's four emitters must share one net")
        self.tail = self.tail.pop()
        found = [name for name, (nodes, model, _) in devices.items() if model == "rsil" and self.tail in nodes[:2]]
        if len(found) != 1:
            raise SchematicError(f"expected one rsil on {self.tail}")
        self.isolation = found[0]
        nodes = devices[found[0]][0]
        self.sink = nodes[1] if nodes[0] == self.tail else nodes[0]
        found = [name for name, (nodes, model, _) in devices.items() if model == "sg13_lv_nmos" and nodes[0] == self.sink]
        if len(found) != 1:
            raise SchematicError(f"expected one sg13_lv_nmos with its drain on {self.sink}")
        self.sink_device = found[0]
        self.gate, self.ground = devices[found[0]][0][1], devices[found[0]][0][2]
        self.supply = [port for port in ports if port not in
                       {*self.input.values(), *self.output.values(), self.gate, self.ground}
                       and not any(port in nodes for nodes, _, _ in devices.values())]
        self.bias_net = {net for name in self.bias.values() for net in devices[name][0][:2]} - set(self.base.values())
        if len(self.bias_net) != 1 or len(self.supply) != 1:
            raise SchematicError("expected one bias net shared by both rppd and one port with no device")
        self.bias_net, self.supply = self.bias_net.pop(), self.supply[0]

    def size(self, name, key):
        return parse_size(self.devices[name][2][key])


class Canvas:
    """Shapes into one cell of the layout, each optionally with its mirror image about the axis."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layer = {key: layout.layer(*number) for key, number in LAYERS.items()}

    def box(self, layer, left, bottom, right, top, both=False):
        left, bottom, right, top = (snap(value) for value in (left, bottom, right, top))
        shape = db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top))
        self.cell.shapes(self.layer[layer]).insert(shape)
        if both:
            self.cell.shapes(self.layer[layer]).insert(shape.transformed(db.DTrans(db.DTrans.M90)))

    def square(self, layer, x, y, size, both=False):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, both)

    def text(self, metal, name, x, y):
        layer = self.layout.layer(LAYERS[metal][0], 25)
        self.cell.shapes(layer).insert(db.DText(name, db.DTrans(db.DVector(snap(x), snap(y)))))

    def stack(self, x, y, low, high, columns=1, rows=1, pitch=0.49, both=False):
        """Cuts from metal low up to metal high centred at (x, y), with a landing on every metal between."""
        for index in range(METALS.index(low), METALS.index(high)):
            size, below, above = VIA_RULES[VIAS[index]]
            step = max(pitch, size + 0.3)
            span_x, span_y = (columns - 1) * step, (rows - 1) * step
            for column in range(columns):
                for row in range(rows):
                    self.square(VIAS[index], x - span_x / 2 + column * step, y - span_y / 2 + row * step, size, both)
            for metal, enclosure in ((METALS[index], below), (METALS[index + 1], above)):
                least, area = METAL_RULES.get(metal, (0.2, 0.144))
                half_x = max(span_x / 2 + size / 2 + enclosure, least / 2)
                half_y = max(span_y / 2 + size / 2 + enclosure, least / 2)
                # a small landing grows along its longer side to the least area
                if half_y > half_x:
                    half_y = max(half_y, math.ceil(area / (4 * half_x) / GRID) * GRID)
                else:
                    half_x = max(half_x, math.ceil(area / (4 * half_y) / GRID) * GRID)
                self.box(metal, x - half_x, y - half_y, x + half_x, y + half_y, both)

    def place(self, cell, x, y, rotation=0, both=False):
        """An instance rotated and moved to (x, y), and with both its mirror image too."""
        trans = db.DCplxTrans(1, rotation, False, snap(x), snap(y))
        self.cell.insert(db.DCellInstArray(cell.cell_index(), trans))
        if both:
            self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 180, True, 0, 0) * trans))
        return trans

    def pcell(self, model, params):
        # one PCell at a time, each in its own variant cell
        cell = self.layout.create_cell(model, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {model}")
        return cell

    def boxes(self, cell, layer):
        """Merged shapes of a layer in a cell, as boxes sorted by x then y."""
        region = db.Region(cell.begin_shapes_rec(self.layer[layer]))
        return sorted((polygon.bbox().to_dtype(self.layout.dbu) for polygon in region.merged().each()),
                      key=lambda box: (box.left, box.bottom))


def kit_npn(layout):
    """The kit's own npn13G2 cell, copied into layout."""
    kit = db.Layout()
    kit.read(str(KIT_CELLS))
    source = kit.cell("npn13G2")
    if source is None:
        raise RuntimeError(f"{KIT_CELLS} has no npn13G2 cell")
    cell = layout.create_cell("npn13G2")
    cell.copy_tree(source)
    return cell


def same_size(roles, first, second, what):
    sizes = [(roles.size(name, "w"), roles.size(name, "l")) for name in (first, second)]
    if sizes[0] != sizes[1]:
        raise SchematicError(f"the {what} differ, so the halves are not mirror images")
    return sizes[0]


def sink_half(canvas, roles):
    """One half of the tail sink in its own cell, drains along y = 0 and gates beyond the sources."""
    total_w, total_l = roles.size(roles.sink_device, "w"), roles.size(roles.sink_device, "l")
    total_fingers = int(roles.size(roles.sink_device, "ng"))
    if total_fingers % 2:
        raise SchematicError(f"{total_fingers} fingers do not split into two halves")
    fingers = total_fingers // 2
    finger_w = snap(total_w / total_fingers)
    device = canvas.pcell("nmos", {"w": f"{finger_w * fingers:.3f}u", "l": f"{total_l:.3f}u", "ng": str(fingers)})
    half = Canvas(canvas.layout, canvas.layout.create_cell("sink_half"))
    half.place(device, 0, 0)
    active = half.boxes(device, "Activ")[0]
    stripes = [box.center().x for box in half.boxes(device, "Metal1")]
    gates = [box.center().x for box in half.boxes(device, "GatPoly")]
    length, width = active.width(), active.height()

    # gates joined beyond the sources
    low = width + 0.18
    half.box("GatPoly", gates[0] - total_l / 2, low, gates[-1] + total_l / 2, low + 0.44)
    for x in gates:
        half.square("Cont", x, low + 0.22, CONTACT)
        half.square("Via1", x, low + 0.22, 0.19)
    half.box("Metal1", gates[0] - 0.2, low + 0.09, gates[-1] + 0.2, low + 0.35)
    half.box("Metal2", gates[0] - 0.2, low + 0.07, gates[-1] + 0.2, low + 0.37)

    # drains on the odd stripes, sources on the even ones
    for index, x in enumerate(stripes):
        for y in ((0.65, 1.15) if index % 2 else (width - 1.15, width - 0.65)):
            half.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
            half.square("Via1", x, y, 0.19)
    half.box("Metal2", 0, 0.4, length, 1.4)
    far = TIE_GAP + TIE
    half.box("Metal2", -far, width - 1.4, length + far, width - 0.4)

    # substrate ties at both ends and along the drains
    ties = [(-far, -far, -TIE_GAP, width), (length + TIE_GAP, -far, length + far, width),
            (-far, -far, length + far, -TIE_GAP)]
    for left, bottom, right, top in ties:
        half.box("Activ", left, bottom, right, top)
        half.box("pSD", left - 0.03, bottom - 0.03, right + 0.03, top + 0.03)
    for left, right in ((-far, -TIE_GAP), (length + TIE_GAP, length + far)):
        middle = (left + right) / 2
        half.box("Metal1", middle - 0.13, -far + 0.17, middle + 0.13, width)
        count = int((width + TIE) / 0.5)
        for index in range(count + 1):
            half.square("Cont", middle, -far + 0.3 + index * (width + TIE - 0.3) / count, CONTACT)
        half.square("Via1", middle, width - 0.9, 0.19)
    middle = -TIE_GAP - TIE / 2
    half.box("Metal1", -far + 0.17, middle - 0.13, length + far - 0.17, middle + 0.13)
    count = int((length + 2 * TIE_GAP) / 0.5)
    for index in range(1, count):
        half.square("Cont", -TIE_GAP + index * (length + 2 * TIE_GAP) / count, middle, CONTACT)
    return half.cell, length, width, gates


def build(path):
    name, ports, devices = read_schematic(path)
    roles = Roles(ports, devices)
    layout = db.Layout()
    layout.dbu = 0.001
    buffer = Canvas(layout, layout.create_cell(name))

    # pair row down the axis: each p device's base faces left, each n device's base right
    npn = kit_npn(layout)
    row = [(1.5 * PITCH, "p"), (0.5 * PITCH, "n"), (-0.5 * PITCH, "n"), (-1.5 * PITCH, "p")]
    for y, side in row:
        buffer.place(npn, 0, y, rotation=270 if side == "p" else 90)

    # substrate-tie ring, contacted all round and tied to the ground beside the row
    bars = {}
    for y, side in row:
        sign = 1 if side == "p" else -1
        columns = sorted(sign * v for v in NPN_RING_V)
        for x in columns:
            buffer.box("Metal1", x - 0.18, y - NPN_RING_U - 0.18, x + 0.18, y + NPN_RING_U + 0.18)
            count = int(2 * NPN_RING_U / 0.5)
            for index in range(1, count):
                buffer.square("Cont", x, y - NPN_RING_U + index * 2 * NPN_RING_U / count, CONTACT)
        for bar_y in (y - NPN_RING_U, y + NPN_RING_U):
            key = round(bar_y, 3)
            left, right = bars.get(key, (columns[0], columns[1]))
            bars[key] = (min(left, columns[0]), max(right, columns[1]))
    for y, (left, right) in bars.items():
        buffer.box("Metal1", left - 0.18, y - 0.18, right + 0.18, y + 0.18)
        count = int((right - left) / 0.5)
        for index in range(count + 1):
            buffer.square("Cont", left + index * (right - left) / count, y, CONTACT)

    # emitters onto the tail bus up the axis, between the trunks
    for y, _ in row:
        buffer.stack(0, y, "Metal2", "Metal3", columns=2, rows=3, pitch=0.5)
        buffer.box("Metal3", -0.6, y - 0.75, 0.6, y + 0.75)
    top_device, bottom_device = row[0][0], row[-1][0]
    buffer.box("Metal3", -0.5, bottom_device - 0.75, 0.5, ISOLATION_Y + 0.75)
    # a thin Metal4 strip of the tail keeps the trunks from coupling a base to the opposite collector
    buffer.box("Metal4", -0.15, bottom_device - 0.3, 0.15, top_device + 0.3)
    for y, _ in row:
        buffer.stack(0, y, "Metal3", "Metal4", rows=2)

    # Each net runs the height of the row once, the outer pair's on a Metal4 trunk from one device to the
    # other and the inner pair's on a Metal3 line from its far device, so both halves come out alike.
    for y, side in row:
        collector, base = (NPN_COLLECTOR_V, NPN_BASE_V) if side == "p" else (-NPN_COLLECTOR_V, -NPN_BASE_V)
        target = TRUNK_X if side == "p" else LINE_X
        for x in (collector, base):
            buffer.stack(x, y, "Metal1", "Metal3", rows=2)
            buffer.box("Metal3", x, y - LINE / 2, math.copysign(target, x), y + LINE / 2)
            if side == "p":
                # up to the trunk's Metal4 only beside the row, where the tail bus screens the strips
                buffer.stack(math.copysign(target, x), y, "Metal3", "Metal4")
    buffer.box("Metal4", -TRUNK_X - LINE / 2, COUPLING_TOP + 0.15, -TRUNK_X + LINE / 2, top_device + LINE / 2)
    buffer.box("Metal4", TRUNK_X - LINE / 2, bottom_device - LINE / 2, TRUNK_X + LINE / 2, JOG_Y + LINE / 2)
    buffer.box("Metal4", TRUNK_X - LINE / 2, JOG_Y - LINE / 2, PAD_X + LINE / 2, JOG_Y + LINE / 2)
    buffer.box("Metal4", PAD_X - LINE / 2, JOG_Y - LINE / 2, PAD_X + LINE / 2, PAD_Y + LINE / 2)
    inner_top, inner_bottom = row[1][0], row[2][0]
    buffer.box("Metal3", -LINE_X - LINE / 2, inner_bottom - LINE / 2, -LINE_X + LINE / 2, JOG_Y + LINE / 2)
    buffer.stack(-LINE_X, JOG_Y, "Metal3", "Metal4")
    buffer.box("Metal4", -LINE_X - LINE / 2, JOG_Y - LINE / 2, -PAD_X + LINE / 2, JOG_Y + LINE / 2)
    buffer.box("Metal4", -PAD_X - LINE / 2, JOG_Y - LINE / 2, -PAD_X + LINE / 2, PAD_Y + LINE / 2)
    buffer.box("Metal3", LINE_X - LINE / 2, COUPLING_TOP + 0.15, LINE_X + LINE / 2, inner_top + LINE / 2)

    # neutralization capacitors beside the row, each joined to its own side's output and base
    width, length = same_size(roles, roles.neutral["p"], roles.neutral["n"], "neutralization capacitors")
    cell = buffer.pcell("cmim", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"})
    buffer.place(cell, NEUTRAL_X - width / 2, NEUTRAL_Y - length / 2, both=True)
    plate = buffer.boxes(cell, "TopMetal1")[0]
    # the base joins along the plate's lower edge, clear of the output's TopMetal1 above it
    strap_y = NEUTRAL_Y - length / 2 - 0.6 - 0.15
    link_y = snap(NEUTRAL_Y - plate.height() / 2 + 0.82)
    buffer.stack(-LINE_X, link_y, "Metal3", "TopMetal1")
    buffer.box("Metal4", -TRUNK_X + LINE / 2, strap_y - LINE / 2, -LINE_X - 0.25, strap_y + LINE / 2)
    buffer.stack(-LINE_X, strap_y, "Metal4", "Metal5")
    buffer.box("Metal4", TRUNK_X - LINE / 2, link_y - LINE / 2, LINE_X + 0.25, link_y + LINE / 2)
    buffer.stack(LINE_X, link_y, "Metal4", "TopMetal1")
    buffer.stack(LINE_X, strap_y, "Metal3", "Metal5")
    buffer.box("TopMetal1", LINE_X - 0.82, link_y - 0.82, NEUTRAL_X + 0.82, link_y + 0.82, both=True)
    buffer.box("Metal5", LINE_X - 0.25, strap_y - 0.2, NEUTRAL_X, strap_y + 0.2, both=True)

    # output pads above the row, both outputs on Metal4 from the jog up
    buffer.stack(PAD_X, PAD_Y, "Metal4", "TopMetal2", both=True)
    buffer.box("TopMetal2", PAD_X - PAD / 2, PAD_Y - PAD / 2, PAD_X + PAD / 2, PAD_Y + PAD / 2, both=True)
    buffer.text("TopMetal2", roles.output["p"], -PAD_X, PAD_Y)
    buffer.text("TopMetal2", roles.output["n"], PAD_X, PAD_Y)

    # coupling capacitors under the row, inputs down to the edge
    width, length = same_size(roles, roles.coupling["p"], roles.coupling["n"], "coupling capacitors")
    cell = buffer.pcell("cmim", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"})
    coupling_y = snap(COUPLING_TOP - 0.6 - length)
    buffer.place(cell, COUPLING_X - width / 2, coupling_y, both=True)
    plate = buffer.boxes(cell, "TopMetal1")[0]
    coupling_bottom = coupling_y - 0.6
    coupling_inner = snap(COUPLING_X - width / 2) - 0.6
    for x, low in ((-TRUNK_X, "Metal4"), (LINE_X, "Metal3")):
        buffer.stack(x, COUPLING_TOP + 0.3, low, "Metal5")
        buffer.box("Metal5", x - 0.25, COUPLING_TOP - 0.1, x + 0.25, COUPLING_TOP + 0.3)

    # bias resistors between the coupling capacitors, the bias net down the axis
    width, length = same_size(roles, roles.bias["p"], roles.bias["n"], "bias resistors")
    cell = buffer.pcell("rppd", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"})
    low_head, high_head = sorted(buffer.boxes(cell, "Metal1"), key=lambda box: box.bottom)
    bias_y = snap(COUPLING_TOP - 0.3 - high_head.top)
    buffer.place(cell, BIAS_X - width / 2, bias_y, both=True)
    head_y = bias_y + high_head.center().y
    buffer.stack(BIAS_X, head_y, "Metal1", "Metal5", both=True)
    buffer.box("Metal5", BIAS_X, head_y - 0.15, coupling_inner + 0.3, head_y + 0.15, both=True)
    buffer.box("Metal1", -BIAS_X - 0.25, bias_y + low_head.bottom, BIAS_X + 0.25, bias_y + low_head.top)

    # tail isolation above the row, with straps along both heads
    width, length = roles.size(roles.isolation, "w"), roles.size(roles.isolation, "l")
    cell = buffer.pcell("rsil", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"})
    buffer.place(cell, -width / 2, ISOLATION_Y)
    tail_y, sink_y = ISOLATION_Y - 0.2, ISOLATION_Y + length + 0.2
    buffer.box("Metal2", -width / 2 + 0.1, tail_y - 0.15, width / 2 - 0.1, ISOLATION_Y + 1.0)
    for x in (-0.25, 0.25):
        buffer.square("Via2", x, ISOLATION_Y + 0.5, 0.19)
    buffer.box("Metal2", -width / 2 + 0.1, ISOLATION_Y + length - 1.0, width / 2 - 0.1, sink_y + 0.15)
    count = int((width - 0.6) / 0.5)
    for index in range(count + 1):
        x = -(width - 0.6) / 2 + index * (width - 0.6) / count
        buffer.square("Via1", x, tail_y, 0.19)
        buffer.square("Via1", x, sink_y, 0.19)

    # sink halves beside everything, drains towards the axis
    cell, sink_length, sink_width, gates = sink_half(buffer, roles)
    buffer.place(cell, SINK_X, sink_length / 2, rotation=270, both=True)
    drain_x = SINK_X + 0.9
    gate_x = SINK_X + sink_width + 0.4
    rail_y = sink_y + 1.0
    buffer.box("Metal3", -drain_x - 0.15, sink_y - 0.15, drain_x + 0.15, sink_y + 0.15)
    for x in (-width / 2 + 0.4, -width / 4, 0, width / 4, width / 2 - 0.4):
        buffer.square("Via2", x, sink_y, 0.19)
    buffer.box("Metal3", drain_x - 0.15, sink_length / 2 - 0.6, drain_x + 0.15, sink_y, both=True)
    buffer.square("Via2", drain_x, sink_length / 2 - 0.4, 0.19, both=True)
    buffer.box("Metal2", gate_x - 0.15, sink_length / 2 - gates[0], gate_x + 0.15, rail_y + 0.15, both=True)
    buffer.box("Metal2", -gate_x - 0.15, rail_y - 0.15, gate_x + 0.15, rail_y + 0.15)

    # ground from the ring's bars to the sink ties
    ring_edge = max(abs(value) for value in NPN_RING_V) + 0.18
    for y in (0.5 * PITCH + NPN_RING_U, -0.5 * PITCH - NPN_RING_U):
        buffer.box("Metal1", ring_edge - 0.2, y - 0.18, SINK_X - TIE_GAP - 0.17, y + 0.18, both=True)

    # supply strip over the top, input stubs and bias down to the bottom edge
    right = gate_x + 0.5
    bottom = min(coupling_bottom, -sink_length / 2 - TIE_GAP - TIE) - 0.3
    buffer.box("TopMetal2", -right, VCC_Y[0], right, VCC_Y[1])
    buffer.box("Metal1", -0.15, bottom, 0.15, bias_y + low_head.top)
    for side, sign in (("p", -1), ("n", 1)):
        x = sign * COUPLING_X
        buffer.box("TopMetal1", x - 0.82, bottom, x + 0.82, coupling_y + plate.bottom + 0.5)
        buffer.text("TopMetal1", roles.input[side], x, bottom + 0.5)

    # labels
    buffer.text("TopMetal2", roles.supply, 0, sum(VCC_Y) / 2)
    buffer.text("Metal1", roles.bias_net, 0, bottom + 0.3)
    buffer.text("Metal2", roles.gate, 0, rail_y)
    buffer.text("Metal1", roles.ground, 0, 0.5 * PITCH + NPN_RING_U)
    return buffer


def main(argv):
    schematic = Path(argv[1]) if len(argv) > 1 else SCHEMATIC
    output = Path(argv[2]) if len(argv) > 2 else ROOT / "build" / "gds" / f"{schematic.stem}.gds"
    buffer = build(schematic)
    output.parent.mkdir(parents=True, exist_ok=True)
    buffer.layout.write(str(output))
    box = buffer.cell.dbbox()
    print(f"{output}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    load_kit()
    main(sys.argv)

import math
import os
import re
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "ip" / "ppf_core.spice"

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "Metal3.text": (30, 25),
}
# branch pieces are marked on an exchange layer, which neither Magic nor the DRC deck reads
PIECE_MARK = (190, 0)
PIECE_TEXT = (190, 25)

# capacitor columns from the axis outwards on the p side, by stage count; the n side holds
# each twin (a and c, b and d) in the mirror-image column, and a dummy ends both rows
ORDERS = {
    2: ["xc1b", "xc2a", "xc1a", "xc2b"],
    3: ["xc3a", "xc1b", "xc2b", "xc1a", "xc2a", "xc3b"],
}
TWINS = {"a": "c", "b": "d"}
PORTS = ["in_p", "in_n", "i_p", "i_n", "q_p", "q_n", "gnd"]
OUTPUTS = ("i_p", "i_n", "q_p", "q_n")
# which node a resistor puts on the head next to the channel, by prefix
NEAR_HEAD_ORDER = ("i_", "q_", "n", "m", "in_", "gnd")

MIM_ENCLOSURE = 0.6
GAP = 0.9
AXIS_GAP = 0.6
SHIELD_WIDTH = 0.21
TRACK_WIDTH = 0.4
TRACK_PITCH = 1.2
VIA = 0.19
GRID = 0.005
# TopMetal1, TopVia1, TopVia2 and TopMetal2 rules of the kit's deck
TM1_SPACE = 1.64
TM1_WIDTH = 1.64
TM2_SPACE = 2.0
TV1 = 0.42
TV1_ENCLOSURE = 0.42
TV2 = 0.9
TV2_SPACE = 1.06
TV2_ENCLOSURE = 0.5
# Metal5 lines wider than 0.195 um that run side by side for more than 1 um keep 0.24 um apart
METAL5_SPACE = 0.24
# crossings over the row (top plate to top plate) and beside it (with bottom-plate tabs)
OVER_WIDTH = 2.0
NEAR_WIDTH = 2.75
TAB_WIDTH = 1.0
PAD = 1.9


def snap(value):
    """Round to the 5 nm drawing grid, symmetrically about zero."""
    return math.copysign(round(abs(value) / GRID) * GRID, value)


def up(value):
    """Round a clearance up to the drawing grid."""
    return math.ceil(round(value / GRID, 6)) * GRID


class SchematicError(ValueError):
    pass


def parse_value(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(u|n)?", text.strip().lower())
    if not match:
        raise SchematicError(f"cannot read the size {text!r}")
    scale = {"u": 1.0, "n": 1e-3, None: 1e6}[match.group(2)]
    return float(match.group(1)) * scale


def read_devices(path):
    """Instances of the core's subcircuit, named after the file, as {name: (nodes, model, {param: um})}."""
    path = Path(path)
    name = path.stem
    text = path.read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\b(.*?)^\.ends", text)
    if not match:
        raise SchematicError(f"{path}: no {name} subcircuit")
    devices = {}
    for line in match.group(1).splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        params = {key.lower(): parse_value(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}
        positional = [word for word in words if "=" not in word]
        devices[positional[0].lower()] = ([node.lower() for node in positional[1:-1]], positional[-1].lower(), params)
    return name, devices


@dataclass
class Capacitor:
    name: str
    top: str
    bottom: str
    w: float
    l: float
    stage: int = 0
    sign: int = 0
    centre: float = 0.0
    # the PCell's TopMetal1 over the top plate, (left, bottom, right, top)
    top_metal: tuple = ()
    input: str = ""
    output: str = ""

    def plate(self, net):
        if net not in (self.top, self.bottom):
            raise SchematicError(f"{self.name} has no plate on {net}")
        return "top" if net == self.top else "bottom"

    @property
    def half(self):
        return self.w / 2 + MIM_ENCLOSURE

    @property
    def inner(self):
        """x of the Metal5 edge that faces the axis."""
        return self.centre - self.sign * self.half

    @property
    def outer(self):
        return self.centre + self.sign * self.half


@dataclass
class Plan:
    name: str
    stages: int
    capacitors: dict
    columns: list
    hubs: dict = field(default_factory=dict)
    crossings: list = field(default_factory=list)
    links: list = field(default_factory=list)


def stage_of(name):
    match = re.fullmatch(r"xc(\d)([abcd])", name)
    return (int(match.group(1)), match.group(2)) if match else (0, "")


def twin(name):
    """The mirror image of a p-side capacitor or resistor across the axis."""
    if name in ("xcd1", "xrd1"):
        return name[:-1] + "2"
    return name[:-1] + TWINS[name[-1]]


def plan(name, devices):
    """Columns, the hub of every net and the crossings and links that join the capacitors."""
    stages = max((stage_of(device)[0] for device in devices), default=0)
    if stages not in ORDERS:
        raise SchematicError(f"{name}: {stages} stages, and the floorplan knows {sorted(ORDERS)}")
    capacitors = {}
    for device, (nodes, model, params) in devices.items():
        if model == "cap_cmim":
            capacitors[device] = Capacitor(device, nodes[0], nodes[1], params["w"], params["l"])
    order = ORDERS[stages]
    for device in order + [twin(device) for device in order] + ["xcd1", "xcd2"]:
        if device not in capacitors:
            raise SchematicError(f"{name} has no capacitor {device}")
    columns = [(order + ["xcd1"])[index] for index in range(len(order) + 1)]
    result = Plan(name, stages, capacitors, columns)

    # inputs and outputs, stage by stage
    inputs = {"in_p", "in_n"}
    for stage in range(1, stages + 1):
        members = [capacitor for device, capacitor in capacitors.items() if stage_of(device)[0] == stage]
        outputs = set()
        for capacitor in members:
            capacitor.stage = stage
            ins = [net for net in (capacitor.top, capacitor.bottom) if net in inputs]
            if len(ins) != 1:
                raise SchematicError(f"{capacitor.name} joins {capacitor.top} and {capacitor.bottom}, "
                                     f"which hold {len(ins)} inputs of stage {stage}")
            capacitor.input = ins[0]
            capacitor.output = capacitor.bottom if capacitor.input == capacitor.top else capacitor.top
            outputs.add(capacitor.output)
        inputs = outputs

    # the hub of each net: the plate where the rest of the net meets the capacitors
    by_stage = {(capacitor.stage, stage_of(device)[1]): capacitor for device, capacitor in capacitors.items()
                if capacitor.stage}
    for (stage, letter), capacitor in by_stage.items():
        if letter in "bd":
            result.hubs[capacitor.output] = (capacitor.name, capacitor.output)
            if stage == 1:
                result.hubs[capacitor.input] = (capacitor.name, capacitor.input)
        elif stage == stages:
            result.hubs[capacitor.output] = (capacitor.name, capacitor.output)
        else:
            nxt = by_stage[(stage + 1, "b" if letter == "a" else "d")]
            if nxt.input != capacitor.output:
                raise SchematicError(f"{nxt.name} does not take {capacitor.output} from {capacitor.name}")
            result.hubs[capacitor.output] = (nxt.name, capacitor.output)
            result.links.append((capacitor.name, nxt.name, capacitor.output))
    for (stage, letter), capacitor in sorted(by_stage.items()):
        if letter in "ac":
            source = capacitors[result.hubs[capacitor.input][0]]
            if stage_of(source.name)[1] in ("ab" if letter == "a" else "cd"):
                raise SchematicError(f"{capacitor.name} takes {capacitor.input} from its own side")
            result.crossings.append((source.name, capacitor.name, capacitor.input))
    return result


class Core:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.layer["mark"] = self.layout.layer(*PIECE_MARK)
        self.layer["mark.text"] = self.layout.layer(*PIECE_TEXT)
        self.track_points = {}

    def box(self, layer, left, bottom, right, top):
        left, bottom, right, top = (snap(value) for value in (left, bottom, right, top))
        self.top.shapes(self.layer[layer]).insert(
            db.DBox(min(left, right), min(bottom, top), max(left, right), max(bottom, top)))

    def square(self, layer, x, y, half):
        x, y = snap(x), snap(y)
        self.box(layer, x - half, y - half, x + half, y + half)

    def text(self, layer, name, x, y):
        self.top.shapes(self.layer[layer]).insert(db.DText(name, db.DTrans(db.DVector(x, y))))

    def place(self, model, params, x, y):
        # one PCell at a time, each in its own variant cell
        cell = self.layout.create_cell(model, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {model}")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))
        return cell

    def connect(self, net, x, layer, start):
        """Record a strap at x on layer (Metal2 from above, Metal4 from below) from start to net's track."""
        self.track_points.setdefault(net, []).append((x, layer, start))

    def piece(self, capacitor, net, layer, start, end, width):
        """Mark one metal piece of a branch along its centre line."""
        start, end = tuple(snap(value) for value in start), tuple(snap(value) for value in end)
        path = db.DPath([db.DPoint(*start), db.DPoint(*end)], snap(width))
        self.top.shapes(self.layer["mark"]).insert(path)
        self.text("mark.text", f"branch {capacitor} {net} {layer}", (start[0] + end[0]) / 2, (start[1] + end[1]) / 2)

    def via_piece(self, capacitor, net, layer, left, bottom, right, top):
        self.box("mark", left, bottom, right, top)
        left, bottom, right, top = (snap(value) for value in (left, bottom, right, top))
        self.text("mark.text", f"branch {capacitor} {net} {layer}", (left + right) / 2, (bottom + top) / 2)

    def top_via2(self, x, y, across, along_x):
        """TopVia2 cuts centred at (x, y), `across` of them side by side; their outer box."""
        pitch = TV2 + TV2_SPACE
        span = (across - 1) * pitch
        for index in range(across):
            offset = -span / 2 + index * pitch
            cx, cy = (x + offset, y) if along_x else (x, y + offset)
            self.square("TopVia2", cx, cy, TV2 / 2)
        if along_x:
            return x - span / 2 - TV2 / 2, y - TV2 / 2, x + span / 2 + TV2 / 2, y + TV2 / 2
        return x - TV2 / 2, y - span / 2 - TV2 / 2, x + TV2 / 2, y + span / 2 + TV2 / 2


def via_count(width):
    """TopVia2 cuts that fit side by side across a TopMetal2 or TopMetal1 landing of this width."""
    room = width - 2 * TV2_ENCLOSURE
    return max(1, int((room + TV2_SPACE + 1e-9) // (TV2 + TV2_SPACE)))


def build(path):
    name, devices = read_devices(path)
    layout_plan = plan(name, devices)
    capacitors = layout_plan.capacitors
    core = Core(name)

    # TopMetal1 beside the row: a pad where a bar beside the row meets a bottom plate, and a stack
    # where the top plate is the hub of its net; the gaps keep these apart from the next column's
    pads = {"top": set(), "bottom": set()}
    for source, receiver, net in layout_plan.crossings:
        edge_name = "top" if stage_of(receiver)[1] == "a" else "bottom"
        for device in (source, receiver):
            if capacitors[device].plate(net) == "bottom":
                pads[edge_name].add(device)
    stacked = {device for device, plate_net in layout_plan.hubs.values() if capacitors[device].plate(plate_net) == "top"}

    def beside(device, edge_name):
        """(kind, from, to) of the TopMetal1 beside the row, measured outwards from the column's inner edge."""
        width = capacitors[device].w + 2 * MIM_ENCLOSURE
        plate = max(capacitors[device].w, TM1_WIDTH)
        found = [("plate", (width - plate) / 2 - 0.04, (width + plate) / 2 + 0.04)]
        padded = device in pads[edge_name]
        if padded:
            found.append(("pad", TAB_WIDTH / 2 - PAD / 2, TAB_WIDTH / 2 + PAD / 2))
        if edge_name == "top" and device in stacked:
            reach = TAB_WIDTH / 2 + PAD / 2 + TM1_SPACE + TM1_WIDTH if padded else found[0][2]
            found.append(("stack", reach - TM1_WIDTH, reach))
        return found

    def clearance(inner, outer, axis=False):
        """The gap that keeps the TopMetal1 of two neighbouring columns apart; pads clear the plates by height."""
        needed = 0.0
        for edge_name in ("top", "bottom"):
            for kind, low, high in beside(inner, edge_name):
                for other, other_low, _ in beside(outer, edge_name):
                    if {kind, other} in ({"plate", "pad"}, {"plate"}):
                        continue
                    facing = -low if axis else high - (capacitors[inner].w + 2 * MIM_ENCLOSURE)
                    needed = max(needed, TM1_SPACE + 2 * GRID + facing - other_low)
        return needed

    # columns from the axis outwards; a strip between the two middle columns widens the gap there
    first, first_twin = layout_plan.columns[0], twin(layout_plan.columns[0])
    nets = {capacitors[first].bottom, capacitors[first_twin].bottom}
    axis = max(AXIS_GAP, clearance(first, first_twin, axis=True))
    if len(nets) == 2 and nets != {"in_p", "in_n"}:
        axis = max(axis, 2 * METAL5_SPACE + SHIELD_WIDTH + GRID)
    edge = up(axis / 2)
    for index, device in enumerate(layout_plan.columns):
        for side, sign in ((device, -1), (twin(device), 1)):
            capacitor = capacitors[side]
            capacitor.sign = sign
            capacitor.centre = sign * (edge + capacitor.half)
        if capacitors[device].w != capacitors[twin(device)].w:
            raise SchematicError(f"{device} and {twin(device)} differ in width, so the halves are not mirror images")
        gap = GAP
        if index + 1 < len(layout_plan.columns):
            after = layout_plan.columns[index + 1]
            gap = max(GAP, clearance(device, after), clearance(twin(device), twin(after)))
        edge += 2 * capacitors[device].half + up(gap)

    # capacitors, with the PCell's own TopMetal1
    tm1 = core.layout.layer(*LAYERS["TopMetal1"])
    for capacitor in capacitors.values():
        x0, y0 = capacitor.centre - capacitor.w / 2, -capacitor.l / 2
        cell = core.place("cmim", {"w": f"{capacitor.w:.3f}u", "l": f"{capacitor.l:.3f}u"}, x0, y0)
        box = db.Region(cell.begin_shapes_rec(tm1)).bbox().to_dtype(core.layout.dbu)
        left, bottom, right, top = snap(x0) + box.left, snap(y0) + box.bottom, snap(x0) + box.right, snap(y0) + box.top
        if right - left < TM1_WIDTH:
            # the PCell draws a narrow plate's TopMetal1 below the deck's width, so it is widened to the plate
            half = max(capacitor.w, TM1_WIDTH) / 2
            left, right = snap(capacitor.centre - half), snap(capacitor.centre + half)
            core.box("TopMetal1", left, bottom, right, top)
        capacitor.top_metal = (left, bottom, right, top)
    mim_top = max(capacitor.l / 2 for capacitor in capacitors.values())
    metal5_top = mim_top + MIM_ENCLOSURE
    metal1_top = max(max(capacitor.top_metal[3], -capacitor.top_metal[1]) for capacitor in capacitors.values())

    # levels: pairs of crossings from top plate to top plate run over the row, the rest beside it
    pairs = {}
    for source, receiver, net in layout_plan.crossings:
        pairs.setdefault(capacitors[receiver].stage, []).append((source, receiver, net))
    over, near = [], []
    for stage in sorted(pairs):
        ends = [(capacitors[source].plate(net), capacitors[receiver].plate(net)) for source, receiver, net in pairs[stage]]
        (over if all(end == ("top", "top") for end in ends) else near).append(stage)
    level = {}
    for index, stage in enumerate(over):
        level[stage] = ("over", 1 + OVER_WIDTH / 2 + index * (OVER_WIDTH + TM2_SPACE), OVER_WIDTH)
    over_top = (1 + OVER_WIDTH + (len(over) - 1) * (OVER_WIDTH + TM2_SPACE)) if over else 0.0
    # a pad must clear the TopMetal1 of the top plates, and its bar the bars over the row
    pad_reach = TV2 / 2 + TV2_ENCLOSURE + (via_count(NEAR_WIDTH) - 1) * (TV2 + TV2_SPACE) / 2
    first = max(metal1_top + TM1_SPACE + pad_reach + 2 * GRID, over_top + TM2_SPACE + NEAR_WIDTH / 2 if over else 0.0,
                metal5_top + pad_reach)
    for index, stage in enumerate(near):
        level[stage] = ("near", first + index * (NEAR_WIDTH + TM2_SPACE), NEAR_WIDTH)

    stack_y = snap(metal5_top + 0.57)
    bridged = []
    occupied = {}

    def contact(owner, device, net, kind, y, width):
        """Drop from a bar at height y to the plate of device on net; returns the bar's end x."""
        capacitor = capacitors[device]
        sign, direction = capacitor.sign, (1 if y > 0 else -1)
        plate_edge = direction * capacitor.l / 2
        across = via_count(width)
        landing = TV2 / 2 + TV2_ENCLOSURE + (across - 1) * (TV2 + TV2_SPACE) / 2
        if capacitor.plate(net) == "top":
            # the cut sits as near the axis as the plate allows
            mim_inner = capacitor.centre - sign * capacitor.w / 2
            x = mim_inner + sign * (TV2 / 2 + TV2_ENCLOSURE)
            if capacitor.w < TV2 + 2 * TV2_ENCLOSURE:
                x = capacitor.centre
            # a cut beyond the plate hangs on a TopMetal1 tab from the plate's edge
            tab = abs(y) > capacitor.l / 2
            low, high = (plate_edge, y + direction * landing) if tab else (y - landing, y + landing)
            core.box("TopMetal1", x - TV2 / 2 - TV2_ENCLOSURE, low, x + TV2 / 2 + TV2_ENCLOSURE, high)
            cuts = core.top_via2(x, y, across, along_x=False)
            if tab:
                core.piece(owner, net, "TopMetal1", (x, plate_edge), (x, y), TV2 + 2 * TV2_ENCLOSURE)
            core.via_piece(owner, net, "TopVia2", *cuts)
            return x
        if kind != "near":
            raise SchematicError(f"{device} takes {net} on its bottom plate, which a bar over the row cannot reach")
        # a Metal5 tab from the bottom plate at the end that faces the axis, up to a pad beside the row
        tab_inner = capacitor.inner
        x = tab_inner + sign * TAB_WIDTH / 2
        core.box("Metal5", tab_inner, plate_edge, tab_inner + sign * TAB_WIDTH, y + direction * (TV1 / 2 + 0.1))
        core.square("TopVia1", x, y, TV1 / 2)
        pad_half = max(PAD / 2, TV1 / 2 + TV1_ENCLOSURE)
        core.box("TopMetal1", x - pad_half, y - landing, x + pad_half, y + landing)
        cuts = core.top_via2(x, y, across, along_x=False)
        core.piece(owner, net, "Metal5", (x, plate_edge), (x, y), TAB_WIDTH)
        core.via_piece(owner, net, "TopVia1", x - TV1 / 2, y - TV1 / 2, x + TV1 / 2, y + TV1 / 2)
        core.via_piece(owner, net, "TopVia2", *cuts)
        occupied.setdefault(device, []).append(("pad", y))
        return x

    # crossings: the bar to a p-side capacitor runs above the axis of the row, its mirror below
    for source, receiver, net in layout_plan.crossings:
        kind, height, width = level[capacitors[receiver].stage]
        y = height if capacitors[receiver].sign < 0 else -height
        ends = [contact(receiver, source, net, kind, y, width), contact(receiver, receiver, net, kind, y, width)]
        left, right = sorted(ends)
        core.box("TopMetal2", left - TV2 / 2 - TV2_ENCLOSURE, y - width / 2, right + TV2 / 2 + TV2_ENCLOSURE, y + width / 2)
        core.piece(receiver, net, "TopMetal2", (ends[0], y), (ends[1], y), width)

    # links: an outer capacitor's output joins the next stage's inner capacitor in the next column
    for device, receiver, net in layout_plan.links:
        first, second = capacitors[device], capacitors[receiver]
        column = {name: index for index, device_name in enumerate(layout_plan.columns)
                  for name in (device_name, twin(device_name))}
        if capacitors[device].sign != capacitors[receiver].sign or abs(column[device] - column[receiver]) != 1:
            raise SchematicError(f"{device} and {receiver} share {net} and must stand in neighbouring columns")
        plate = first.plate(net)
        if second.plate(net) != plate:
            raise SchematicError(f"{device} and {receiver} hold {net} on different plates")
        low, high = sorted((first, second), key=lambda capacitor: capacitor.centre)
        start = low.centre + low.w / 2
        end = high.centre - high.w / 2
        if plate == "top":
            reach = snap(min(low.top_metal[3], high.top_metal[3]) - 0.5)
            core.box("TopMetal1", low.top_metal[2] - 0.5, -reach, high.top_metal[0] + 0.5, reach)
            layer = "TopMetal1"
        else:
            reach = snap(min(low.l, high.l) / 2 - GRID)
            core.box("Metal5", low.centre + low.half - 0.1, -reach, high.centre - high.half + 0.1, reach)
            layer = "Metal5"
            bridged.append({low.name, high.name})
        core.piece(device, net, layer, (start, 0), (end, 0), 2 * reach)

    # each inner capacitor is the junction of the nets on both its plates
    for capacitor in capacitors.values():
        if capacitor.stage and stage_of(capacitor.name)[1] in "bd":
            core.text("mark.text", f"hub {capacitor.name} {capacitor.input}", capacitor.centre, 0)

    # straps from each hub, and from the dummies, to the channel
    straps = [(hub, net) for net, hub in layout_plan.hubs.items()]
    straps += [((dummy, "gnd"), "gnd") for dummy in ("xcd1", "xcd2")]
    seen = set()
    for (device, plate_net), net in straps:
        capacitor = capacitors[device]
        sign = capacitor.sign
        plates = ["top", "bottom"] if device.startswith("xcd") else [capacitor.plate(plate_net)]
        for plate in plates:
            if (device, plate) in seen:
                continue
            seen.add((device, plate))
            if plate == "bottom":
                strap_x = capacitor.outer - sign * 0.35
                core.square("Via4", strap_x, capacitor.l / 2 + 0.3, VIA / 2)
                core.connect(net, strap_x, "Metal4", capacitor.l / 2 + 0.1)
            else:
                # a TopMetal1 stack at the outer end of the top plate, down to Metal4
                left, _, right, top_edge = capacitor.top_metal
                outer_edge = right if sign > 0 else left
                stack_x = outer_edge - sign * TM1_WIDTH / 2
                if capacitor.w < TM1_WIDTH:
                    stack_x = capacitor.centre
                pads = [y for kind, y in occupied.get(device, []) if kind == "pad" and y > 0]
                if pads:
                    # the stack keeps clear of the pad at the inner end
                    stack_x = capacitor.inner + sign * (TAB_WIDTH / 2 + PAD / 2 + TM1_SPACE + TM1_WIDTH / 2)
                stack_x = snap(stack_x)
                core.box("TopMetal1", stack_x - TM1_WIDTH / 2, top_edge - TM1_WIDTH, stack_x + TM1_WIDTH / 2, stack_y + 0.63)
                core.square("TopVia1", stack_x, stack_y, TV1 / 2)
                core.box("Metal5", stack_x - sign * 0.8, stack_y - 0.31, stack_x + sign * 0.31, stack_y + 0.31)
                via4_x = stack_x - sign * 0.55
                core.square("Via4", via4_x, stack_y, VIA / 2)
                core.connect(net, via4_x, "Metal4", stack_y - 0.2)

    # grounded Metal5 between bottom plates of nets that must not couple
    rows = {-1: [capacitors[device] for device in layout_plan.columns],
            1: [capacitors[twin(device)] for device in layout_plan.columns]}
    gaps = [(rows[-1][0], rows[1][0])] + [pair for sign in (-1, 1) for pair in zip(rows[sign][:-1], rows[sign][1:])]

    def between_inputs(capacitor):
        row = rows[capacitor.sign]
        index = row.index(capacitor)
        return {row[other].bottom for other in (index - 1, index + 1) if 0 <= other < len(row)} == {"in_p", "in_n"}

    for first, second in gaps:
        nets = {first.bottom, second.bottom}
        if {first.name, second.name} in bridged or len(nets) == 1 or nets == {"in_p", "in_n"}:
            continue
        # An output plate is left open to a grounded plate, and to in_p and in_n on its two sides,
        # whose couplings cancel: a strip there costs swing and an I/Q imbalance for nothing.
        outputs = [capacitor for capacitor in (first, second) if capacitor.bottom in OUTPUTS]
        if outputs and ("gnd" in nets or any(between_inputs(capacitor) for capacitor in outputs)):
            continue
        inner, outer = sorted((first, second), key=lambda capacitor: abs(capacitor.centre))
        x = 0.0
        if first.sign == second.sign:
            x = (inner.centre + inner.sign * inner.half + outer.centre - outer.sign * outer.half) / 2
            # the strip stands beside a driven plate, to keep its load off the filter node or output
            driven = [capacitor for capacitor in (inner, outer) if capacitor.bottom in ("in_p", "in_n")]
            if len(driven) == 1:
                edge = inner.centre + inner.sign * inner.half if driven[0] is inner else outer.centre - outer.sign * outer.half
                x = edge + (1 if x > edge else -1) * (METAL5_SPACE + SHIELD_WIDTH / 2)
        core.box("Metal5", x - SHIELD_WIDTH / 2, -metal5_top, x + SHIELD_WIDTH / 2, metal5_top + 0.3)
        core.square("Via4", x, metal5_top + 0.1, VIA / 2)
        core.connect("gnd", x, "Metal4", metal5_top - 0.1)

    # channel tracks from the bottom; each half holds its own nets, gnd runs across and lies
    # between long tracks so that the filter nodes do not couple to each other
    tracks = [("in_p", "in_n"), ("gnd", "gnd")]
    for stage in range(1, layout_plan.stages):
        outputs = sorted({capacitor.output for capacitor in capacitors.values() if capacitor.stage == stage})
        tracks += [(outputs[0], outputs[2]), ("gnd", "gnd"), (outputs[1], outputs[3]), ("gnd", "gnd")]
    tracks += [("i_p", "i_n"), ("q_p", "q_n")]
    near_levels = [height for kind, height, _ in level.values() if kind == "near"]
    channel_y = stack_y + 0.9
    track_y = {index: channel_y + index * TRACK_PITCH for index in range(len(tracks))}
    resistor_y = max(track_y[len(tracks) - 1] + TRACK_WIDTH / 2 + 1.5,
                     max(near_levels, default=0) + NEAR_WIDTH / 2 + 1.0)

    # resistors above their capacitors' columns, body upwards from resistor_y
    for device in devices:
        if not device.startswith("xr"):
            continue
        nodes, _, params = devices[device]
        column = "xcd" + device[3:] if device.startswith("xrd") else "xc" + device[2:]
        if column not in capacitors:
            raise SchematicError(f"{name}: {device} has no capacitor column {column}")
        centre, sign = capacitors[column].centre, capacitors[column].sign
        width, length = params["w"], params["l"]
        core.place("rsil", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"}, centre - width / 2, resistor_y)
        # the head next to the channel goes to the output, else to the later filter node, since
        # the other head's strap runs the length of the body
        ranks = [next(rank for rank, prefix in enumerate(NEAR_HEAD_ORDER) if node.startswith(prefix)) for node in nodes[:2]]
        if ranks[0] == ranks[1] and nodes[0] != nodes[1]:
            raise SchematicError(f"{device} joins {nodes[0]} and {nodes[1]}, which rank alike for the near head")
        lower, upper = (nodes[0], nodes[1]) if ranks[0] <= ranks[1] else (nodes[1], nodes[0])
        head_y = resistor_y - 0.2
        lower_x = centre - sign * 0.2
        core.square("Via1", lower_x, head_y, VIA / 2)
        core.connect(lower, lower_x, "Metal2", head_y + 0.15)
        head_y = resistor_y + length + 0.2
        via_x = centre + sign * 0.2
        upper_x = centre + sign * 1.3
        core.square("Via1", via_x, head_y, VIA / 2)
        core.box("Metal2", via_x - sign * 0.2, head_y - 0.2, upper_x + sign * 0.2, head_y + 0.2)
        core.connect(upper, upper_x, "Metal2", head_y + 0.2)

    # substrate ties beside the dummies
    for dummy in ("xcd1", "xcd2"):
        centre, sign = capacitors[dummy].centre, capacitors[dummy].sign
        tie_x = centre - sign * 1.5
        tie_y = resistor_y - 0.85
        core.place("ptap1", {}, tie_x - 0.39, tie_y - 0.39)
        core.square("Via1", tie_x, tie_y, VIA / 2)
        core.connect("gnd", tie_x, "Metal2", tie_y + 0.2)

    # channel tracks and the straps to them
    points_of = dict(core.track_points)
    levels_of = {}
    for index, nets in enumerate(tracks):
        for net in nets:
            levels_of.setdefault(net, []).append(track_y[index])
    labelled = set()
    for index, nets in enumerate(tracks):
        y = track_y[index]
        for net in dict.fromkeys(nets):
            points = points_of.get(net, [])
            if not points:
                raise SchematicError(f"net {net} has no device in the core")
            xs = [x for x, _, _ in points]
            core.box("Metal3", min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)
            for x, layer, start in points:
                core.square("Via2" if layer == "Metal2" else "Via3", x, y, VIA / 2)
                # each strap ends at the farthest track of its net
                end = min(levels_of[net]) - 0.2 if layer == "Metal2" else max(levels_of[net]) + 0.2
                core.box(layer, x - 0.2, start, x + 0.2, end)
            if net in PORTS and net not in labelled:
                core.text("Metal3.text", net, (min(xs) + max(xs)) / 2, y)
                labelled.add(net)
    missing = set(points_of) - {net for nets in tracks for net in nets}
    if missing:
        raise SchematicError(f"nets with no track: {sorted(missing)}")
    return core


def main(argv):
    schematic = Path(argv[1]) if len(argv) > 1 else SCHEMATIC
    output = Path(argv[2]) if len(argv) > 2 else ROOT / "build" / "gds" / f"{schematic.stem}.gds"
    core = build(schematic)
    output.parent.mkdir(parents=True, exist_ok=True)
    core.layout.write(str(output))
    box = core.top.dbbox()
    print(f"{output}: {box.width():.2f} x {box.height():.2f} um")


def load_kit():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    sys.path[:0] = [str(root), str(root / "pycell4klayout-api" / "source" / "python")]
    sys.modules["pya"] = db
    # The kit's library writes each preprocessed PCell module to one fixed name in the temporary
    # folder and deletes it after loading, so two builds at once (two planted faults) race on it.
    # A folder of this process's own keeps them apart.
    tempfile.tempdir = tempfile.mkdtemp(prefix="ppf_core_")
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        shutil.rmtree(tempfile.tempdir, ignore_errors=True)
        tempfile.tempdir = None


if __name__ == "__main__":
    load_kit()
    main(sys.argv)

import math
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "ip" / "ppf_core.spice"
OUTPUT = ROOT / "build" / "gds" / "ppf_core.gds"

LAYERS = {
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0), "Metal3.text": (30, 25),
}
# segment names go on an exchange layer, which neither Magic nor the DRC deck reads
SEGMENT_TEXT = (190, 25)
SEGMENT_METAL = "TopMetal2"
SEGMENT_WIDTH = 3.0

# columns from the axis outwards, p side (left) and its mirror image (right)
CAPACITORS = (["xc1b", "xc1a", "xc2a", "xc2b", "xcd1"], ["xc1d", "xc1c", "xc2c", "xc2d", "xcd2"])
RESISTORS = (["xr1b", "xr1a", "xr2a", "xr2b", "xrd1"], ["xr1d", "xr1c", "xr2c", "xr2d", "xrd2"])
PORTS = ["in_p", "in_n", "i_p", "i_n", "q_p", "q_n", "gnd"]
# channel tracks from the bottom; each half holds its own nets, gnd runs across
# gnd tracks between the long ones keep the filter nodes from coupling to each other
TRACKS = [("in_p", "in_n"), ("gnd", "gnd"), ("m0", "m2"), ("gnd", "gnd"), ("m1", "m3"),
          ("gnd", "gnd"), ("i_p", "i_n"), ("q_p", "q_n")]

# crossing segments: (outer capacitor fed, source capacitor, net carried, side of the row)
SEGMENTS = [("xc1a", "xc1d", "in_n", "near_below"), ("xc1c", "xc1b", "in_p", "near_above"),
            ("xc2a", "xc1d", "m3", "far_above"), ("xc2c", "xc1b", "m1", "far_below")]

# gaps between capacitor columns, counted from the axis, that hold a grounded strip: in_n against m3 and
# m3 against m0 on the p side, and their mirror images
SHIELDED_GAPS = (2, 3)
# which node a resistor puts on the head next to the channel, by prefix
NEAR_HEAD_ORDER = ("i_", "q_", "m", "in_", "gnd")

MIM_ENCLOSURE = 0.6
TOP_PLATE_INSET = 0.54
PLATE_GAP = 0.9
SHIELD_WIDTH = 0.21
STACK_OFFSET = 1.1
TRACK_WIDTH = 0.4
TRACK_PITCH = 1.2
VIA = 0.19
GRID = 0.005


def snap(value):
    """Round to the 5 nm drawing grid, symmetrically about zero."""
    return math.copysign(round(abs(value) / GRID) * GRID, value)


class SchematicError(ValueError):
    pass


def parse_value(text):
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)(u|n)?", text.strip().lower())
    if not match:
        raise SchematicError(f"cannot read the size {text!r}")
    scale = {"u": 1.0, "n": 1e-3, None: 1e6}[match.group(2)]
    return float(match.group(1)) * scale


def read_devices(path=SCHEMATIC):
    """Instances of the ppf_core subcircuit as {name: (nodes, model, {param: um})}."""
    text = Path(path).read_text()
    match = re.search(r"(?ims)^\.subckt\s+ppf_core\b(.*?)^\.ends", text)
    if not match:
        raise SchematicError(f"{path}: no ppf_core subcircuit")
    devices = {}
    for line in match.group(1).splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        params = {key.lower(): parse_value(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}
        positional = [word for word in words if "=" not in word]
        devices[positional[0].lower()] = (positional[1:-1], positional[-1].lower(), params)
    for name in sum(CAPACITORS + RESISTORS, []):
        if name not in devices:
            raise SchematicError(f"{path}: ppf_core has no {name}")
    return devices


class Core:
    def __init__(self, devices):
        self.devices = devices
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("ppf_core")
        self.layer = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.layer["segment"] = self.layout.layer(*SEGMENT_TEXT)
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

    def connect(self, net, x, layer, start):
        """Record a strap at x on layer (Metal2 from above, Metal4 from below) from start to net's track."""
        self.track_points.setdefault(net, []).append((x, layer, start))


def pitch_widths(devices):
    widths = []
    for left, right in zip(*CAPACITORS):
        width = max(devices[name][2]["w"] for name in (left, right))
        widths.append(width + 2 * MIM_ENCLOSURE)
    return widths


def build(devices):
    core = Core(devices)
    plate_widths = pitch_widths(devices)
    capacitor_lengths = [devices[name][2]["l"] for name in sum(CAPACITORS, [])]
    plate_top = max(capacitor_lengths) / 2 + MIM_ENCLOSURE

    # levels above and below the capacitor row
    stack_y = plate_top + 0.57
    near_y = stack_y + 2.4
    far_y = near_y + SEGMENT_WIDTH + 2.0
    # the channel runs under the segment levels, which keeps every strap short
    channel_y = stack_y + 0.9
    track_y = {index: channel_y + index * TRACK_PITCH for index in range(len(TRACKS))}
    resistor_y = track_y[len(TRACKS) - 1] + TRACK_WIDTH / 2 + 1.5
    level_y = {"near_above": near_y, "far_above": far_y, "near_below": -near_y, "far_below": -far_y}

    centres = {}
    pitch_halves = {}
    for side, sign in ((0, -1), (1, 1)):
        edge = PLATE_GAP / 2
        for index, width in enumerate(plate_widths):
            centre = sign * (edge + width / 2)
            centres[CAPACITORS[side][index]] = (centre, sign)
            centres[RESISTORS[side][index]] = (centre, sign)
            pitch_halves[centre] = width / 2
            edge += width + PLATE_GAP

    tab_half = 0.95
    receivers = {segment[0]: segment for segment in SEGMENTS}
    sources = {}
    for segment in SEGMENTS:
        sources.setdefault(segment[1], []).append(segment)
    segment_ends = {}

    def plate_of(name, net):
        top_net, bottom_net = devices[name][0]
        if net not in (top_net, bottom_net):
            raise SchematicError(f"{name} has no plate on {net}, which its segment carries")
        return "top" if net == top_net else "bottom"

    # capacitors
    for name in sum(CAPACITORS, []):
        (top_net, bottom_net), _, params = devices[name][0], devices[name][1], devices[name][2]
        width, length = params["w"], params["l"]
        centre, sign = centres[name]
        core.place("cmim", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"}, centre - width / 2, -length / 2)
        plate_half = width / 2 + MIM_ENCLOSURE
        top_half = width / 2 - TOP_PLATE_INSET
        edge = length / 2 - TOP_PLATE_INSET
        inward = centre - sign * (top_half - tab_half)
        bottom_tab_x = centre - sign * (plate_half - 0.55)
        # an input's bottom-plate tab rises beside the stack, so the stack moves outwards to keep TopMetal1 apart
        stack_x = centre + sign * (STACK_OFFSET if bottom_net.startswith("in_") else 0.0)

        # each plate meets either the segment that feeds this capacitor or its own track
        fed = plate_of(name, receivers[name][2]) if name in receivers else None
        taps = [(receiver, plate_of(name, net), level_name) for receiver, _, net, level_name in sources.get(name, [])]
        if name in receivers:
            taps.append((name, fed, receivers[name][3]))

        if fed != "bottom":
            strap_x = centre + sign * (plate_half - 0.35)
            core.square("Via4", strap_x, length / 2 + 0.3, VIA / 2)
            core.connect(bottom_net, strap_x, "Metal4", length / 2 + 0.1)

        if fed != "top":
            core.box("TopMetal1", stack_x - tab_half, edge - 0.1, stack_x + tab_half, stack_y + 0.63)
            core.square("TopVia1", stack_x, stack_y, 0.21)
            core.box("Metal5", stack_x - 0.31, stack_y - 0.31, stack_x + sign * 0.8, stack_y + 0.31)
            via4_x = stack_x + sign * 0.55
            core.square("Via4", via4_x, stack_y, VIA / 2)
            core.connect(top_net, via4_x, "Metal4", stack_y - 0.2)

        for receiver, plate, level_name in taps:
            level = level_y[level_name]
            direction = 1 if level > 0 else -1
            if plate == "top":
                core.box("TopMetal1", inward - tab_half, direction * (edge - 0.1), inward + tab_half,
                         level + direction * 0.95)
                core.square("TopVia2", inward, level, 0.45)
                segment_ends.setdefault(receiver, []).append(inward)
                if direction > 0 and fed != "top":
                    # join the tab and the stack beside it, which would leave a notch
                    core.box("TopMetal1", min(inward, stack_x) - tab_half, edge - 0.1, max(inward, stack_x) + tab_half,
                             stack_y + 0.63)
            else:
                # Metal5 runs out to the segment, so TopMetal1 is only a pad under it, clear of the top plate
                core.box("Metal5", bottom_tab_x - 0.31, direction * (length / 2), bottom_tab_x + 0.31,
                         level + direction * 0.31)
                core.square("TopVia1", bottom_tab_x, level, 0.21)
                core.square("TopMetal1", bottom_tab_x, level, tab_half)
                core.square("TopVia2", bottom_tab_x, level, 0.45)
                segment_ends.setdefault(receiver, []).append(bottom_tab_x)

    # grounded Metal5 between bottom plates of filter nodes that must not couple
    for side in (0, 1):
        for index in SHIELDED_GAPS:
            (inner, sign), (outer, _) = (centres[CAPACITORS[side][column]] for column in (index - 1, index))
            shield_x = (inner + sign * pitch_halves[inner] + outer - sign * pitch_halves[outer]) / 2
            core.box("Metal5", shield_x - SHIELD_WIDTH / 2, -plate_top, shield_x + SHIELD_WIDTH / 2, plate_top + 0.3)
            core.square("Via4", shield_x, plate_top + 0.1, VIA / 2)
            core.connect("gnd", shield_x, "Metal4", plate_top - 0.1)

    # crossing segments, one straight bar each
    for receiver, _, _, level_name in SEGMENTS:
        level = level_y[level_name]
        left, right = sorted(segment_ends[receiver])
        core.box(SEGMENT_METAL, left - 1.0, level - SEGMENT_WIDTH / 2, right + 1.0, level + SEGMENT_WIDTH / 2)
        core.text("segment", f"segment {receiver} {SEGMENT_METAL}", (left + right) / 2, level)

    # resistors, body upwards from resistor_y
    for name in sum(RESISTORS, []):
        nodes, _, params = devices[name]
        width, length = params["w"], params["l"]
        centre, sign = centres[name]
        core.place("rsil", {"w": f"{width:.3f}u", "l": f"{length:.3f}u"}, centre - width / 2, resistor_y)
        # the head next to the channel goes to the output, else to the filter node, since the other
        # head's strap runs the length of the body
        ranks = [next(rank for rank, prefix in enumerate(NEAR_HEAD_ORDER) if node.startswith(prefix)) for node in nodes]
        if ranks[0] == ranks[1] and nodes[0] != nodes[1]:
            raise SchematicError(f"{name} joins {nodes[0]} and {nodes[1]}, which rank alike for the near head")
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
    for name in (CAPACITORS[0][-1], CAPACITORS[1][-1]):
        centre, sign = centres[name]
        tie_x = centre - sign * 1.5
        tie_y = resistor_y - 0.85
        core.place("ptap1", {}, tie_x - 0.39, tie_y - 0.39)
        core.square("Via1", tie_x, tie_y, VIA / 2)
        core.connect("gnd", tie_x, "Metal2", tie_y + 0.2)

    # channel tracks
    points_of = dict(core.track_points)
    levels_of = {}
    for index, nets in enumerate(TRACKS):
        for net in nets:
            levels_of.setdefault(net, []).append(track_y[index])
    labelled = set()
    for index, nets in enumerate(TRACKS):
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
    missing = set(points_of) - {net for nets in TRACKS for net in nets}
    if missing:
        raise SchematicError(f"nets with no track: {sorted(missing)}")
    return core


def main(argv):
    output = Path(argv[1]) if len(argv) > 1 else OUTPUT
    core = build(read_devices())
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

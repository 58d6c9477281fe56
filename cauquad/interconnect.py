"""Interconnect inductance of the filter's capacitor branches, and the compensated capacitor."""

import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

MU0_OVER_2PI = 2e-7


def bar_inductance(length, width, thickness):
    """Self-inductance in henry of a straight rectangular bar, lengths in metres.

    Grover's formula for a bar far from its return path (F. W. Grover,
    "Inductance Calculations", 1946, the chapter on straight conductors):
    L = mu0/(2 pi) l [ln(2 l/(w + t)) + 0.50049 + (w + t)/(3 l)].
    """
    if min(length, width, thickness) <= 0:
        raise ValueError(f"length {length}, width {width} and thickness {thickness} must be positive")
    girth = width + thickness
    return MU0_OVER_2PI * length * (math.log(2 * length / girth) + 0.50049 + girth / (3 * length))


def compensated_capacitance(capacitance, inductance, omega):
    """Outer-branch capacitor Cn whose excess series L leaves the branch equal to the inner one at omega.

    1/(j w Cn) + j w L = 1/(j w C) solves to Cn = C/(1 + w^2 L C), with L the outer
    branch's inductance less the inner branch's.
    """
    if capacitance <= 0 or omega <= 0:
        raise ValueError("capacitance and omega must be positive")
    if 1 + omega ** 2 * inductance * capacitance <= 0:
        raise ValueError("the inner branch's inductance resonates C below omega")
    return capacitance / (1 + omega ** 2 * inductance * capacitance)


class LayoutError(ValueError):
    """A GDS, netlist or kit file that is missing or cannot be read as expected."""


TWO_PI = 2 * math.pi
PIECE_MARK = (190, 0)
PIECE_TEXT = (190, 25)
# an outer branch's inductor keeps the name that the benches and the model look for
SEGMENT_PREFIX = "lsegment_"
BRANCH_PREFIX = "lbranch_"

# outer capacitor: (the inner capacitor of its stage, compensation frequency), for each core
CORES = {
    "ppf_core": {
        "xc1a": ("xc1b", 85e9), "xc1c": ("xc1d", 85e9),
        "xc2a": ("xc2b", 70e9), "xc2c": ("xc2d", 70e9),
    },
    "ppf3_core": {
        "xc1a": ("xc1b", 60.5e9), "xc1c": ("xc1d", 60.5e9),
        "xc2a": ("xc2b", 60.5e9), "xc2c": ("xc2d", 60.5e9),
        "xc3a": ("xc3b", 60.5e9), "xc3c": ("xc3d", 60.5e9),
    },
}
COMPENSATION = CORES["ppf_core"]
# the architecture's bound on any branch, bar and legs
MAX_INDUCTANCE = 10e-12
# outer Cn against the value its excess L asks for: the implied L may differ by this much,
# about two 5 nm steps of a capacitor side
INDUCTANCE_TOLERANCE = 1.0e-12


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def _read(path, what):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such {what}")
    return path.read_text(errors="replace")


# the kit's layer stack

@dataclass(frozen=True)
class Stack:
    """Conductors as name: (bottom, top) and vias as name: (lower conductor, upper conductor), metres."""

    source: str
    conductors: dict
    vias: dict

    def thickness(self, name):
        if name not in self.conductors:
            raise LayoutError(f"{self.source}: the layer stack has no conductor {name}")
        bottom, top = self.conductors[name]
        return top - bottom

    def via_height(self, name):
        if name not in self.vias:
            raise LayoutError(f"{self.source}: the layer stack has no via {name}")
        lower, upper = self.vias[name]
        return self.conductors[upper][0] - self.conductors[lower][1]


def layer_stack(itf=None):
    """The kit's typical stack: each conductor sits on the dielectrics listed below it."""
    itf = Path(itf or kit_root() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf")
    text = _read(itf, "layer stack")
    entries = re.findall(r"(?m)^\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{([^}]*)\}", text)
    layers = []
    for kind, name, body in entries:
        thickness = re.search(r"\bTHICKNESS\s*=\s*([0-9.eE+-]+)", body)
        if not thickness:
            raise LayoutError(f"{itf}: {kind.lower()} {name} has no thickness")
        layers.append((kind, name, float(thickness.group(1)) * 1e-6))
    if not any(kind == "CONDUCTOR" for kind, _, _ in layers):
        raise LayoutError(f"{itf}: no conductors in the layer stack")
    conductors, height = {}, 0.0
    for kind, name, thickness in reversed(layers):
        if kind == "DIELECTRIC":
            height += thickness
        else:
            conductors[name] = (height, height + thickness)
    vias = {}
    for name, body in re.findall(r"(?m)^\s*VIA\s+(\w+)\s*\{([^}]*)\}", text):
        ends = re.search(r"\bFROM\s*=\s*(\w+)\s+TO\s*=\s*(\w+)", body)
        if not ends or ends.group(1) not in conductors or ends.group(2) not in conductors:
            raise LayoutError(f"{itf}: via {name} does not join two conductors of the stack")
        vias[name] = (ends.group(1), ends.group(2))
    return Stack(str(itf), conductors, vias)


def metal_thickness(metal, itf=None):
    """Thickness in metres of a conductor, from the kit's typical layer stack."""
    return layer_stack(itf).thickness(metal)


def drawing_layer(name, lyp=None):
    """(layer, datatype) of a metal's or via's drawing, from the kit's KLayout layer properties."""
    lyp = lyp or kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    text = _read(lyp, "layer properties file")
    for block in re.findall(r"(?s)<properties>(.*?)</properties>", text):
        found = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if found and source and found.group(1).strip() == f"{name}.drawing":
            return int(source.group(1)), int(source.group(2))
    raise LayoutError(f"{lyp}: no drawing layer for {name}")


# the branch paths that the layout marks

@dataclass(frozen=True)
class Piece:
    """One straight piece of a branch: along a metal, or up through a via."""

    capacitor: str
    net: str
    layer: str
    vertical: bool
    length: float
    width: float
    thickness: float
    where: tuple
    # the marker's extent in um, for the check that the pieces join
    extent: tuple = ()

    @property
    def inductance(self):
        return bar_inductance(self.length, self.width, self.thickness)


@dataclass
class Branch:
    """The routed path of one capacitor's branch, on either of its nets, or the hub that it is."""

    capacitor: str
    pieces: list = field(default_factory=list)
    # the net whose junction is this capacitor's plate, where the layout marks it so
    hub: str = ""

    @property
    def inductance(self):
        return sum(piece.inductance for piece in self.pieces)

    @property
    def nets(self):
        return sorted({piece.net for piece in self.pieces} | ({self.hub} if self.hub else set()))


def _marks(top, index):
    """Each marker shape of the top cell with its centre in database units."""
    found = []
    for shape in top.shapes(index).each():
        if shape.is_path():
            points = list(shape.path.each_point())
            if len(points) == 2:
                centre = ((points[0].x + points[1].x) / 2, (points[0].y + points[1].y) / 2)
            else:
                centre = (points[len(points) // 2].x, points[len(points) // 2].y)
        elif shape.is_box() or shape.is_polygon():
            box = shape.bbox()
            centre = ((box.left + box.right) / 2, (box.bottom + box.top) / 2)
        else:
            continue
        found.append((centre, shape))
    return found


# a text and its marker's centre may differ by rounding to the database grid
CENTRE_TOLERANCE = 3


def read_branches(gds, itf=None, lyp=None):
    """Every branch path and hub that the layout marks, as {capacitor: Branch}.

    A text 'branch CAPACITOR NET LAYER' sits at the centre of each piece's marker: a path
    along the piece's centre line for a metal, a box over the cuts for a via. NET is the
    net that the piece carries, on either side of the capacitor. A text 'hub CAPACITOR NET'
    marks a plate that is itself the junction of its net, so that its branch has no path.
    """
    import klayout.db as db

    path = Path(gds)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable GDS ({error})") from None
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    texts = layout.find_layer(*PIECE_TEXT)
    if texts is None:
        raise LayoutError(f"{path}: no branch text on layer {PIECE_TEXT[0]}/{PIECE_TEXT[1]}")
    marks = layout.find_layer(*PIECE_MARK)
    marks = _marks(top, marks) if marks is not None else []
    stack = layer_stack(itf)
    regions = {}
    branches = {}
    for shape in top.shapes(texts).each():
        if not shape.is_text():
            continue
        words = shape.text_string.split()
        if len(words) == 3 and words[0] == "hub":
            _, capacitor, net = words
            if capacitor in branches:
                raise LayoutError(f"{path}: {capacitor} is marked both as a hub and as a branch")
            branches[capacitor] = Branch(capacitor, hub=net)
            continue
        if len(words) != 4 or words[0] != "branch":
            raise LayoutError(f"{path}: text {shape.text_string!r} is neither 'branch CAPACITOR NET LAYER' "
                              f"nor 'hub CAPACITOR NET'")
        _, capacitor, net, name = words
        branch = branches.setdefault(capacitor, Branch(capacitor))
        if branch.hub:
            raise LayoutError(f"{path}: {capacitor} is marked both as a hub and as a branch")
        point = shape.text_trans.disp
        where = (round(point.x * layout.dbu, 3), round(point.y * layout.dbu, 3))
        vertical = name in stack.vias
        if not vertical and name not in stack.conductors:
            raise LayoutError(f"{stack.source}: the layer stack has no conductor or via {name}, "
                              f"on which the layout draws a piece of {capacitor}")
        candidates = [mark for centre, mark in marks if mark.is_path() != vertical
                      and abs(centre[0] - point.x) <= CENTRE_TOLERANCE and abs(centre[1] - point.y) <= CENTRE_TOLERANCE]
        if name not in regions:
            index = layout.find_layer(*drawing_layer(name, lyp))
            regions[name] = db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()
        if vertical:
            # stacked vias share a centre, so a via's marker is the outline of its own cuts
            boxes = candidates
            candidates = [mark for mark in boxes if regions[name].inside(db.Region(mark.bbox())).bbox() == mark.bbox()]
            if boxes and not candidates:
                raise LayoutError(f"{path}: no {name} cuts fill the marker of {capacitor} at {where}")
        if len(candidates) != 1:
            raise LayoutError(f"{path}: {len(candidates)} markers of a {'via' if vertical else 'metal'} piece "
                              f"on {name} are centred on the text of {capacitor} at {where}, expected one")
        mark = candidates[0]
        box = mark.bbox()
        extent = tuple(round(value * layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top))
        if vertical:
            if not (mark.is_box() or mark.polygon.is_box()):
                raise LayoutError(f"{path}: the marker of the {name} piece of {capacitor} at {where} is not a box")
            sides = sorted((box.width() * layout.dbu * 1e-6, box.height() * layout.dbu * 1e-6))
            piece = Piece(capacitor, net, name, True, stack.via_height(name), sides[0], sides[1], where, extent)
        else:
            points = list(mark.path.each_point())
            if len(points) != 2:
                raise LayoutError(f"{path}: the piece of {capacitor} on {name} at {where} is not straight")
            start, end = points
            length = math.hypot(end.x - start.x, end.y - start.y) * layout.dbu * 1e-6
            width = mark.path.width * layout.dbu * 1e-6
            if length <= 0 or width <= 0:
                raise LayoutError(f"{path}: the piece of {capacitor} on {name} at {where} has no length or width")
            flush = mark.path.dup()
            flush.bgn_ext = flush.end_ext = 0
            if not (db.Region(flush.polygon()) - regions[name]).is_empty():
                raise LayoutError(f"{path}: the piece of {capacitor} on {name} at {where} is not drawn in {name}")
            piece = Piece(capacitor, net, name, False, length, width, stack.thickness(name), where, extent)
        branch.pieces.append(piece)
    for branch in branches.values():
        _check_joined(path, branch)
    if not branches:
        raise LayoutError(f"{path}: no branch text in the top cell {top.name}")
    return branches


def _check_joined(path, branch):
    """The pieces of a branch on each of its nets must touch one another in a chain."""

    def touch(first, second):
        return (first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3])

    for net in branch.nets:
        pieces = [piece for piece in branch.pieces if piece.net == net]
        if len(pieces) < 2:
            continue
        group = {0}
        grown = True
        while grown:
            grown = False
            for index, piece in enumerate(pieces):
                if index not in group and any(touch(piece.extent, pieces[other].extent) for other in group):
                    group.add(index)
                    grown = True
        if len(group) != len(pieces):
            loose = [piece.where for index, piece in enumerate(pieces) if index not in group]
            raise LayoutError(f"{path}: pieces of {branch.capacitor} on {net} at {loose} do not join the rest of its path")


# the netlists

def joined_lines(text):
    """The lines of a netlist with each continuation line joined to the one before it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_subcircuit(path, name):
    """Instance lines of one subcircuit as {instance: (nodes, model, {param: text})}, continuations joined."""
    text = _read(path, "netlist")
    inside, devices = False, {}
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif words[0].lower() == ".ends":
            if inside:
                return devices
        elif inside and words[0][0].lower() == "x":
            positional = [word for word in words if "=" not in word]
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            devices[words[0].lower()] = (positional[1:-1], positional[-1].lower(), params)
    raise LayoutError(f"{path}: no complete subcircuit {name}")


def size_in_metres(text):
    match = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(u|n|m)?", text.strip().lower())
    if not match:
        raise LayoutError(f"cannot read the size {text!r}")
    return float(match.group(1)) * {"u": 1e-6, "n": 1e-9, "m": 1e-3, None: 1.0}[match.group(2)]


def cmim_coefficients(models=None):
    """(area F/m2, edge F/m) of cap_cmim at typical, from the kit's model files."""
    models = Path(models or kit_root() / "libs.tech" / "ngspice" / "models")
    corner = _read(models / "cornerCAP.lib", "model file")
    typical = re.search(r"(?ims)^\.lib\s+cap_typ\s*$(.*?)^\.endl", corner)
    area = typical and re.search(r"(?im)^\.param\s+cap_carea\s*=\s*([0-9.eE+-]+)", typical.group(1))
    core = re.search(r"(?i)\.model\s+cmim_core\s+C\s*\(([^)]*)\)", _read(models / "capacitors_mod.lib", "model file"))
    edge = core and re.search(r"(?i)\bCJSW\s*=\s*([0-9.eE+-]+)", core.group(1))
    if not (area and edge):
        raise LayoutError(f"{models}: no typical cap_carea or cmim_core CJSW")
    # the kit scales w and l to um before applying them
    return float(area.group(1)) * 1e12, float(edge.group(1)) * 1e6


def cmim_capacitance(width, length, coefficients=None):
    area, edge = coefficients or cmim_coefficients()
    return area * width * length + edge * 2 * (width + length)


def core_name(schematic):
    """The subcircuit that a core's schematic holds, which is named after the file."""
    name = Path(schematic).stem
    if name not in CORES:
        raise LayoutError(f"{schematic}: no compensation table for a core named {name}")
    return name


def branch_inductance(branches, capacitor):
    if capacitor not in branches:
        raise LayoutError(f"the layout marks neither a path nor a hub for {capacitor}")
    return branches[capacitor].inductance


def compensation_errors(branches, schematic):
    """For each outer capacitor: (outer L, inner L, the excess L that its Cn implies, C, Cn)."""
    name = core_name(schematic)
    devices = read_subcircuit(schematic, name)
    coefficients = cmim_coefficients()
    result = {}
    for outer, (inner, frequency) in CORES[name].items():
        for capacitor in (outer, inner):
            if capacitor not in devices or devices[capacitor][1] != "cap_cmim":
                raise LayoutError(f"{schematic}: {name} has no cap_cmim {capacitor}")
        size = lambda capacitor: cmim_capacitance(size_in_metres(devices[capacitor][2]["w"]),
                                                   size_in_metres(devices[capacitor][2]["l"]), coefficients)
        capacitance, compensated = size(inner), size(outer)
        implied = (capacitance / compensated - 1) / ((TWO_PI * frequency) ** 2 * capacitance)
        result[outer] = (branch_inductance(branches, outer), branch_inductance(branches, inner), implied,
                         capacitance, compensated)
    return result


def check(branches, schematic):
    """Lines of the check and whether every branch holds its bound and every Cn its excess L."""
    lines, failed = [], False
    for outer, (drawn, inner, implied, _, _) in compensation_errors(branches, schematic).items():
        verdict = "ok"
        inner_name = CORES[core_name(schematic)][outer][0]
        if drawn > MAX_INDUCTANCE or inner > MAX_INDUCTANCE:
            verdict, failed = f"a branch of {outer}'s stage is above {MAX_INDUCTANCE * 1e12:.0f} pH", True
        elif abs(drawn - inner - implied) > INDUCTANCE_TOLERANCE:
            verdict, failed = f"branch {outer} does not match its Cn", True
        lines.append(f"{outer}: {drawn * 1e12:.2f} pH, inner {inner_name} {inner * 1e12:.2f} pH, "
                     f"excess {(drawn - inner) * 1e12:.2f} pH, Cn sized for {implied * 1e12:.2f} pH, {verdict}")
    return lines, failed


def input_nets(devices):
    """The net that each filter capacitor takes from the stage before it, from in_p and in_n onwards."""
    inputs, found = {"in_p", "in_n"}, {}
    capacitors = {name: nodes for name, (nodes, model, _) in devices.items()
                  if model == "cap_cmim" and not all(node.lower() == "gnd" for node in nodes)}
    while capacitors:
        stage = {name: nodes for name, nodes in capacitors.items() if {node.lower() for node in nodes} & inputs}
        if not stage:
            raise LayoutError(f"capacitors {sorted(capacitors)} take nothing from the stages before them")
        outputs = set()
        for name, nodes in stage.items():
            nets = [node.lower() for node in nodes]
            ins = [net for net in nets if net in inputs]
            if len(ins) != 1:
                raise LayoutError(f"{name} joins {nets[0]} and {nets[1]}, which are both inputs of its stage")
            found[name] = ins[0]
            outputs |= set(nets) - inputs
            del capacitors[name]
        inputs = outputs
    return found


def describe(branch, net):
    if not branch.pieces:
        return [f"* {branch.capacitor}: its {branch.hub} plate is the hub of {branch.hub}"]
    lines = [f"* {branch.capacitor}, at its {net} plate, {branch.inductance * 1e12:.2f} pH:"]
    for piece in branch.pieces:
        size = (f"{piece.length * 1e6:.2f} um up, {piece.width * 1e6:.2f} x {piece.thickness * 1e6:.2f} um"
                if piece.vertical else f"{piece.length * 1e6:.2f} x {piece.width * 1e6:.2f} x {piece.thickness * 1e6:.2f} um")
        lines.append(f"*   {piece.net} on {piece.layer}, {size}, {piece.inductance * 1e12:.2f} pH")
    return lines


def insert_branches(netlist, branches, schematic, generator):
    """The extracted core with each branch's L in series at its capacitor's input plate.

    The pieces on both sides of a capacitor are in series with it, so their sum goes in at one plate.
    """
    name = core_name(schematic)
    text = _read(netlist, "netlist")
    devices = read_subcircuit(schematic, name)
    extracted = read_subcircuit(netlist, name)
    inputs = input_nets(devices)
    lines = text.splitlines()
    inserted, comment = [], []
    outers = set(CORES[name])
    for capacitor, branch in sorted(branches.items()):
        if capacitor not in devices:
            raise LayoutError(f"{schematic}: {name} has no {capacitor}, which the layout names")
        nodes = [node.lower() for node in devices[capacitor][0]]
        for net in branch.nets:
            if net not in nodes:
                raise LayoutError(f"{schematic}: {capacitor} has no plate on {net}, which the layout gives it")
        net = inputs.get(capacitor)
        if net is None:
            raise LayoutError(f"{schematic}: {capacitor} is no capacitor of the filter's stages")
        comment += describe(branch, net)
        if not branch.pieces:
            continue
        matches = [instance for instance, (found, model, _) in extracted.items()
                   if model == "cap_cmim" and [node.lower() for node in found] == nodes]
        if len(matches) != 1:
            raise LayoutError(f"{netlist}: {len(matches)} capacitors join {nodes[0]} to {nodes[1]}, "
                              f"expected exactly one for {capacitor}")
        prefix = SEGMENT_PREFIX if capacitor in outers else BRANCH_PREFIX
        end = f"{prefix[1:]}{capacitor}"
        for index, line in enumerate(lines):
            words = line.split()
            if words and words[0].lower() == matches[0]:
                words[1 + nodes.index(net)] = end
                lines[index] = " ".join(words)
                break
        inserted.append(f"{prefix}{capacitor} {net} {end} {branch.inductance:.4e}")
    missing = outers - {capacitor for capacitor, branch in branches.items() if branch.pieces}
    if missing:
        raise LayoutError(f"the layout draws no path for the outer capacitors {sorted(missing)}")
    ends = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".ends"]
    if not ends:
        raise LayoutError(f"{netlist}: {name} has no .ends")
    header = [f"* generated by {generator} from {Path(netlist).name}; do not edit"]
    lines[ends[0]:ends[0]] = ["* branch paths, each piece by Grover's bar formula"] + comment + inserted
    return "\n".join(header + lines) + "\n"


def main(argv):
    usage = "usage: python3 -m cauquad.interconnect {insert SCHEMATIC GDS NETLIST OUTPUT | check SCHEMATIC GDS}"
    if len(argv) < 2 or argv[1] not in ("insert", "check"):
        print(usage, file=sys.stderr)
        return 2
    try:
        if argv[1] == "insert" and len(argv) == 6:
            schematic, branches = Path(argv[2]), read_branches(argv[3])
            output = Path(argv[5])
            output.parent.mkdir(parents=True, exist_ok=True)
            output.write_text(insert_branches(argv[4], branches, schematic, "python3 -m cauquad.interconnect insert"))
            for branch in sorted(branches.values(), key=lambda branch: branch.capacitor):
                print(f"{branch.capacitor} = {branch.inductance * 1e12:.3f} pH")
            return 0
        if argv[1] == "check" and len(argv) == 4:
            lines, failed = check(read_branches(argv[3]), Path(argv[2]))
            print("\n".join(lines))
            return 1 if failed else 0
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Interconnect inductance of the filter's outer branches, and the compensated capacitor."""

import math
import os
import re
import sys
from dataclasses import dataclass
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
    """Outer-branch capacitor Cn whose series L leaves the branch at C at omega.

    1/(j w Cn) + j w L = 1/(j w C) solves to Cn = C/(1 + w^2 L C).
    """
    if capacitance <= 0 or inductance < 0 or omega <= 0:
        raise ValueError("capacitance and omega must be positive and inductance not negative")
    return capacitance / (1 + omega ** 2 * inductance * capacitance)


# the segments that the layout draws, and what reads them

class LayoutError(ValueError):
    """A GDS, netlist or kit file that is missing or cannot be read as expected."""


TWO_PI = 2 * math.pi
SEGMENT_TEXT = (190, 25)
SEGMENT_PREFIX = "lsegment_"

# outer capacitor: (the inner capacitor of its stage, compensation frequency)
COMPENSATION = {
    "xc1a": ("xc1b", 75e9), "xc1c": ("xc1d", 75e9),
    "xc2a": ("xc2b", 60e9), "xc2c": ("xc2d", 60e9),
}
# the net that each outer capacitor's segment brings across the axis, at whichever plate takes it
SEGMENT_NETS = {"xc1a": "in_n", "xc1c": "in_p", "xc2a": "m3", "xc2c": "m1"}
# the architecture's bound on an outer branch
MAX_INDUCTANCE = 10e-12
# outer Cn against the value its drawn L asks for: the implied L may differ by this much,
# about two 5 nm steps of a capacitor side
INDUCTANCE_TOLERANCE = 1.0e-12


def kit_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def _read(path, what):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such {what}")
    return path.read_text(errors="replace")


def metal_thickness(metal, itf=None):
    """Thickness in metres of a conductor, from the kit's typical layer stack."""
    itf = itf or kit_root() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"
    text = _read(itf, "layer stack")
    match = re.search(rf"(?m)^\s*CONDUCTOR\s+{re.escape(metal)}\s*\{{[^}}]*\bTHICKNESS\s*=\s*([0-9.eE+-]+)", text)
    if not match:
        raise LayoutError(f"{itf}: no conductor {metal} with a thickness")
    return float(match.group(1)) * 1e-6


def metal_layer(metal, lyp=None):
    """(layer, datatype) of a metal's drawing, from the kit's KLayout layer properties."""
    lyp = lyp or kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    text = _read(lyp, "layer properties file")
    for block in re.findall(r"(?s)<properties>(.*?)</properties>", text):
        name = re.search(r"<name>([^<]*)</name>", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and source and name.group(1).strip() == f"{metal}.drawing":
            return int(source.group(1)), int(source.group(2))
    raise LayoutError(f"{lyp}: no drawing layer for {metal}")


@dataclass(frozen=True)
class Segment:
    capacitor: str
    metal: str
    length: float
    width: float
    thickness: float

    @property
    def inductance(self):
        return bar_inductance(self.length, self.width, self.thickness)


def read_segments(gds):
    """Each text 'segment CAPACITOR METAL' in the top cell, with the bar of METAL under it."""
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
    labels = layout.find_layer(*SEGMENT_TEXT)
    if labels is None:
        raise LayoutError(f"{path}: no segment text on layer {SEGMENT_TEXT[0]}/{SEGMENT_TEXT[1]}")
    segments = {}
    for shape in top.shapes(labels).each():
        if not shape.is_text():
            continue
        words = shape.text_string.split()
        if len(words) != 3 or words[0] != "segment":
            raise LayoutError(f"{path}: segment text {shape.text_string!r} is not 'segment CAPACITOR METAL'")
        _, capacitor, metal = words
        if capacitor in segments:
            raise LayoutError(f"{path}: two segments name {capacitor}")
        layer = layout.find_layer(*metal_layer(metal))
        point = shape.text_trans.disp
        region = db.Region(top.begin_shapes_rec(layer)).merged() if layer is not None else db.Region()
        bars = [polygon for polygon in region.each() if polygon.inside(point)]
        if len(bars) != 1:
            raise LayoutError(f"{path}: the text of segment {capacitor} lies on {len(bars)} shapes of {metal}")
        bar = bars[0]
        box = bar.bbox()
        if not bar.is_box():
            raise LayoutError(f"{path}: segment {capacitor} is not a straight bar of {metal}")
        sides = sorted((box.width() * layout.dbu * 1e-6, box.height() * layout.dbu * 1e-6))
        segments[capacitor] = Segment(capacitor, metal, sides[1], sides[0], metal_thickness(metal))
    if not segments:
        raise LayoutError(f"{path}: no segment text in the top cell {top.name}")
    return segments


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


def compensation_errors(segments, schematic):
    """For each outer capacitor: (drawn L, the L that its Cn implies, C, Cn)."""
    devices = read_subcircuit(schematic, "ppf_core")
    coefficients = cmim_coefficients()
    result = {}
    for outer, (inner, frequency) in COMPENSATION.items():
        if outer not in segments:
            raise LayoutError(f"the layout draws no segment for {outer}")
        for name in (outer, inner):
            if name not in devices or devices[name][1] != "cap_cmim":
                raise LayoutError(f"{schematic}: ppf_core has no cap_cmim {name}")
        size = lambda name: cmim_capacitance(size_in_metres(devices[name][2]["w"]),
                                              size_in_metres(devices[name][2]["l"]), coefficients)
        capacitance, compensated = size(inner), size(outer)
        implied = (capacitance / compensated - 1) / ((TWO_PI * frequency) ** 2 * capacitance)
        result[outer] = (segments[outer].inductance, implied, capacitance, compensated)
    return result


def insert_segments(netlist, segments, schematic, generator):
    """The extracted ppf_core with each segment's L in series at the plate of its Cn that the segment feeds."""
    text = _read(netlist, "netlist")
    devices = read_subcircuit(schematic, "ppf_core")
    extracted = read_subcircuit(netlist, "ppf_core")
    lines = text.splitlines()
    inserted = []
    for capacitor, segment in sorted(segments.items()):
        if capacitor not in devices:
            raise LayoutError(f"{schematic}: ppf_core has no {capacitor}, which the layout names")
        nodes = [node.lower() for node in devices[capacitor][0]]
        net = SEGMENT_NETS.get(capacitor)
        if net not in nodes:
            raise LayoutError(f"{schematic}: {capacitor} has no plate on {net}, the net that its segment carries")
        matches = [name for name, (found, model, _) in extracted.items()
                   if model == "cap_cmim" and [node.lower() for node in found] == nodes]
        if len(matches) != 1:
            raise LayoutError(f"{netlist}: {len(matches)} capacitors join {nodes[0]} to {nodes[1]}, "
                              f"expected exactly one for {capacitor}")
        end = f"segment_{capacitor}"
        for index, line in enumerate(lines):
            words = line.split()
            if words and words[0].lower() == matches[0]:
                words[1 + nodes.index(net)] = end
                lines[index] = " ".join(words)
                break
        inserted.append(f"{SEGMENT_PREFIX}{capacitor} {net} {end} {segment.inductance:.4e}")
    ends = [index for index, line in enumerate(lines) if line.split()[:1] and line.split()[0].lower() == ".ends"]
    if not ends:
        raise LayoutError(f"{netlist}: ppf_core has no .ends")
    comment = [f"* segment inductors of {segment.capacitor}: {segment.metal}, "
               f"{segment.length * 1e6:.2f} x {segment.width * 1e6:.2f} um, {segment.inductance * 1e12:.2f} pH"
               for segment in sorted(segments.values(), key=lambda segment: segment.capacitor)]
    header = [f"* generated by {generator} from {Path(netlist).name}; do not edit"]
    lines[ends[0]:ends[0]] = comment + inserted
    return "\n".join(header + lines) + "\n"


def main(argv):
    usage = "usage: python3 -m cauquad.interconnect {insert GDS NETLIST OUTPUT | check GDS}"
    if len(argv) < 2 or argv[1] not in ("insert", "check"):
        print(usage, file=sys.stderr)
        return 2
    schematic = Path(__file__).resolve().parent.parent / "ip" / "ppf_core.spice"
    try:
        if argv[1] == "insert" and len(argv) == 5:
            segments = read_segments(argv[2])
            output = Path(argv[4])
            output.parent.mkdir(parents=True, exist_ok=True)
            output.write_text(insert_segments(argv[3], segments, schematic, "python3 -m cauquad.interconnect insert"))
            for segment in sorted(segments.values(), key=lambda segment: segment.capacitor):
                print(f"{SEGMENT_PREFIX}{segment.capacitor} = {segment.inductance * 1e12:.3f} pH")
            return 0
        if argv[1] == "check" and len(argv) == 3:
            failed = False
            for capacitor, (drawn, implied, _, _) in compensation_errors(read_segments(argv[2]), schematic).items():
                verdict = "ok"
                if drawn > MAX_INDUCTANCE:
                    verdict, failed = f"segment {capacitor} is above {MAX_INDUCTANCE * 1e12:.0f} pH", True
                elif abs(drawn - implied) > INDUCTANCE_TOLERANCE:
                    verdict, failed = f"segment {capacitor} does not match its Cn", True
                print(f"{capacitor}: drawn {drawn * 1e12:.2f} pH, Cn sized for {implied * 1e12:.2f} pH, {verdict}")
            return 1 if failed else 0
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(usage, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv))

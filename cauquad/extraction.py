"""The drawn buffer's extraction with the fingers of each MOS merged into one device.

Magic gives every gate finger of a MOS as a device of its own. The fingers of one device share
gate, bulk, length and model and sit between the same two nets, so they are merged into one
device with ng fingers, their widths and junction areas and perimeters summed, the side of each
finger's drain and source taken from its nets. Every other line, npn13G2 instances included, is
kept as it is, so that each bipolar keeps its own mismatch draw.

The capacitance command prints, for each net of an extraction, its capacitance to ground, its
total and its largest couplings.

Usage: python3 -m cauquad.extraction merge EXTRACTED OUTPUT
       python3 -m cauquad.extraction capacitance EXTRACTED
"""

import re
import sys
from pathlib import Path

from .interconnect import joined_lines

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w",)
SIDES = {"ad": "pd", "as": "ps"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class ExtractionError(ValueError):
    """A netlist that cannot be read or merged."""


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise ExtractionError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def written(value, unit):
    return f"{value / SUFFIX[unit]:.6g}{unit}"


def merge(text):
    """text with each MOS's fingers merged; raises on a MOS line that it cannot read."""
    lines, groups, order = [], {}, []
    for line in joined_lines(text):
        words = line.split()
        positional = [word for word in words if "=" not in word]
        if not words or words[0][0].lower() != "x" or len(positional) != 6 or positional[5].lower() not in MOS_MODELS:
            lines.append(line)
            continue
        name, drain, gate, source, bulk, model = positional
        parameters = {word.split("=", 1)[0].lower(): word.split("=", 1)[1] for word in words if "=" in word}
        for key in ("w", "l", "ad", "as", "pd", "ps"):
            if key not in parameters:
                raise ExtractionError(f"{name}: no {key}")
        fingers = int(number(parameters.get("ng", "1")))
        ends = tuple(sorted((drain, source)))
        kept = tuple(sorted((key, value) for key, value in parameters.items()
                            if key not in ("w", "ad", "as", "pd", "ps", "ng")))
        key = (ends, gate, bulk, model.lower(), kept)
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, "w": 0.0,
                           "area": {ends[0]: 0.0, ends[1]: 0.0}, "perimeter": {ends[0]: 0.0, ends[1]: 0.0}}
            order.append(key)
            lines.append(key)
        group = groups[key]
        group["fingers"] += fingers
        group["w"] += number(parameters["w"])
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] += number(parameters[area])
            group["perimeter"][net] += number(parameters[perimeter])
    result = []
    for line in lines:
        if isinstance(line, str):
            result.append(line)
            continue
        (first, second), gate, bulk, model, kept = line
        group = groups[line]
        drain, source = (first, second) if bulk != first else (second, first)
        extra = " ".join(f"{key}={value}" for key, value in kept)
        result.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} w={written(group['w'], 'u')} {extra} "
                      f"ng={group['fingers']} ad={written(group['area'][drain], 'p')} as={written(group['area'][source], 'p')} "
                      f"pd={written(group['perimeter'][drain], 'u')} ps={written(group['perimeter'][source], 'u')}")
    return "\n".join(result) + "\n"


def capacitances(text, ground="gnd"):
    """({net: to ground}, {(net, net): coupling}) in farads from the capacitor lines of an extraction."""
    to_ground, couplings = {}, {}
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise ExtractionError(f"{words[0]}: expected two nets and a value")
        first, second, value = words[1], words[2], number(words[3])
        if ground in (first, second):
            net = second if first == ground else first
            to_ground[net] = to_ground.get(net, 0.0) + value
        elif first != second:
            pair = tuple(sorted((first, second)))
            couplings[pair] = couplings.get(pair, 0.0) + value
    return to_ground, couplings


def capacitance_table(text, largest=4):
    to_ground, couplings = capacitances(text)
    nets = sorted(set(to_ground) | {net for pair in couplings for net in pair})
    rows = ["| Net | To ground (fF) | Total (fF) | Largest couplings (fF) |", "|---|---|---|---|"]
    for net in nets:
        own = sorted(((value, pair[1] if pair[0] == net else pair[0]) for pair, value in couplings.items() if net in pair),
                     reverse=True)
        total = to_ground.get(net, 0.0) + sum(value for value, _ in own)
        listed = ", ".join(f"{other} {value * 1e15:.2f}" for value, other in own[:largest])
        rows.append(f"| {net} | {to_ground.get(net, 0.0) * 1e15:.2f} | {total * 1e15:.2f} | {listed} |")
    return "\n".join(rows) + "\n"


def main(argv):
    if len(argv) == 3 and argv[1] == "capacitance":
        source = Path(argv[2])
        try:
            print(capacitance_table(source.read_text()), end="")
        except (OSError, ExtractionError) as error:
            print(f"error: {source}: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 4 or argv[1] != "merge":
        print("\n".join(__doc__.strip().splitlines()[-2:]), file=sys.stderr)
        return 2
    source, target = Path(argv[2]), Path(argv[3])
    if not source.is_file():
        print(f"error: {source}: no such netlist", file=sys.stderr)
        return 1
    try:
        text = merge(source.read_text())
    except ExtractionError as error:
        print(f"error: {source}: {error}", file=sys.stderr)
        return 1
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {source.name} with the fingers of each MOS merged, written by cauquad/extraction.py\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

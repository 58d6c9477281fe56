"""A copy of a buffer netlist as the subcircuit lo_buffer_q, with its tail at a share of its width.

    python3 tests/faults/q_copy.py BUFFER OUTPUT SHARE

BUFFER holds the subcircuit lo_buffer: the drawn buffer's extraction with each MOS's fingers
merged (build/netlists/lo_buffer.spice), or a schematic. The tail is the one MOS that the port
vtail gates; its fingers, w, ad, as, pd and ps are scaled by SHARE, and every other line is
copied as it is. fault_q_tail_half takes SHARE 0.5, make q-copy-full-width 1.
"""

import re
import sys
from pathlib import Path

NAME = "lo_buffer"
COPY = "lo_buffer_q"
SCALED = ("w", "ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def logical_lines(text):
    """Lines with their '+' continuations joined, each with the original text it came from."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0] + " " + line[1:].strip(), lines[-1][1] + "\n" + line)
        else:
            lines.append((line, line))
    return lines


def scaled(value, share):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", value, re.IGNORECASE)
    if not match:
        raise SystemExit(f"q_copy: cannot read the value {value!r}")
    return f"{float(match.group(1)) * share:.6g}{match.group(2)}"


def copy(text, share):
    """The text of lo_buffer_q from that of a file holding lo_buffer."""
    out, inside, ports, tails = [], False, [], 0
    for line, original in logical_lines(text):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == NAME:
            inside, ports = True, [word.lower() for word in words[2:] if "=" not in word]
            out.append(" ".join([words[0], COPY] + words[2:]))
            continue
        if not inside:
            continue
        if head == ".ends":
            out.append(f".ends {COPY}")
            break
        positional = [word.lower() for word in words if "=" not in word]
        mos = head.startswith("x") and len(positional) == 6 and positional[-1].startswith("sg13_")
        if mos and positional[2] == "vtail":
            tails += 1
            parameters = {word.split("=", 1)[0].lower(): word for word in words if "=" in word}
            fingers = int(parameters.get("ng", "ng=1").split("=", 1)[1]) * share
            if "ng" not in parameters or fingers != int(fingers):
                raise SystemExit(f"q_copy: the tail {words[0]} has no ng that {share} scales to whole fingers")
            for key in SCALED:
                if key not in parameters:
                    raise SystemExit(f"q_copy: the tail {words[0]} has no {key}")
            new = []
            for word in words:
                key = word.split("=", 1)[0].lower() if "=" in word else None
                if key == "ng":
                    word = f"{word.split('=', 1)[0]}={int(fingers)}"
                elif key in SCALED:
                    word = f"{word.split('=', 1)[0]}={scaled(word.split('=', 1)[1], share)}"
                new.append(word)
            out.append(" ".join(new))
        else:
            out.append(original)
    else:
        raise SystemExit(f"q_copy: no complete subcircuit {NAME}")
    if "vtail" not in ports or tails != 1:
        raise SystemExit(f"q_copy: {tails} MOS gated by the port vtail of {NAME}, expected one")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 4:
        raise SystemExit(__doc__)
    source, target, share = Path(argv[1]), Path(argv[2]), float(argv[3])
    if not 0 < share <= 1:
        raise SystemExit(f"q_copy: share {share} is not in (0, 1]")
    text = copy(source.read_text(), share)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"* {COPY}: {source} with its tail at {share:g} of its width, by tests/faults/q_copy.py\n" + text)


if __name__ == "__main__":
    main(sys.argv)

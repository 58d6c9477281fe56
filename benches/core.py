import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cauquad.decks import run_deck, write_deck  # noqa: E402
from cauquad.interconnect import LayoutError, insert_branches, read_branches  # noqa: E402
from cauquad.irr import WaveformError, irr_db, phasor, read_wrdata  # noqa: E402

DECK = ROOT / "benches" / "core.spice"
BLOCKS = ["lo_input", "lo_bias", "lo_tank", "coil"]
BUFFER = ROOT / "build" / "netlists" / "lo_buffer.spice"
CORES = ("ppf_core", "ppf3_core")
FREQUENCY = 60.5e9
SETTLE = 1.2e-9


def deck(folder, header, core, inserted):
    if not BUFFER.is_file():
        raise WaveformError(f"{BUFFER}: no drawn buffer; run make netlists")
    includes = [header, inserted, BUFFER] + [ROOT / "ip" / f"{block}.spice" for block in BLOCKS]
    return write_deck(folder, "core.sp", DECK, includes, [core])


def main(argv):
    if len(argv) != 2 or argv[1] not in CORES:
        print(f"usage: python3 benches/core.py {{{'|'.join(CORES)}}}", file=sys.stderr)
        return 2
    core = argv[1]
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    branches = read_branches(ROOT / "build" / "gds" / f"{core}.gds")
    inserted = folder / f"{core}_lc.spice"
    inserted.write_text(insert_branches(netlist, branches, ROOT / "ip" / f"{core}.spice", "benches/core.py"))
    drawn = [name for name, branch in branches.items() if branch.pieces]
    if len(re.findall(rf"(?im)^l(segment|branch)_\w+\s", inserted.read_text())) != len(drawn):
        raise LayoutError(f"{inserted}: the branch inductors were not all inserted")
    for name, branch in sorted(branches.items()):
        print(f"branch_{name}_ph = {branch.inductance * 1e12:.4g}")

    run_deck(folder, deck(folder, header, core, inserted), "core.log")

    time, wave = read_wrdata(folder / "core.txt", ["i", "q"])
    value = irr_db(phasor(time, wave["i"], FREQUENCY, SETTLE), phasor(time, wave["q"], FREQUENCY, SETTLE))
    print(f"irr_db = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (KeyError, OSError, LayoutError, WaveformError) as error:
        print(f"error: core: {error}", file=sys.stderr)
        sys.exit(1)

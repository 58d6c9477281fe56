import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cauquad.interconnect import LayoutError, insert_branches, read_branches  # noqa: E402
from cauquad.irr import WaveformError, irr_db, phasor, read_wrdata  # noqa: E402

DECK = ROOT / "benches" / "core.spice"
HARNESS = ROOT / "benches" / "harness.spice"
BLOCKS = ["lo_input", "lo_bias", "lo_buffer", "lo_tank", "coil"]
CORES = ("ppf_core", "ppf3_core")
FREQUENCY = 60.5e9
SETTLE = 1.2e-9


def harness(folder, core):
    """The shared harness with absolute includes, less the schematic of the core that the bench replaces."""
    lines = []
    for line in HARNESS.read_text().splitlines():
        included = re.match(r"(?i)^\.include\s+(\S+)\s*$", line.strip())
        if included:
            path = (HARNESS.parent / included.group(1)).resolve()
            if path == ROOT / "ip" / f"{core}.spice":
                continue
            line = f".include {path}"
        lines.append(line)
    path = folder / "harness.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def deck(folder, header, core, inserted):
    title, *body = DECK.read_text().splitlines()
    includes = [f".include {header}", f".include {inserted}"]
    includes += [f".include {ROOT / 'ip' / f'{block}.spice'}" for block in BLOCKS]
    body = [f".include {harness(folder, core)}" if line.strip() == ".include harness.spice" else line for line in body]
    text = "\n".join([title] + includes + body + [".end"]) + "\n"
    path = folder / "core.sp"
    path.write_text(text)
    return path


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

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", str(deck(folder, header, core, inserted))], cwd=folder,
                         capture_output=True, text=True, env=environment)
    (folder / "core.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?im)^\s*error\b|simulation interrupted", run.stdout + run.stderr):
        raise WaveformError(f"ngspice failed (exit {run.returncode}), see {folder / 'core.log'}")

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

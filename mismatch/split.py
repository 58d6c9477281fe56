"""Split the 30-seed quad60 spread of the whole circuit by device family.

Each family gets copies of the netlists in build/split/FAMILY/, where every kit device outside
the family carries mm_ok=0, and one signoff sim run of quad60 over the same 30 seeds. The filter
core is the drawn one, extracted with its segment inductors, and the buffer the drawn one,
extracted (make netlists).

Usage: python3 mismatch/split.py [FAMILY ...]
"""

import argparse
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "mismatch/split.toml"
SAMPLES = 30
# by the model names in lower case, as the extraction writes them
DEVICES = {"npn13g2": "npn", "sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "rsil": "rsil", "rppd": "rppd", "cap_cmim": "cap_cmim"}

# each family keeps the mismatch of the devices for which it returns true
FAMILIES = {
    "npn_all": lambda kind, block, name: kind == "npn",
    "npn_buffers": lambda kind, block, name: kind == "npn" and block == "lo_buffer",
    "npn_input": lambda kind, block, name: kind == "npn" and block == "lo_input",
    "npn_bias": lambda kind, block, name: kind == "npn" and block == "lo_bias",
    "mos_all": lambda kind, block, name: kind == "mos",
    "mos_ip": lambda kind, block, name: kind == "mos" and block != "mixer_load",
    "mos_mixer": lambda kind, block, name: kind == "mos" and block == "mixer_load",
    "rsil": lambda kind, block, name: kind == "rsil",
    "rppd": lambda kind, block, name: kind == "rppd",
    "cap_cmim": lambda kind, block, name: kind == "cap_cmim",
    "all": lambda kind, block, name: True,
}


def masked(text, keep):
    """The netlist text with mm_ok=0 on every kit device that keep() turns down."""
    lines, block = [], None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            block = words[1]
        elif words and words[0].lower() == ".ends":
            block = None
        elif words and words[0][0].lower() == "x" and not line.lstrip().startswith("*"):
            kinds = [DEVICES[word.lower()] for word in words[1:] if word.lower() in DEVICES]
            if kinds and not keep(kinds[0], block, words[0].lower()):
                line = re.sub(r"\s*mm_ok=\S+", "", line) + " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_copies(family):
    keep = FAMILIES[family]
    folder = ROOT / "build" / "split" / family
    drawn = [ROOT / "build" / "netlists" / "ppf_core_lc.spice", ROOT / "build" / "netlists" / "lo_buffer.spice"]
    for netlist in drawn:
        if not netlist.is_file():
            raise RuntimeError(f"{netlist}: no such netlist; run make netlists first")
    for source in sorted((ROOT / "ip").glob("*.spice")) + sorted((ROOT / "benches").glob("*.spice")) + drawn:
        target = folder / source.parent.name / source.name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(masked(source.read_text(), keep))
    return folder


def figures(log):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text(errors="replace")):
        try:
            found[name] = float(value)
        except ValueError:
            pass
    return found


def run(family, cores, reuse=False):
    folder = ROOT / "build" / "split" / family
    out = folder / "signoff"
    if not reuse:
        write_copies(family)
        command = ["signoff", "sim", CONFIG, "quad60", "--corner", "tt", "--samples", str(SAMPLES),
                   "-j", str(cores), "-D", f"family={family}", "--out", str(out.relative_to(ROOT))]
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        (folder / "signoff.log").write_text(result.stdout + result.stderr)
    samples = []
    for log in sorted(out.glob("spec/quad60/*sample*/post.log")):
        values = figures(log)
        if {"phase_error_deg", "amplitude_ratio", "irr_db"} <= values.keys():
            samples.append(values)
    if len(samples) != SAMPLES:
        raise RuntimeError(f"{family}: {len(samples)} of {SAMPLES} samples gave figures, see {folder / 'signoff.log'}")
    phase = [sample["phase_error_deg"] for sample in samples]
    ratio = [sample["amplitude_ratio"] for sample in samples]
    return {
        "phase_sigma_deg": statistics.stdev(phase),
        "amplitude_sigma_pct": 100 * statistics.stdev(ratio) / statistics.mean(ratio),
        "phase_mean_deg": statistics.mean(phase),
        "irr_worst_db": min(sample["irr_db"] for sample in samples),
    }


def main(argv):
    parser = argparse.ArgumentParser(description="quad60 mismatch spread by device family")
    parser.add_argument("families", nargs="*", default=list(FAMILIES), metavar="FAMILY", help=", ".join(FAMILIES))
    parser.add_argument("-j", dest="cores", type=int, default=2)
    parser.add_argument("--reuse", action="store_true", help="tally the runs already in build/split")
    arguments = parser.parse_args(argv[1:])
    unknown = [family for family in arguments.families if family not in FAMILIES]
    if unknown:
        parser.error(f"unknown family {', '.join(unknown)}")
    rows = ["| Mismatch on | Phase sigma (deg) | Amplitude sigma (%) | Mean phase error (deg) | Worst IRR (dB) |",
            "|---|---|---|---|---|"]
    print("\n".join(rows), flush=True)
    for family in arguments.families:
        result = run(family, arguments.cores, arguments.reuse)
        row = (f"| {family} | {result['phase_sigma_deg']:.2f} | {result['amplitude_sigma_pct']:.2f} "
               f"| {result['phase_mean_deg']:+.2f} | {result['irr_worst_db']:.1f} |")
        print(row, flush=True)
        rows.append(row)
    table = ROOT / "build" / "split" / "table.md"
    table.write_text("\n".join(rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

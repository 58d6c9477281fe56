"""I/Q phase and amplitude of quad60 at tt against 1 fF added at chosen nodes, no mismatch.

Each case gets copies of the netlists in build/split/CASE/ with the capacitors added to the top
level, and one signoff sim run through the split configuration.

Usage: python3 mismatch/sensitivity.py
"""

import subprocess
import sys
from pathlib import Path

from split import CONFIG, ROOT, figures

CASES = {
    "load_none": [],
    "load_filter_i": ["ppf_i_p", "ppf_i_n"],
    "load_filter_all": ["ppf_i_p", "ppf_i_n", "ppf_q_p", "ppf_q_n"],
    "load_output_i": ["lo_i_p", "lo_i_n"],
}


def write_copies(case, nodes):
    folder = ROOT / "build" / "split" / case
    added = "".join(f"xadded_{node} {node} gnd cparasitic c=1f\n" for node in nodes)
    for source in sorted((ROOT / "ip").glob("*.spice")) + sorted((ROOT / "benches").glob("*.spice")):
        text = source.read_text()
        if source.name == "cauquad.spice":
            text = text.replace(".ends cauquad", added + ".ends cauquad")
        target = folder / source.parent.name / source.name
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(text)
    return folder


def main():
    runs = []
    for case, nodes in CASES.items():
        folder = write_copies(case, nodes)
        out = folder / "signoff"
        command = ["signoff", "sim", CONFIG, "quad60", "--corner", "tt", "--samples", "0", "-j", "1",
                   "-D", f"family={case}", "--out", str(out.relative_to(ROOT))]
        runs.append((case, out, subprocess.Popen(command, cwd=ROOT, stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)))
        if len(runs) % 2 == 0:
            for run in runs[-2:]:
                run[2].wait()
    for run in runs:
        run[2].wait()
    base = None
    print("| Added 1 fF at | Phase error (deg) | Q/I amplitude |")
    print("|---|---|---|")
    for case, out, process in runs:
        logs = list(out.glob("spec/quad60/*/post.log"))
        if process.returncode or len(logs) != 1:
            print(f"error: {case}: the run gave no figures, see {out}", file=sys.stderr)
            return 1
        values = figures(logs[0])
        nodes = ", ".join(CASES[case]) or "nothing"
        print(f"| {nodes} | {values['phase_error_deg']:+.3f} | {values['amplitude_ratio']:.4f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

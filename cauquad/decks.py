"""Whole-circuit decks of the command benches, built around the shared harness with the cells that a
bench places itself in place of their schematics."""

import os
import re
import subprocess
from pathlib import Path

from .irr import WaveformError

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "benches" / "harness.spice"


def harness(folder, replaced):
    """The shared harness with absolute includes, less the schematics of the cells in replaced."""
    dropped = {ROOT / "ip" / f"{cell}.spice" for cell in replaced}
    lines = []
    for line in HARNESS.read_text().splitlines():
        included = re.match(r"(?i)^\.include\s+(\S+)\s*$", line.strip())
        if included:
            path = (HARNESS.parent / included.group(1)).resolve()
            if path in dropped:
                continue
            line = f".include {path}"
        lines.append(line)
    path = Path(folder) / "harness.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_deck(folder, name, template, includes, replaced):
    """template's title, the includes, then its body with the harness of folder, as folder/name."""
    title, *body = Path(template).read_text().splitlines()
    shared = harness(folder, replaced)
    body = [f".include {shared}" if line.strip() == ".include harness.spice" else line for line in body]
    text = "\n".join([title] + [f".include {path}" for path in includes] + body + [".end"]) + "\n"
    path = Path(folder) / name
    path.write_text(text)
    return path


def run_deck(folder, deck, log):
    """ngspice on deck in folder, one thread, with its output in folder/log; a failed run raises."""
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, env=environment)
    (Path(folder) / log).write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?im)^\s*error\b|simulation interrupted", run.stdout + run.stderr):
        raise WaveformError(f"ngspice failed (exit {run.returncode}), see {Path(folder) / log}")

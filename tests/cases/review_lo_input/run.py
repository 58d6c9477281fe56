"""Runs the failing cases of the design review of the changed input stage.

The decks model the reviewed plan of lo_input on its own (vb_in from an ideal source at
VCC - 0.15 V, 20 fF pads, a stand-in filter of 60 ohm rsil with 30 fF loads), not the
project's netlists. Each case is a template *_tpl.cir, written out at a corner of corners.py
into build/review_input and run there by ngspice on one thread.

Usage: python3 tests/cases/review_lo_input/run.py [CASE:CORNER ...]; with no argument, the cases
that the design review cites.
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
OUTPUT = HERE.parents[2] / "build" / "review_input"
CITED = ["ripple_k0_v1:tt", "ripple_k0_v1:slow_cold", "ripple_k0_v1:ff_cold_xp", "diag_idealsink:tt",
         "diag_nogatefilter:tt", "sink_ro:tt", "tran:ff_cold_xp", "tran:fast_hot", "vbwindow:slow_cold",
         "pfeed2:ss_hot_xp", "pfeed2:fast_hot_lv", "powerup:tt", "tank:tt", "match:tt", "match:slow_cold",
         "kick:fast_hot", "stab:fast_hot"]


def main(argv):
    sys.path.insert(0, str(HERE))
    import corners  # noqa: E402
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")
    OUTPUT.mkdir(parents=True, exist_ok=True)
    from edits import EDITS  # noqa: E402
    plan = (HERE / "lo_input_core.inc").read_text()
    (OUTPUT / "lo_input_core.inc").write_text(plan)
    for name, edits in EDITS.items():
        text = plan
        for old, new in edits:
            if text.count(old) != 1:
                raise SystemExit(f"{name}: an edit does not match lo_input_core.inc once")
            text = text.replace(old, new)
        (OUTPUT / name).write_text(text)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", OUTPUT / ".spiceinit")
    failed = 0
    for case in argv[1:] or CITED:
        name, corner = case.split(":")
        template = HERE / f"{name}_tpl.cir"
        if not template.exists() or corner not in corners.CORNERS:
            raise SystemExit(f"{case}: no template {template.name} or no corner {corner}")
        os.chdir(OUTPUT)
        deck = corners.make(str(template), name, corner)
        run = subprocess.run(["ngspice", "-b", deck], capture_output=True, text=True,
                             env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
        Path(deck).with_suffix(".log").write_text(run.stdout + run.stderr)
        figures = [line.strip() for line in run.stdout.splitlines() if "=" in line and not line.startswith(("*", "Note"))]
        print(f"== {case}" + ("" if run.returncode == 0 else f": ngspice exit {run.returncode}"))
        failed += run.returncode != 0
        for line in figures[-12:]:
            print("   " + line)
        for data in sorted(OUTPUT.glob(f"ripple_{corner}_*.txt")):
            if name.startswith(("ripple", "diag_")) and data.stat().st_mtime >= Path(deck).stat().st_mtime:
                fft = subprocess.run([sys.executable, str(HERE / "ripple_fft.py"), data.name], capture_output=True, text=True)
                print("   " + fft.stdout.strip())
                failed += fft.returncode != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

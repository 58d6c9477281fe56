"""Time step and window of each whole-circuit bench against a run at half the step and a longer window.

Usage: python3 runs/convergence.py [--corner C,C] [BENCH ...], which writes build/convergence/report.md, or
python3 runs/convergence.py post core|circuit, the post of the plain-deck benches of
runs/convergence.toml.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cauquad.irr import irr_db, phasor, quadrature_error, read_wrdata  # noqa: E402
from cauquad.post import emit, settle_time, spice_number  # noqa: E402

OUTPUT = ROOT / "build" / "convergence"
CORNERS = ["tt", "slow_cold", "fast_hot", "slow_hotpassives", "slow_hot"]
BENCHES = {
    "quad60": ("signoff/cauquad.toml", "benches/quad60.spice"),
    "quad": ("signoff/cauquad.toml", "benches/quad.spice"),
    "psr": ("signoff/cauquad.toml", "benches/psr.spice"),
    "kick": ("signoff/cauquad.toml", "benches/kick.spice"),
    "noise": ("signoff/cauquad.toml", "benches/noise.spice"),
    "core_deck": ("runs/convergence.toml", "benches/core.spice"),
    "circuit": ("runs/convergence.toml", "benches/model.spice"),
    # the tone window of psr against one of 12 ns that starts 12 ns after the lo onset
    "psr_long": ("signoff/cauquad.toml", "benches/psr.spice"),
}
LONG = {"psr_long": ("psr", {"t_tone": 12e-9, "t_stop": 24e-9})}
# the start and end of each window; psr has a window for the slow ripple and one for the tones
WINDOWS = ([("t_settle", "t_slow"), ("t_tone", "t_stop")], [("t_settle", "t_stop")])
TIMES = ("t_step", "t_settle", "t_slow", "t_tone", "t_stop")
DB_LIMIT = 0.05
RELATIVE_LIMIT = 0.01
# benches/core.py and benches/model.py take their phasors from 1.2 ns on
COMMAND_SETTLE = 1.2e-9
CIRCUIT = {57e9: ("57", "57e9"), 60.5e9: ("60p5", "60.5e9"), 64e9: ("64", "64e9")}


class ConvergenceError(RuntimeError):
    pass


def setting(deck):
    """The deck's own step and window times, in seconds."""
    found = {}
    for line in (ROOT / deck).read_text().splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"\b(t_\w+)\s*=\s*(\S+)", line):
                if name in TIMES:
                    found[name] = spice_number(value)
    if "t_step" not in found or "t_stop" not in found:
        raise ConvergenceError(f"{deck}: no .param line sets t_step and t_stop")
    return found


def finer(values):
    """Half the step; each window starts half as late again and lasts twice as long."""
    result = {"t_step": values["t_step"] / 2}
    windows = next((pairs for pairs in WINDOWS if all(name in values for pair in pairs for name in pair)), [])
    if not windows:
        result["t_stop"] = 2 * values["t_stop"]
    for start, stop in windows:
        result[start] = 1.5 * values[start]
        result[stop] = result[start] + 2 * (values[stop] - values[start])
    return result


def simulate(config, bench, corners, folder, at=None):
    """Run signoff sim; the figures of each corner, and the user CPU seconds of the whole run."""
    command = ["/usr/bin/time", "-f", "cpu %U", "signoff", "sim", config, bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", "2", "--out", str(folder)]
    for name, value in (at or {}).items():
        command += ["--at", f"{name}={value:.6g}"]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder.parent / f"{folder.name}.log").write_text(run.stdout + run.stderr)
    cpu = re.findall(r"(?m)^cpu (\S+)$", run.stderr)
    if not cpu:
        raise ConvergenceError(f"signoff sim {bench} did not finish, see {folder}.log")
    figures = {}
    for corner in corners:
        line = re.search(rf"(?m)^{re.escape(bench)} {corner}\b[^:\n]*: (.*)$", run.stdout)
        if not line or "failed" in line[1] or "=" not in line[1]:
            raise ConvergenceError(f"{bench} at {corner}: no figures, see {folder}.log")
        figures[corner] = {name: float(value) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line[1])}
    return figures, float(cpu[0])


def within(name, candidate, reference):
    if name.endswith("_db") or name.endswith("_dbc_hz"):
        return abs(candidate - reference) <= DB_LIMIT
    return abs(candidate - reference) <= RELATIVE_LIMIT * abs(reference)


def check(name):
    config, deck = BENCHES[name]
    bench, longer = LONG.get(name, (name, None))
    values = setting(deck)
    fine = longer or finer(values)
    folder = OUTPUT / name
    folder.mkdir(parents=True, exist_ok=True)
    # tt alone first, for the setting's CPU at tt
    candidate, cpu = simulate(config, bench, ["tt"], folder / "candidate_tt") if "tt" in CORNERS else ({}, None)
    others = [corner for corner in CORNERS if corner != "tt"]
    if others:
        candidate |= simulate(config, bench, others, folder / "candidate")[0]
    reference, fine_cpu = simulate(config, bench, CORNERS, folder / "finer", fine)
    rows, failed = [], []
    for corner in CORNERS:
        for figure, value in candidate[corner].items():
            if figure not in reference[corner]:
                raise ConvergenceError(f"{bench} at {corner}: the finer run printed no {figure}")
            other = reference[corner][figure]
            good = within(figure, value, other)
            rows.append(f"| {corner} | {figure} | {value:.5g} | {other:.5g} | {value - other:+.3g} | {'yes' if good else 'no'} |")
            if not good:
                failed.append(f"{name} {corner} {figure}")
    words = ", ".join(f"{key} {values[key] * 1e12:g} ps" for key in values)
    fine_words = ", ".join(f"{key} {fine[key] * 1e12:g} ps" for key in fine)
    lines = [f"## {name}", "", f"Setting: {words}. Finer run: {fine_words}.",
             (f"CPU: {cpu:.1f} s for the setting at tt, " if cpu is not None else "CPU: ")
             + f"{fine_cpu:.1f} s for the finer run at {', '.join(CORNERS)}.", "",
             "| Corner | Figure | Setting | Finer | Difference | Within |", "|---|---|---|---|---|---|", *rows, ""]
    return lines, failed


def post(kind):
    folder = Path(os.environ["SIGNOFF_DIR"])
    settle = settle_time(folder, COMMAND_SETTLE)
    if kind == "core":
        time, wave = read_wrdata(folder / "core.txt", ["i", "q"])
        emit("irr_db", irr_db(phasor(time, wave["i"], 60.5e9, settle), phasor(time, wave["q"], 60.5e9, settle)))
        return
    for frequency, (tag, suffix) in CIRCUIT.items():
        time, wave = read_wrdata(folder / f"circuit_{suffix}", ["i", "q", "i_p", "i_n", "q_p", "q_n"])

        def at(name):
            return phasor(time, wave[name], frequency, settle)

        emit(f"error_transistors_{tag}", quadrature_error(at("i"), at("q")))
        emit(f"error_transistors_filter_{tag}", quadrature_error(at("i_p") - at("i_n"), at("q_p") - at("q_n")))


def main(argv):
    if argv[1:2] == ["post"]:
        if argv[2:] not in (["core"], ["circuit"]):
            print("usage: python3 runs/convergence.py post core|circuit", file=sys.stderr)
            return 2
        post(argv[2])
        return 0
    arguments = argv[1:]
    if arguments[:1] == ["--corner"]:
        if len(arguments) < 2 or not arguments[1]:
            print("error: --corner needs a list of corners", file=sys.stderr)
            return 2
        if unknown := [corner for corner in arguments[1].split(",") if corner not in CORNERS]:
            print(f"error: no corner {', '.join(unknown)}; there are {', '.join(CORNERS)}", file=sys.stderr)
            return 2
        CORNERS[:] = arguments[1].split(",")
        arguments = arguments[2:]
    chosen = arguments or list(BENCHES)
    if unknown := [name for name in chosen if name not in BENCHES]:
        print(f"error: no bench {', '.join(unknown)}; there are {', '.join(BENCHES)}", file=sys.stderr)
        return 2
    lines = ["# Convergence of the whole-circuit benches", "",
             f"Each figure at the setting against the finer run, within {DB_LIMIT} dB for a figure in dB and "
             f"{RELATIVE_LIMIT:.0%} otherwise, at {', '.join(CORNERS)}, with no mismatch.", ""]
    failed = []
    for bench in chosen:
        found, missed = check(bench)
        lines += found
        failed += missed
        print("\n".join(found), flush=True)
    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / "report.md").write_text("\n".join(lines) + "\n")
    if failed:
        print(f"error: not converged: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (KeyError, OSError, ValueError, ConvergenceError) as error:
        print(f"error: convergence: {error}", file=sys.stderr)
        sys.exit(1)

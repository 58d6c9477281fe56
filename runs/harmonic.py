"""The buffers driven with the whole circuit's filter outputs, with and without their 2f part.

A command bench of runs/extra.toml (make harmonic). The whole circuit runs at 57, 60.5 and
64 GHz; then both buffers as placed are driven by sources that carry the fundamental of each
filter output, and again with its second harmonic added. It prints the quadrature error
at the filter outputs, at the buffer outputs of the whole circuit and of both drives.
"""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cauquad.blocks import BlockError, TRANSIENT, buffer_deck, ngspice, placement, run_environment  # noqa: E402
from cauquad.irr import WaveformError, mean, phasor, quadrature_error, read_wrdata  # noqa: E402

SETTLE = 1.2e-9
TAGS = {57e9: ("57", "57e9"), 60.5e9: ("60p5", "60.5e9"), 64e9: ("64", "64e9")}
NODES = ["i_p", "i_n", "q_p", "q_n"]


def circuit_deck(header, netlist):
    save = " ".join(f"v(xdut.ppf_{node})" for node in NODES) + " v(lo_i_p) v(lo_i_n) v(lo_q_p) v(lo_q_n)"
    lines = ["cauquad whole circuit, filter outputs saved", f".include {header}", f".include {netlist}",
             ".param f_lo=60.5e9 lo_amp=0.2515 t_ramp=100p lo_ac=0 dvcc=0 vcc_ac=0 ripple=0 t_power=0",
             f".include {ROOT / 'benches' / 'harness.spice'}", ".control", f"save {save}",
             "foreach frequency 57e9 60.5e9 64e9", "alterparam f_lo = $frequency", "reset", TRANSIENT,
             f"wrdata whole_$frequency {save}", "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sources(frequency, fundamental, second, level):
    lines = [f".param f_lo={frequency:.6g}"]
    for source, node, first, harmonic in zip(("vi_p", "vi_n", "vq_p", "vq_n"), ("fi_p", "fi_n", "fq_p", "fq_n"),
                                             fundamental, second):
        ramp = "(time < 100p ? 0.5 - 0.5 * cos(pi * time / 100p) : 1)"
        wave = f"{abs(first):.6g} * cos(2 * pi * f_lo * time + {np.angle(first):.6g})"
        if harmonic is not None:
            wave += f" + {abs(harmonic):.6g} * cos(4 * pi * f_lo * time + {np.angle(harmonic):.6g})"
        lines.append(f"b{source} {node} 0 v = {level[node]:.6g} + {ramp} * ({wave})")
    return lines


def main():
    folder, header, netlist, _ = run_environment()
    placed = placement()
    ngspice(folder, "whole", circuit_deck(header, netlist))
    for frequency, (tag, suffix) in TAGS.items():
        time, wave = read_wrdata(folder / f"whole_{suffix}", NODES + ["oip", "oin", "oqp", "oqn"])
        first = [phasor(time, wave[node], frequency, SETTLE) for node in NODES]
        second = [phasor(time, wave[node], 2 * frequency, SETTLE) for node in NODES]
        level = dict(zip(("fi_p", "fi_n", "fq_p", "fq_n"), (mean(time, wave[node], frequency, SETTLE) for node in NODES)))
        output = {name: phasor(time, wave[name], frequency, SETTLE) for name in ("oip", "oin", "oqp", "oqn")}
        print(f"error_filter_{tag} = {quadrature_error(first[0] - first[1], first[2] - first[3]):.6g}")
        print(f"error_whole_{tag} = {quadrature_error(output['oip'] - output['oin'], output['oqp'] - output['oqn']):.6g}")
        print(f"common_2f_i_mv_{tag} = {1e3 * abs(second[0] + second[1]) / 2:.6g}")
        print(f"common_2f_q_mv_{tag} = {1e3 * abs(second[2] + second[3]) / 2:.6g}")
        for run, harmonic in (("fundamental", [None] * 4), ("with_2f", second)):
            name = f"buffers_{run}_{suffix}"
            control = ["save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)", TRANSIENT,
                       f"wrdata {name} v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)"]
            ngspice(folder, name, buffer_deck(header, netlist, *placed, 0.0, control, sources(frequency, first, harmonic, level)))
            time, out = read_wrdata(folder / name, ["ip", "in", "qp", "qn"])
            value = {key: phasor(time, out[key], frequency, SETTLE) for key in out}
            print(f"error_buffers_{run}_{tag} = {quadrature_error(value['ip'] - value['in'], value['qp'] - value['qn']):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, BlockError, WaveformError) as error:
        print(f"error: harmonic: {error}", file=sys.stderr)
        sys.exit(1)

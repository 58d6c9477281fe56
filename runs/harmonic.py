"""The buffers driven with the whole circuit's filter outputs, with and without their 2f part.

A command bench of runs/extra.toml (make harmonic). The whole circuit runs at 57, 60.5 and
64 GHz; then both buffers as placed are driven by sources that carry the fundamental of each
filter output, and again with its second harmonic added. It prints the quadrature error
at the filter outputs, at the buffer outputs of the whole circuit and of both drives.
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cauquad.blocks import (BlockError, TRANSIENT, buffer_deck, ngspice, placement, run_environment,  # noqa: E402
                            transient_sources, whole_circuit)
from cauquad.irr import WaveformError, mean, phasor, quadrature_error, read_wrdata  # noqa: E402

SETTLE = 1.2e-9
TAGS = {57e9: "57", 60.5e9: "60p5", 64e9: "64"}
NODES = ["i_p", "i_n", "q_p", "q_n"]


def main():
    folder, header, netlist, _ = run_environment()
    placed = placement()
    for frequency, (time, wave) in whole_circuit(folder, header, netlist).items():
        tag, suffix = TAGS[frequency], f"{frequency:.6g}"
        first = [phasor(time, wave[node], frequency, SETTLE) for node in NODES]
        second = [phasor(time, wave[node], 2 * frequency, SETTLE) for node in NODES]
        level = [mean(time, wave[node], frequency, SETTLE) for node in NODES]
        output = {name: phasor(time, wave[name], frequency, SETTLE) for name in ("i", "q")}
        print(f"error_filter_{tag} = {quadrature_error(first[0] - first[1], first[2] - first[3]):.6g}")
        print(f"error_whole_{tag} = {quadrature_error(output['i'], output['q']):.6g}")
        print(f"common_2f_i_mv_{tag} = {1e3 * abs(second[0] + second[1]) / 2:.6g}")
        print(f"common_2f_q_mv_{tag} = {1e3 * abs(second[2] + second[3]) / 2:.6g}")
        for run, harmonic in (("fundamental", None), ("with_2f", second)):
            name = f"buffers_{run}_{suffix}"
            control = ["save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)", TRANSIENT,
                       f"wrdata {name} v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)"]
            sources = [f".param f_lo={frequency:.6g}"] + transient_sources(first, level, harmonic)
            ngspice(folder, name, buffer_deck(header, netlist, *placed, 0.0, control, sources))
            time, out = read_wrdata(folder / name, ["ip", "in", "qp", "qn"])
            value = {key: phasor(time, out[key], frequency, SETTLE) for key in out}
            print(f"error_buffers_{run}_{tag} = {quadrature_error(value['ip'] - value['in'], value['qp'] - value['qn']):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, BlockError, WaveformError) as error:
        print(f"error: harmonic: {error}", file=sys.stderr)
        sys.exit(1)

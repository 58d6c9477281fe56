"""The buffers driven with the whole circuit's filter outputs, with and without their 2f part.

A command bench of runs/extra.toml (make harmonic). The whole circuit runs at 57, 60.5 and
64 GHz; then both buffers as placed are driven by sources that carry the fundamental of each
filter output, and again with its second harmonic added. It prints the quadrature error
at the filter outputs, at the buffer outputs of the whole circuit and of both drives. Its one
argument names the top level (default ip/cauquad.spice).
"""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cauquad.blocks import BlockError, block_files, large_signal, run_environment, top_path, whole_circuit  # noqa: E402
from cauquad.irr import WaveformError, mean, phasor, quadrature_error  # noqa: E402

SETTLE = 1.2e-9
TAGS = {57e9: "57", 60.5e9: "60p5", 64e9: "64"}
NODES = ["i_p", "i_n", "q_p", "q_n"]


def main(argv):
    top = top_path(argv)
    folder, header, netlist, _ = run_environment()
    files = block_files(folder, header, netlist, top)
    for frequency, (time, wave) in whole_circuit(folder, header, netlist).items():
        tag = TAGS[frequency]
        first = [phasor(time, wave[node], frequency, SETTLE) for node in NODES]
        second = [phasor(time, wave[node], 2 * frequency, SETTLE) for node in NODES]
        level = [mean(time, wave[node], frequency, SETTLE) for node in NODES]
        output = {name: phasor(time, wave[name], frequency, SETTLE) for name in ("i", "q")}
        print(f"error_filter_{tag} = {quadrature_error(first[0] - first[1], first[2] - first[3]):.6g}")
        print(f"error_whole_{tag} = {quadrature_error(output['i'], output['q']):.6g}")
        print(f"common_2f_i_mv_{tag} = {1e3 * abs(second[0] + second[1]) / 2:.6g}")
        print(f"common_2f_q_mv_{tag} = {1e3 * abs(second[2] + second[3]) / 2:.6g}")
        for run, harmonic in (("fundamental", None), ("with_2f", {frequency: second})):
            value = large_signal(folder, files, level, {frequency: first}, name=f"buffers_{run}", second=harmonic)[frequency]
            print(f"error_buffers_{run}_{tag} = {quadrature_error(value['i'], value['q']):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (KeyError, OSError, ValueError, BlockError, WaveformError) as error:
        print(f"error: harmonic: {error}", file=sys.stderr)
        sys.exit(1)

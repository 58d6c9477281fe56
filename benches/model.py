import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cauquad import model  # noqa: E402
from cauquad.blocks import (BlockError, characterize, core_netlist, filter_name, run_environment, top_path,  # noqa: E402
                            whole_circuit)
from cauquad.irr import WaveformError, phasor, quadrature_error  # noqa: E402

SETTLE = 1.2e-9
TAGS = {57e9: "57", 60.5e9: "60p5", 64e9: "64"}


def emit(name, value):
    if value is None or not np.isfinite(value):
        raise WaveformError(f"{name} has no value")
    print(f"{name} = {value:.6g}")


def main(argv):
    top = top_path(argv)
    folder, header, netlist, corner = run_environment()

    # block runs, then the model from the parameter file that they leave
    parameters, _, _ = characterize(folder, header, netlist, core_netlist(netlist, filter_name(top)), corner, top)
    model.save(parameters, folder / "model_parameters.json")
    parameters = model.load(folder / "model_parameters.json")
    i_model, q_model = model.solve(parameters)
    amplitude, phase = model.errors(i_model[0], q_model[0])
    combined = np.hypot(amplitude, phase)

    # the whole circuit on transistors
    differences = []
    for frequency, (time, wave) in whole_circuit(folder, header, netlist).items():
        tag = TAGS[frequency]

        def at(name):
            return phasor(time, wave[name], frequency, SETTLE)

        transistors = quadrature_error(at("i"), at("q"))
        at_filter = quadrature_error(at("i_p") - at("i_n"), at("q_p") - at("q_n"))
        predicted = float(combined[parameters.at(frequency)])
        emit(f"error_model_{tag}", predicted)
        emit(f"error_transistors_{tag}", transistors)
        emit(f"error_transistors_filter_{tag}", at_filter)
        differences.append(abs(predicted - transistors))
    emit("agreement_max", max(differences))

    emit("amplitude_error_max", float(np.max(np.abs(amplitude))))
    emit("phase_error_max_deg", float(np.degrees(np.max(np.abs(phase)))))
    emit("irr_min_db", float(np.min(model.irr_db(i_model[0], q_model[0]))))
    emit("noise_floor_dbc_hz", model.noise_floor_dbc_hz(parameters, 60.5e9))
    for key in ("rsil_shift", "cmim_shift"):
        emit(key, parameters.devices[key])


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (KeyError, OSError, ValueError, BlockError) as error:
        print(f"error: model: {error}", file=sys.stderr)
        sys.exit(1)

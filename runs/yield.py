"""Band-wide IRR yield of the model over mismatch samples, at the corner of the run.

A command bench of runs/extra.toml: the model bench's block runs, the buffers over seeded
runs for their sigmas, then SAMPLES model samples. It writes yield.json and
yield_samples.npz into its run folder; runs/yield_report.py gathers the corners.
"""

import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from cauquad import model  # noqa: E402
from cauquad.blocks import (BlockError, buffer_mismatch, characterize, core_netlist, filter_name,  # noqa: E402
                            run_environment, top_path)

SAMPLES = 10000
CHUNK = 500
SEED = 2026
LIMITS = (30.0, 27.0)


def main(argv):
    top = top_path(argv)
    folder, header, netlist, corner = run_environment()
    parameters, files, level = characterize(folder, header, netlist, core_netlist(netlist, filter_name(top)), corner, top)
    parameters.mismatch.update(buffer_mismatch(folder, files, level, parameters))
    model.save(parameters, folder / "model_parameters.json")
    parameters = model.load(folder / "model_parameters.json")

    centre = parameters.at(60.5e9)
    irr, amplitude, phase = [], [], []
    for start in range(0, SAMPLES, CHUNK):
        i_output, q_output = model.mismatch_samples(parameters, CHUNK, seed=SEED + start)
        irr.append(model.irr_db(i_output, q_output))
        errors = model.errors(i_output[:, centre], q_output[:, centre])
        amplitude.append(errors[0])
        phase.append(errors[1])
    irr, amplitude, phase = np.concatenate(irr), np.concatenate(amplitude), np.concatenate(phase)
    band = irr.min(axis=1)
    nominal = model.irr_db(*model.solve(parameters))[0]

    summary = {
        "corner": corner["name"], "samples": SAMPLES, "seed": SEED,
        "nominal_band_min_db": float(nominal.min()),
        "yield_30_pct": float(100 * np.mean(band >= LIMITS[0])),
        "yield_27_pct": float(100 * np.mean(band >= LIMITS[1])),
        "worst_band_min_db": float(band.min()),
        "worst_at_60p5_db": float(irr[:, centre].min()),
        "phase_mean_deg": float(np.degrees(phase.mean())), "phase_sigma_deg": float(np.degrees(phase.std(ddof=1))),
        "amplitude_mean_pct": float(100 * amplitude.mean()), "amplitude_sigma_pct": float(100 * amplitude.std(ddof=1)),
        "mismatch": parameters.mismatch,
    }
    (folder / "yield.json").write_text(json.dumps(summary, indent=1) + "\n")
    np.savez_compressed(folder / "yield_samples.npz", frequencies_hz=parameters.frequencies, irr_db=irr.astype(np.float32),
                        amplitude_60p5=amplitude, phase_60p5_rad=phase)
    for key in ("nominal_band_min_db", "yield_30_pct", "yield_27_pct", "worst_band_min_db", "worst_at_60p5_db",
                "phase_mean_deg", "phase_sigma_deg", "amplitude_mean_pct", "amplitude_sigma_pct"):
        print(f"{key} = {summary[key]:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (KeyError, OSError, ValueError, BlockError) as error:
        print(f"error: yield: {error}", file=sys.stderr)
        sys.exit(1)

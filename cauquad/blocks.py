"""Block runs that give the model its parameters, each at the corner of the run folder.

Each run is a deck written into the run folder from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
the blocks of the top level (ip/cauquad.spice) as they are placed there.
"""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from .interconnect import joined_lines
from .irr import phasor, read_wrdata
from .model import FILTER_INPUTS, FILTER_OUTPUTS, Element, Parameters, Port, filter_voltages, port_voltages

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "ip" / "cauquad.spice"
MIXER_LOAD = ROOT / "benches" / "mixer_load.spice"
CIRCUIT = ROOT / "benches" / "model.spice"
HARNESS = ROOT / "benches" / "harness.spice"
CIRCUIT_FREQUENCIES = {57e9: "57e9", 60.5e9: "60.5e9", 64e9: "64e9"}
CIRCUIT_WAVES = ["i", "q", "i_p", "i_n", "q_p", "q_n"]
# 57 to 64 GHz in 0.5 GHz steps, which holds 57, 60.5 and 64 GHz
GRID = np.linspace(57e9, 64e9, 15)
NOISE_FREQUENCY = 60.5e9
LO_AMPLITUDE = 0.2515
TRANSIENT = "tran 0.2p 2n"
SETTLE = 1.2e-9
REFERENCE_CURRENT = "100u"
CORE_PORTS = ("in_p", "in_n", "i_p", "i_n", "q_p", "q_n", "gnd")
MISMATCH_SEEDS = 30
DEVICE_COPIES = 200


class BlockError(RuntimeError):
    """A block run that failed or whose output cannot be read."""


def run_environment():
    """(run folder, header, cells netlist, corner) of a command bench, from signoff's variables."""
    corner = {"name": os.environ["SIGNOFF_CORNER"], "process": os.environ.get("SIGNOFF_PROCESS", ""),
              "temp": float(os.environ["SIGNOFF_TEMP"]), "vdd": float(os.environ["SIGNOFF_VDD"])}
    return Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), corner


def ngspice(folder, name, text):
    """Run one deck in the run folder; a failed run raises BlockError."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"(?im)^\s*error\b|simulation interrupted|timestep too small|too many args", log):
        raise BlockError(f"ngspice failed on {deck} (exit {run.returncode}), see {folder / (name + '.log')}")
    return log


def whole_circuit(folder, header, netlist):
    """Run the whole circuit of benches/model.spice at 57, 60.5 and 64 GHz; the waveforms stay in folder."""
    title, *body = CIRCUIT.read_text().splitlines()
    body = [f".include {HARNESS}" if line.strip() == ".include harness.spice" else line for line in body]
    ngspice(folder, "circuit", "\n".join([title, f".include {header}", f".include {netlist}"] + body + [".end"]) + "\n")
    return read_circuit(folder)


def read_circuit(folder):
    """{frequency: (time, {wave: values})} of a whole-circuit run: the differential outputs i and q,
    and each filter output (i_p, i_n, q_p, q_n)."""
    return {frequency: read_wrdata(Path(folder) / f"circuit_{suffix}", CIRCUIT_WAVES)
            for frequency, suffix in CIRCUIT_FREQUENCIES.items()}


def read_ac(path, names):
    """Complex vectors of an AC wrdata file, {name: array over frequency}, and the frequencies."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such AC output")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockError(f"{path}: not a table of numbers ({error})") from None
    if table.shape[1] != 3 * len(names) or not np.all(np.isfinite(table)):
        raise BlockError(f"{path}: {table.shape[1]} columns, expected {3 * len(names)}, or a value that is not finite")
    return table[:, 0], {name: table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k, name in enumerate(names)}


def ac_line(grid=GRID):
    return f"ac lin {grid.size} {grid[0]:.6g} {grid[-1]:.6g}"


def check_grid(path, frequencies, grid=GRID):
    if frequencies.size != grid.size or not np.allclose(frequencies, grid, rtol=1e-9):
        raise BlockError(f"{path}: frequencies do not match the model's grid")


# the top level, read as it is placed

def top_level(path=TOP):
    """(ports, [(instance, nodes, model)]) of the subcircuit cauquad."""
    ports, instances, inside = None, [], False
    for line in joined_lines(Path(path).read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == "cauquad":
            ports, inside = [word.lower() for word in words[2:]], True
        elif words[0].lower() == ".ends" and inside:
            return ports, instances
        elif inside and words[0][0].lower() == "x":
            positional = [word.lower() for word in words if "=" not in word]
            instances.append((positional[0], positional[1:-1], positional[-1]))
    raise BlockError(f"{path}: no complete subcircuit cauquad")


def placement(path=TOP):
    """Which instance of the top level is the filter, the input stage, each buffer and the bias.

    Roles follow from the nets: the input stage drives the filter's inputs and each
    buffer takes a pair of its outputs.
    """
    ports, instances = top_level(path)
    filters = [entry for entry in instances if entry[2] == "ppf_core"]
    if len(filters) != 1:
        raise BlockError(f"{path}: {len(filters)} instances of ppf_core, expected one")
    nets = dict(zip(CORE_PORTS, filters[0][1]))
    roles = {"filter": filters[0]}
    for entry in instances:
        if entry is filters[0]:
            continue
        nodes = set(entry[1])
        if {nets["in_p"], nets["in_n"]} <= nodes:
            roles["input"] = entry
        elif {nets["i_p"], nets["i_n"]} <= nodes:
            roles["buffer_i"] = entry
        elif {nets["q_p"], nets["q_n"]} <= nodes:
            roles["buffer_q"] = entry
        else:
            roles.setdefault("bias", []).append(entry)
    for role in ("input", "buffer_i", "buffer_q", "bias"):
        if role not in roles:
            raise BlockError(f"{path}: no {role.replace('_', ' ')} next to the filter")
    return ports, nets, roles


def instance_line(entry):
    name, nodes, model = entry
    return f"{name} {' '.join(nodes)} {model}"


def header_lines(header):
    return [f".include {header}", ".options sparse"]


# the input stage as placed: output impedance, drive and noise

def input_stage_deck(header, netlist, ports, nets, roles, control):
    inside = [instance_line(entry) for entry in roles["bias"]] + [instance_line(roles["input"])]
    outer = ["vcc", "gnd", "iref", "lo_p", "lo_n", nets["in_p"], nets["in_n"]]
    lines = ["* input stage as placed, outputs open"] + header_lines(header) + [f".include {netlist}", f".include {TOP}"]
    lines += [f".subckt placed_input {' '.join(outer)}"] + inside + [".ends placed_input"]
    lines += [
        ".param f_lo=60.5e9 lo_amp=0 lo_ac=0 out_p_ac=0 out_n_ac=0",
        "vcc vcc 0 dc {vdd}",
        f"iref vcc ref dc {REFERENCE_CURRENT}",
        "blo_p source_p 0 v = lo_amp * (time < 100p ? 0.5 - 0.5 * cos(pi * time / 100p) : 1) * sin(2 * pi * f_lo * time)",
        "blo_n source_n 0 v = -lo_amp * (time < 100p ? 0.5 - 0.5 * cos(pi * time / 100p) : 1) * sin(2 * pi * f_lo * time)",
        "vac_p source_p feed_p dc 0 ac {lo_ac}",
        "vac_n source_n feed_n dc 0 ac {-lo_ac}",
        "rsource_p feed_p lo_p 50",
        "rsource_n feed_n lo_n 50",
        "xdut vcc 0 ref lo_p lo_n out_p out_n placed_input",
        "iout_p 0 out_p dc 0 ac {out_p_ac}",
        "iout_n 0 out_n dc 0 ac {out_n_ac}",
        ".control",
    ] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def characterize_input(folder, header, netlist, placed):
    ports, nets, roles = placed
    grid = f"ac lin {GRID.size} {GRID[0]:.6g} {GRID[-1]:.6g}"
    control = [
        "op", "print v(out_p) v(out_n) > input_op.txt",
        "alterparam out_p_ac = 1", "reset", grid, "wrdata input_zp.txt v(out_p) v(out_n)",
        "alterparam out_p_ac = 0", "alterparam out_n_ac = 1", "reset", grid, "wrdata input_zn.txt v(out_p) v(out_n)",
        "alterparam out_n_ac = 0", "alterparam lo_ac = 0.5", "reset",
        f"noise v(out_p, out_n) vac_p lin 1 {NOISE_FREQUENCY:.6g} {NOISE_FREQUENCY:.6g}",
        "print onoise_spectrum > input_noise.txt",
        "setplot const", "alterparam lo_ac = 0", f"alterparam lo_amp = {LO_AMPLITUDE}",
        "save v(out_p) v(out_n)",
        "foreach frequency 57e9 60.5e9 64e9", "alterparam f_lo = $frequency", "reset", TRANSIENT,
        "wrdata input_drive_$frequency v(out_p) v(out_n)", "end",
    ]
    ngspice(folder, "input", input_stage_deck(header, netlist, ports, nets, roles, control))
    z = read_impedance(folder, "input_zp.txt", "input_zn.txt", GRID)
    drive = {}
    for tag, frequency in (("57e9", 57e9), ("60.5e9", 60.5e9), ("64e9", 64e9)):
        time, wave = read_wrdata(folder / f"input_drive_{tag}", ["p", "n"])
        drive[frequency] = np.array([phasor(time, wave[side], frequency, SETTLE) for side in ("p", "n")])
    level = read_printed(folder / "input_op.txt", ["v(out_p)", "v(out_n)"])
    noise = read_printed(folder / "input_noise.txt", ["onoise_spectrum"])["onoise_spectrum"] ** 2
    source = Port(z=z, v_open=interpolate(drive))
    return source, float(np.mean(list(level.values()))), float(noise)


def read_impedance(folder, driven_p, driven_n, grid):
    frequencies, column_p = read_ac(folder / driven_p, ["p", "n"])
    check_grid(folder / driven_p, frequencies, grid)
    frequencies, column_n = read_ac(folder / driven_n, ["p", "n"])
    check_grid(folder / driven_n, frequencies, grid)
    z = np.empty((grid.size, 2, 2), dtype=complex)
    z[:, 0, 0], z[:, 1, 0] = column_p["p"], column_p["n"]
    z[:, 0, 1], z[:, 1, 1] = column_n["p"], column_n["n"]
    return z


def interpolate(values):
    """Phasors over the grid from those at a few frequencies, linear in magnitude and phase.

    values maps each frequency to a phasor or an array of them.
    """
    known = np.array(sorted(values))
    data = np.array([values[frequency] for frequency in known], dtype=complex)
    flat = data.reshape(len(known), -1)
    result = np.empty((GRID.size, flat.shape[1]), dtype=complex)
    for column in range(flat.shape[1]):
        magnitude = np.interp(GRID, known, np.abs(flat[:, column]))
        phase = np.interp(GRID, known, np.unwrap(np.angle(flat[:, column])))
        result[:, column] = magnitude * np.exp(1j * phase)
    return result.reshape((GRID.size,) + data.shape[1:])


def read_printed(path, names):
    """Values that ngspice's print wrote, one 'name = value' or a table row of the last point."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such output")
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        match = re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text)
        if match:
            found[name] = float(match.group(1))
    if len(found) != len(names):
        rows = [line.split() for line in text.splitlines() if re.match(r"^\s*\d+\s", line)]
        if rows and len(rows[-1]) >= 2 + len(names) - 1:
            values = [float(word.rstrip(",")) for word in rows[-1][-len(names):]]
            found = dict(zip(names, values))
    if len(found) != len(names) or not all(math.isfinite(value) for value in found.values()):
        raise BlockError(f"{path}: cannot read {', '.join(names)}")
    return found


# each buffer as placed, with its mixer load

def buffer_deck(header, netlist, ports, nets, roles, level, control, sources=None):
    inside = [instance_line(entry) for entry in roles["bias"]]
    inside += [instance_line(roles["buffer_i"]), instance_line(roles["buffer_q"])]
    outputs = {side: [node for node in roles[f"buffer_{side}"][1] if node in ports and node.startswith("lo_")]
               for side in FILTER_OUTPUTS}
    for side, found in outputs.items():
        if len(found) != 2:
            raise BlockError(f"buffer {side} drives {found}, not two outputs of the top level")
    inputs = [nets[name] for name in ("i_p", "i_n", "q_p", "q_n")]
    outer = ["vcc", "gnd", "iref"] + inputs + outputs["i"] + outputs["q"]
    lines = ["* buffers as placed, each with its mixer load"] + header_lines(header)
    # the top level's file may hold blocks of its own beside the cells
    lines += [f".include {netlist}", f".include {TOP}", f".include {MIXER_LOAD}"]
    lines += [f".subckt placed_buffers {' '.join(outer)}"] + inside + [".ends placed_buffers"]
    lines += [
        ".param drive_p=0 drive_n=0",
        "vcc vcc 0 dc {vdd}",
        "vmix vmix 0 dc {vdd}",
        f"iref vcc ref dc {REFERENCE_CURRENT}",
    ] + (sources or [
        f"vi_p fi_p 0 dc {level:.6g} ac {{drive_p}}",
        f"vi_n fi_n 0 dc {level:.6g} ac {{drive_n}}",
        f"vq_p fq_p 0 dc {level:.6g} ac {{drive_p}}",
        f"vq_n fq_n 0 dc {level:.6g} ac {{drive_n}}",
    ]) + [
        "xdut vcc 0 ref fi_p fi_n fq_p fq_n out_i_p out_i_n out_q_p out_q_n placed_buffers",
        "xmix_i out_i_p out_i_n vmix 0 mixer_load",
        "xmix_q out_q_p out_q_n vmix 0 mixer_load",
        ".control",
    ] + control + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def buffer_control(prefix, noise=True):
    vectors = "i(vi_p) i(vi_n) i(vq_p) i(vq_n) v(out_i_p, out_i_n) v(out_q_p, out_q_n)"
    control = [
        "alterparam drive_p = 1", "reset", ac_line(), f"wrdata {prefix}_p.txt {vectors}",
        "alterparam drive_p = 0", "alterparam drive_n = 1", "reset", ac_line(), f"wrdata {prefix}_n.txt {vectors}",
    ]
    if noise:
        control += [
            f"noise v(out_i_p, out_i_n) vi_n lin 1 {NOISE_FREQUENCY:.6g} {NOISE_FREQUENCY:.6g}",
            f"print onoise_spectrum > {prefix}_noise_i.txt",
            f"noise v(out_q_p, out_q_n) vq_n lin 1 {NOISE_FREQUENCY:.6g} {NOISE_FREQUENCY:.6g}",
            f"print onoise_spectrum > {prefix}_noise_q.txt",
        ]
    return control


BUFFER_VECTORS = ["ii_p", "ii_n", "iq_p", "iq_n", "out_i", "out_q"]


def read_buffers(folder, prefix, suffix="", grid=GRID):
    """{side: Port(y, gain)} over the grid, from the two AC runs of one buffer deck."""
    ports = {side: Port(y=np.empty((grid.size, 2, 2), dtype=complex), gain=np.empty((grid.size, 2), dtype=complex))
             for side in FILTER_OUTPUTS}
    for column, drive in enumerate(("p", "n")):
        path = folder / f"{prefix}_{drive}{suffix}.txt"
        frequencies, vectors = read_ac(path, BUFFER_VECTORS)
        check_grid(path, frequencies, grid)
        for side in FILTER_OUTPUTS:
            # the current into a source from its node is the current that the buffer does not take
            ports[side].y[:, 0, column] = -vectors[f"i{side}_p"]
            ports[side].y[:, 1, column] = -vectors[f"i{side}_n"]
            ports[side].gain[:, column] = vectors[f"out_{side}"]
    return ports


def characterize_buffers(folder, header, netlist, placed, level):
    ports, nets, roles = placed
    ngspice(folder, "buffers", buffer_deck(header, netlist, ports, nets, roles, level, buffer_control("buffers")))
    result = read_buffers(folder, "buffers")
    noise = {}
    for side in FILTER_OUTPUTS:
        noise[side] = read_printed(folder / f"buffers_noise_{side}.txt", ["onoise_spectrum"])["onoise_spectrum"] ** 2
    return result, noise


def transient_sources(inputs, level, second=None):
    """Sources at the four buffer inputs, each a phasor at f_lo, and at 2 f_lo where second gives
    one, on a dc level (one for all, or one an input)."""
    levels = np.broadcast_to(np.asarray(level, dtype=float), (4,))
    second = [None] * 4 if second is None else second
    lines = []
    for source, node, value, harmonic, dc in zip(("vi_p", "vi_n", "vq_p", "vq_n"), ("fi_p", "fi_n", "fq_p", "fq_n"),
                                                 inputs, second, levels):
        ramp = "(time < 100p ? 0.5 - 0.5 * cos(pi * time / 100p) : 1)"
        wave = f"{abs(value):.6g} * cos(2 * pi * f_lo * time + {np.angle(value):.6g})"
        if harmonic is not None:
            wave += f" + {abs(harmonic):.6g} * cos(4 * pi * f_lo * time + {np.angle(harmonic):.6g})"
        lines.append(f"b{source} {node} 0 v = {dc:.6g} + {ramp} * ({wave})")
    return lines


def large_signal(folder, header, netlist, placed, level, inputs, prefix="large"):
    """Each buffer's fundamental output, {frequency: {side: phasor}}, for input phasors at (i_p, i_n, q_p, q_n)."""
    ports, nets, roles = placed
    result = {}
    for frequency, value in inputs.items():
        tag = f"{frequency:.6g}"
        control = ["save v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)", TRANSIENT,
                   f"wrdata {prefix}_{tag} v(out_i_p) v(out_i_n) v(out_q_p) v(out_q_n)"]
        sources = [f".param f_lo={frequency:.6g}"] + transient_sources(value, level)
        ngspice(folder, f"{prefix}_{tag}", buffer_deck(header, netlist, ports, nets, roles, level, control, sources))
        time, wave = read_wrdata(folder / f"{prefix}_{tag}", ["ip", "in", "qp", "qn"])
        values = {name: phasor(time, wave[name], frequency, SETTLE) for name in wave}
        result[frequency] = {"i": values["ip"] - values["in"], "q": values["qp"] - values["qn"]}
    return result


def working_inputs(parameters, frequencies):
    """The phasors at (i_p, i_n, q_p, q_n) that the linear model gives at each frequency."""
    inputs = {}
    for frequency in frequencies:
        pick = parameters.at(frequency)
        loads = {side: parameters.buffers[side].y[[pick]] for side in FILTER_OUTPUTS}
        voltage, index = filter_voltages(parameters, np.array([2 * np.pi * frequency]), parameters.source.z[[pick]],
                                         parameters.source.v_open[[pick]], loads)
        inputs[frequency] = np.concatenate([port_voltages(voltage, index, side)[0, 0] for side in FILTER_OUTPUTS])
    return inputs


def buffer_large_signal(folder, header, netlist, placed, level, parameters):
    """Each buffer's compression over the grid, by transient at the inputs that the linear model gives it."""
    inputs = working_inputs(parameters, (57e9, 60.5e9, 64e9))
    runs = large_signal(folder, header, netlist, placed, level, inputs)
    compression = {side: {} for side in FILTER_OUTPUTS}
    for frequency, run in runs.items():
        pick = parameters.at(frequency)
        for offset, side in enumerate(FILTER_OUTPUTS):
            linear = parameters.buffers[side].gain[pick] @ inputs[frequency][2 * offset:2 * offset + 2]
            compression[side][frequency] = run[side] / linear
    for side in FILTER_OUTPUTS:
        parameters.buffers[side].compression = interpolate(compression[side])
    return parameters


def seeded_header(header, folder, seed):
    """The run's header with the kit's mismatch libraries and its own seed."""
    text = Path(header).read_text()
    text = re.sub(r"(?im)^(\.lib\s+\S+\s+(mos|res|cap|hbt)_\w+?)(_mismatch)?\s*$", r"\1_mismatch", text)
    text = re.sub(r"(?im)\bseed\s*=\s*\d+", f"seed={seed}", text)
    if "_mismatch" not in text or f"seed={seed}" not in text:
        raise BlockError(f"{header}: cannot switch the header to the mismatch libraries")
    path = folder / f"header_seed_{seed}.spice"
    path.write_text(text)
    return path


def buffer_mismatch(folder, header, netlist, placed, level, parameters, seeds=MISMATCH_SEEDS):
    """Sigmas of each buffer's input capacitance, gain and phase at 60.5 GHz over seeded runs.

    The capacitance comes from AC runs, the gain and phase from transients at the buffers'
    working inputs, where they compress. Each seed draws both buffers; their spread about
    the seeds' mean is taken per buffer and pooled over I and Q.
    """
    ports, nets, roles = placed
    omega = 2 * np.pi * NOISE_FREQUENCY
    pick = int(np.argmin(np.abs(GRID - NOISE_FREQUENCY)))
    inputs = working_inputs(parameters, (NOISE_FREQUENCY,))
    capacitance, output = [], []
    for seed in range(1, seeds + 1):
        seeded = seeded_header(header, folder, seed)
        prefix = f"buffers_seed_{seed}"
        ngspice(folder, prefix, buffer_deck(seeded, netlist, ports, nets, roles, level, buffer_control(prefix, noise=False)))
        small = read_buffers(folder, prefix)
        large = large_signal(folder, seeded, netlist, placed, level, inputs, prefix=f"large_seed_{seed}")[NOISE_FREQUENCY]
        for side in FILTER_OUTPUTS:
            y = small[side].y[pick]
            capacitance.append([(y[0, 0] + y[0, 1]).imag / omega, (y[1, 1] + y[1, 0]).imag / omega])
            output.append(large[side])
    capacitance = np.array(capacitance).reshape(seeds, len(FILTER_OUTPUTS), 2)
    output = np.array(output).reshape(seeds, len(FILTER_OUTPUTS))
    # the bias moves both buffers alike in a seed, which the I/Q ratio does not see, so each
    # buffer's own spread is that of the Q-to-I difference over the root of two
    ratio = output[:, 1] / output[:, 0]
    spread = np.column_stack([capacitance[:, 1, 0] - capacitance[:, 0, 0], capacitance[:, 1, 1] - capacitance[:, 0, 1],
                              np.log(np.abs(ratio)), np.angle(ratio)]) / np.sqrt(2)
    # a larger device has both more gain and more input capacitance, so the four are drawn together
    covariance = np.cov(spread, rowvar=False)
    sigma = np.sqrt(np.diag(covariance))
    return {
        "buffer_input_capacitance_f": sigma[:2].tolist(),
        "buffer_gain": float(sigma[2]),
        "buffer_phase_rad": float(sigma[3]),
        "buffer_covariance": covariance.tolist(),
        "buffer_source": f"both lo_buffers as placed, {seeds} seeds of the kit's mismatch libraries at 60.5 GHz: "
                         "input capacitance by AC, gain and phase by transient at the working inputs, from the "
                         "Q-to-I differences over the root of two, drawn with their covariance",
    }


# the core's devices and its netlist

def core_devices(netlist_path):
    """[(name, kind, nodes, w, l)] of the core's rsil and cap_cmim, and its plain C and L lines."""
    text = Path(netlist_path).read_text(errors="replace")
    core = re.search(r"(?ims)^\.subckt\s+ppf_core\s+(.*?)$(.*?)^\.ends", text)
    if not core:
        raise BlockError(f"{netlist_path}: no subcircuit ppf_core")
    ports = core.group(1).split()
    if [port.lower() for port in ports] != list(CORE_PORTS):
        raise BlockError(f"{netlist_path}: ppf_core ports {ports}, expected {list(CORE_PORTS)}")
    devices, plain = [], []
    for line in joined_lines(core.group(2)):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        letter = words[0][0].lower()
        positional = [word.lower() for word in words if "=" not in word]
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if letter == "x":
            model = positional[-1]
            if model not in ("rsil", "cap_cmim"):
                raise BlockError(f"{netlist_path}: the core holds {model}, which the model does not know")
            devices.append((positional[0], model, positional[1:-1], metres(params["w"]), metres(params["l"])))
        elif letter in ("c", "l", "r"):
            plain.append((positional[0], letter, positional[1:3], metres(positional[3])))
        else:
            raise BlockError(f"{netlist_path}: line {line.strip()!r} is neither a device nor an R, C or L")
    return devices, plain


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def metres(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise BlockError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def device_deck(header, sizes, copies=1):
    """Each size of rsil and cap_cmim between a driven node and a held one, copies times."""
    lines = ["* the core's device sizes"] + header_lines(header)
    for number, (model, w, l) in enumerate(sizes):
        for copy in range(copies):
            tag = f"{number}_{copy}"
            lines.append(f"vdrive_{tag} a_{tag} 0 dc 0.1 ac 1")
            lines.append(f"vheld_{tag} b_{tag} 0 dc 0")
            if model == "rsil":
                lines.append(f"x_{tag} a_{tag} b_{tag} 0 rsil w={w:.6g} l={l:.6g}")
            else:
                lines.append(f"x_{tag} a_{tag} b_{tag} cap_cmim w={w:.6g} l={l:.6g}")
    return lines


def measure_devices(folder, name, header, sizes, copies=1):
    """{(model, w, l): [(resistance or None, series and end admittance at 60.5 GHz)] per copy}."""
    currents = [f"i(vdrive_{number}_{copy}) i(vheld_{number}_{copy})" for number in range(len(sizes)) for copy in range(copies)]
    lines = device_deck(header, sizes, copies)
    # ngspice's print takes a bounded number of vectors, so the operating point is printed in parts
    parts = [f"print {' '.join(currents[start:start + 20])} >> {name}_op.txt" for start in range(0, len(currents), 20)]
    (folder / f"{name}_op.txt").write_text("")
    lines += [".control", "op"] + parts + [
              f"ac lin 1 {NOISE_FREQUENCY:.6g} {NOISE_FREQUENCY:.6g}", f"wrdata {name}_ac.txt {' '.join(currents)}",
              ".endc", ".end"]
    ngspice(folder, name, "\n".join(lines) + "\n")
    names = [f"{kind}_{number}_{copy}" for number in range(len(sizes)) for copy in range(copies) for kind in ("drive", "held")]
    operating = read_printed(folder / f"{name}_op.txt",
                             [f"i(v{kind}_{number}_{copy})" for number in range(len(sizes)) for copy in range(copies) for kind in ("drive", "held")])
    _, ac = read_ac(folder / f"{name}_ac.txt", names)
    result = {}
    for number, size in enumerate(sizes):
        entries = []
        for copy in range(copies):
            drive, held = ac[f"drive_{number}_{copy}"][0], ac[f"held_{number}_{copy}"][0]
            dc = operating[f"i(vdrive_{number}_{copy})"]
            resistance = -0.1 / dc if size[0] == "rsil" else None
            # the held source's current is the series current; the rest goes to the bulk
            entries.append((resistance, held, -drive - held))
        result[size] = entries
    return result


def typical_header(header, folder):
    """The run's header with typical resistors and capacitors at 27 C, for the corner's shifts."""
    text = Path(header).read_text()
    text = re.sub(r"(?im)^(\.lib\s+\S+\s+)res_\w+\s*$", r"\1res_typ", text)
    text = re.sub(r"(?im)^(\.lib\s+\S+\s+)cap_\w+\s*$", r"\1cap_typ", text)
    text = re.sub(r"(?im)^\.temp\s+\S+", ".temp 27", text)
    path = folder / "header_typical.spice"
    path.write_text(text)
    return path


def nominal_temperature_header(header, folder):
    text = re.sub(r"(?im)^\.temp\s+\S+", ".temp 27", Path(header).read_text())
    if ".temp 27" not in text:
        raise BlockError(f"{header}: no .temp line")
    path = folder / "header_27c.spice"
    path.write_text(text)
    return path


def core_elements(devices, plain, values):
    """The core's netlist as model elements, each in its family.

    values maps (model, w, l) to (resistance or capacitance, body capacitance at each end).
    The stage of each element follows from the nets it joins, and an outer capacitor is
    one that reaches its net through a segment inductor.
    """
    segments = {}
    for name, letter, nodes, number in plain:
        if letter == "l":
            inner, outer = (nodes[1], nodes[0]) if nodes[1].startswith("segment") else (nodes[0], nodes[1])
            segments[inner] = outer
    first_stage = set(FILTER_INPUTS)
    elements = []
    for name, model, nodes, w, l in devices:
        if all(node in ("gnd", "0") for node in nodes):
            continue
        value, body = values[(model, w, l)]
        if model == "rsil":
            stage = "1" if set(nodes[:2]) & first_stage else "2"
            elements.append(Element(name, "r", nodes[0], nodes[1], value, f"r{stage}"))
            # the body's capacitance to the substrate, half at each end
            for node in nodes[:2]:
                elements.append(Element(f"{name}_body_{node}", "c", node, "gnd", body, "body"))
        else:
            outer = any(node in segments for node in nodes)
            far = [segments.get(node, node) for node in nodes]
            stage = "1" if set(far) & first_stage else "2"
            elements.append(Element(name, "c", nodes[0], nodes[1], value, f"cn{stage}" if outer else f"c{stage}"))
    for name, letter, nodes, number in plain:
        if all(node in ("gnd", "0") for node in nodes):
            continue
        if letter in ("c", "r"):
            # wiring capacitance, and the extraction's leak from each floating piece of metal
            elements.append(Element(name, letter, nodes[0], nodes[1], number, "wire"))
        else:
            stage = "1" if set(nodes) & first_stage else "2"
            elements.append(Element(name, "l", nodes[0], nodes[1], number, f"segment{stage}"))
    return elements


def characterize_core(folder, header, netlist_path, temperature):
    """The core's elements at the corner, the corner's device shifts, and mismatch sigmas."""
    devices, plain = core_devices(netlist_path)
    sizes = sorted({(model, w, l) for _, model, _, w, l in devices})
    corner = measure_devices(folder, "devices", header, sizes)
    typical = measure_devices(folder, "devices_typical", typical_header(header, folder), sizes)
    nominal = measure_devices(folder, "devices_27c", nominal_temperature_header(header, folder), sizes)
    omega = 2 * np.pi * NOISE_FREQUENCY

    def value(table, size):
        resistance, series, _ = table[size][0]
        return resistance if size[0] == "rsil" else series.imag / omega

    resistors = [size for size in sizes if size[0] == "rsil"]
    capacitors = [size for size in sizes if size[0] == "cap_cmim"]
    rsil_shift = float(np.mean([value(corner, size) / value(typical, size) for size in resistors]))
    cmim_shift = float(np.mean([value(corner, size) / value(typical, size) for size in capacitors]))
    # at 27 C the corner's temperature gives no slope
    rsil_tc = None
    if temperature != 27:
        rsil_tc = float(np.mean([(value(corner, size) / value(nominal, size) - 1) / (temperature - 27) for size in resistors]))

    measured = {size: (value(corner, size), corner[size][0][2].imag / omega if size[0] == "rsil" else 0.0)
                for size in sizes}
    elements = core_elements(devices, plain, measured)

    # mismatch: copies of each size in one seeded run, each with its own draw
    seeded = seeded_header(header, folder, 1)
    drawn = measure_devices(folder, "devices_seeded", seeded, sizes, copies=DEVICE_COPIES)
    sigma = {}
    for size in sizes:
        values = np.array([entry[0] if size[0] == "rsil" else entry[1].imag / omega for entry in drawn[size]])
        sigma[size] = float(np.std(values, ddof=1) / np.mean(values))
    element_sigma = {}
    for name, model, nodes, w, l in devices:
        if not all(node in ("gnd", "0") for node in nodes):
            element_sigma[name] = sigma[(model, w, l)]
    devices_info = {
        "rsil_shift": rsil_shift, "cmim_shift": cmim_shift, "rsil_tc1_per_k": rsil_tc,
        "sizes": [{"model": model, "w": w, "l": l, "corner": value(corner, (model, w, l)),
                   "typical": value(typical, (model, w, l)), "sigma": sigma[(model, w, l)]} for model, w, l in sizes],
    }
    source = (f"{DEVICE_COPIES} copies of each core device size in one run of the kit's mismatch libraries, seed 1")
    return elements, devices_info, element_sigma, source


def characterize(folder, header, netlist, core_netlist, corner):
    """Every parameter of the model at the run's corner, from the block runs in folder."""
    folder = Path(folder)
    placed = placement()
    source, level, source_noise = characterize_input(folder, header, netlist, placed)
    buffers, buffer_noise = characterize_buffers(folder, header, netlist, placed, level)
    elements, devices, element_sigma, element_source = characterize_core(folder, header, core_netlist, corner["temp"])
    mismatch = {"elements": element_sigma, "element_source": element_source,
                "buffer_input_capacitance_f": [0.0, 0.0], "buffer_gain": 0.0, "buffer_phase_rad": 0.0,
                "buffer_source": "not drawn in this run"}
    noise = {"buffer_i_v2_hz": buffer_noise["i"], "buffer_q_v2_hz": buffer_noise["q"], "source_v2_hz": source_noise}
    parameters = Parameters(corner=dict(corner), frequencies=GRID.copy(), elements=elements, source=source,
                            buffers=buffers, noise=noise, mismatch=mismatch, devices=devices)
    return buffer_large_signal(folder, header, netlist, placed, level, parameters), placed, level


def core_netlist(netlist):
    """The core's netlist that the run's cells include, or the cells file itself."""
    text = Path(netlist).read_text(errors="replace")
    if re.search(r"(?im)^\.subckt\s+ppf_core\b", text):
        return Path(netlist)
    for included in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', text):
        path = Path(included) if Path(included).is_absolute() else Path(netlist).parent / included
        if path.is_file() and re.search(r"(?im)^\.subckt\s+ppf_core\b", path.read_text(errors="replace")):
            return path
    raise BlockError(f"{netlist}: no subcircuit ppf_core, included or in place")



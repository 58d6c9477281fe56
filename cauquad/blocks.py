"""Block runs that give the model its parameters, each at the corner of the run folder.

Each run is a plain deck of benches/model, filled with the run's header ($SIGNOFF_HEADER),
cells netlist ($SIGNOFF_NETLIST), the top level and the blocks as they are placed there,
and run in a folder of its own under the run folder.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from .interconnect import joined_lines
from .irr import phasor, read_wrdata
from .model import (FILTER_OUTPUTS, Element, ModelError, Parameters, Port, filter_voltages, inductor_path,
                    outer_branches, port_voltages, ring)

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
TOP = ROOT / "ip" / "cauquad.spice"
CIRCUIT = ROOT / "benches" / "model.spice"
FILTERS = ("ppf_core", "ppf3_core")
CORE_PORTS = ("in_p", "in_n", "i_p", "i_n", "q_p", "q_n", "gnd")
# the transient frequencies of the block decks and of the whole circuit, as their file names write them
TAGS = {57e9: "57e9", 60.5e9: "60.5e9", 64e9: "64e9"}
CIRCUIT_WAVES = ["i", "q", "i_p", "i_n", "q_p", "q_n"]
# 57 to 64 GHz in 0.5 GHz steps, which holds 57, 60.5 and 64 GHz; the decks' ac lines must match
GRID = np.linspace(57e9, 64e9, 15)
NOISE_FREQUENCY = 60.5e9
MISMATCH_SEEDS = 30
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class BlockError(RuntimeError):
    """A block run that failed or whose output cannot be read."""


def run_environment():
    """(run folder, header, cells netlist, corner) of a command bench, from signoff's variables."""
    corner = {"name": os.environ["SIGNOFF_CORNER"], "process": os.environ.get("SIGNOFF_PROCESS", ""),
              "temp": float(os.environ["SIGNOFF_TEMP"]), "vdd": float(os.environ["SIGNOFF_VDD"])}
    return Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), corner


def top_path(argv, default=TOP):
    """The top level's file named on a bench's command line, relative to the project, or the default."""
    if len(argv) > 2:
        raise BlockError(f"expected at most one argument, the top level's file, not {argv[1:]}")
    path = Path(argv[1]) if len(argv) == 2 else default
    path = path if path.is_absolute() else ROOT / path
    if not path.is_file():
        raise BlockError(f"{path}: no such top level")
    return path


# plain decks

def metres(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip().lower())
    if not match:
        raise BlockError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def fill(deck, includes=None, parameters=None, before=()):
    """The text of a plain deck, ready to run from any folder.

    includes maps the file of a marked include line (header.spice) to the run's own file,
    and every other relative include is taken from the deck's folder. parameters maps a
    .param name to its value. before lists files to include right after the title line.
    """
    deck = Path(deck)
    includes = dict(includes or {})
    parameters = {name: value if isinstance(value, str) else f"{value:.6g}" for name, value in (parameters or {}).items()}
    title, *body = deck.read_text().splitlines()
    lines, filled, set_values = [title] + [f".include {path}" for path in before], set(), set()
    for line in body:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            if words[1] in includes:
                line = f".include {includes[words[1]]}"
                filled.add(words[1])
            elif not Path(words[1]).is_absolute():
                line = f".include {(deck.parent / words[1]).resolve()}"
        elif words and words[0].lower() == ".param":
            for name, value in parameters.items():
                line, count = re.subn(rf"(?i)(?<=\s){re.escape(name)}=\S+", f"{name}={value}", line)
                if count:
                    set_values.add(name)
        lines.append(line)
    missing = sorted(set(includes) - filled) + sorted(set(parameters) - set_values)
    if missing:
        raise BlockError(f"{deck}: no marked include or .param for {', '.join(missing)}")
    if lines[-1].strip().lower() != ".end":
        lines.append(".end")
    return "\n".join(lines) + "\n"


def deck_parameters(deck):
    """{name: value} of a deck's .param lines whose values are plain numbers."""
    found = {}
    for line in joined_lines(Path(deck).read_text()):
        words = line.split()
        if words and words[0].lower() == ".param":
            for name, value in re.findall(r"(\w+)=([-+0-9.eE]+[fpnum]?)(?=\s|$)", line):
                found[name] = metres(value)
    return found


def block_settle():
    """The time from which the block runs' phasors are taken, from benches/model/window.spice."""
    window = deck_parameters(DECKS / "window.spice")
    if "block_settle" not in window or not window["block_settle"] < window.get("block_stop", 0):
        raise BlockError(f"{DECKS / 'window.spice'}: no block_settle before block_stop")
    return window["block_settle"]


def ngspice(folder, name, text):
    """Run one deck in folder; a failed run raises BlockError."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=environment)
    log = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(log)
    if run.returncode != 0 or re.search(r"(?im)^\s*error\b|simulation interrupted|timestep too small|too many args", log):
        raise BlockError(f"ngspice failed on {deck} (exit {run.returncode}), see {folder / (name + '.log')}")
    return log


def block_run(folder, name, deck, includes, parameters=None):
    """Run a deck of benches/model in a fresh folder of its own, named name; returns that folder."""
    run = Path(folder) / name
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    ngspice(run, Path(deck).stem, fill(deck, includes, parameters))
    return run


def whole_circuit(folder, header, netlist):
    """Run the whole circuit of benches/model.spice at 57, 60.5 and 64 GHz; the waveforms stay in folder."""
    ngspice(folder, "circuit", fill(CIRCUIT, before=[header, netlist]))
    return read_circuit(folder)


def read_circuit(folder):
    """{frequency: (time, {wave: values})} of a whole-circuit run: the differential outputs i and q,
    and each filter output (i_p, i_n, q_p, q_n)."""
    return {frequency: read_wrdata(Path(folder) / f"circuit_{tag}", CIRCUIT_WAVES) for frequency, tag in TAGS.items()}


# reading the runs

def read_table(path, columns):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such output")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BlockError(f"{path}: not a table of numbers ({error})") from None
    if table.shape[0] == 0 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise BlockError(f"{path}: {table.shape[1]} columns, expected {columns}, no row, or a value that is not finite")
    return table


def read_ac(path, names):
    """Complex vectors of an AC wrdata file, {name: array over frequency}, and the frequencies."""
    table = read_table(path, 3 * len(names))
    return table[:, 0], {name: table[:, 3 * k + 1] + 1j * table[:, 3 * k + 2] for k, name in enumerate(names)}


def check_grid(path, frequencies, grid=GRID):
    if frequencies.size != grid.size or not np.allclose(frequencies, grid, rtol=1e-9):
        raise BlockError(f"{path}: frequencies do not match the model's grid")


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


# the top level, read as it is placed

def top_level(path=TOP):
    """(name, ports, [(instance, nodes, model, parameters)]) of the top level's subcircuit, the one in
    its file that no other subcircuit there places; parameters are the instance's name=value words."""
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path}: no such top level")
    found, name = {}, None
    for line in joined_lines(path.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            name = words[1].lower()
            found[name] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None and words[0][0].lower() == "x":
            positional = [word.lower() for word in words if "=" not in word]
            parameters = tuple(word for word in words if "=" in word)
            found[name][1].append((positional[0], positional[1:-1], positional[-1], parameters))
    placed = {entry[2] for _, instances in found.values() for entry in instances}
    tops = [candidate for candidate in found if candidate not in placed]
    if len(tops) != 1 or name is not None:
        raise BlockError(f"{path}: {len(tops)} complete subcircuits that no other places, expected one")
    return (tops[0],) + found[tops[0]]


def placement(path=TOP):
    """Which instance of the top level is the filter, the input stage, each buffer, each tank, each
    wire load and the bias.

    The filter is the instance of ppf_core or ppf3_core. The other roles follow from the nets:
    the input stage drives the filter's inputs, each buffer takes a pair of its outputs and drives
    two outputs of the top level, and the bias takes the reference. Every other instance loads a
    net of one block: on a buffer's output, a tank unless it is a wire load (cparasitic); on the
    filter's outputs, a wire load of the buffers; on its inputs, one of the input stage.
    """
    _, ports, instances = top_level(path)
    filters = [entry for entry in instances if entry[2] in FILTERS]
    if len(filters) != 1:
        raise BlockError(f"{path}: {len(filters)} instances of {' or '.join(FILTERS)}, expected one")
    nets = dict(zip(CORE_PORTS, filters[0][1]))
    roles, others = {"filter": filters[0]}, []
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
        elif "iref" in nodes:
            roles.setdefault("bias", []).append(entry)
        else:
            others.append(entry)
    for role in ("input", "buffer_i", "buffer_q", "bias"):
        if role not in roles:
            raise BlockError(f"{path}: no {role.replace('_', ' ')} next to the filter")
    if len(roles["bias"]) != 1:
        names = ", ".join(entry[0] for entry in roles["bias"])
        raise BlockError(f"{path}: {len(roles['bias'])} instances on iref ({names}), expected the bias alone")
    roles["bias"] = roles["bias"][0]

    # each buffer's outputs, and what loads each block's nets
    outputs = {side: [node for node in roles[f"buffer_{side}"][1] if node in ports and node.startswith("lo_")]
               for side in FILTER_OUTPUTS}
    for side, found in outputs.items():
        if len(found) != 2:
            raise BlockError(f"{path}: buffer {side} drives {found}, not two outputs of the top level")
    output_nets = outputs["i"] + outputs["q"]
    buffer_nets = set(output_nets) | {nets[name] for name in ("i_p", "i_n", "q_p", "q_n")}
    input_nets = {nets["in_p"], nets["in_n"]}
    roles.update(outputs={side: tuple(found) for side, found in outputs.items()},
                 tanks={net: [] for net in output_nets}, buffer_loads=[], input_loads=[])
    for entry in others:
        nodes = set(entry[1])
        if nodes & buffer_nets and nodes & input_nets:
            raise BlockError(f"{path}: {entry[0]} joins the input stage's outputs to the buffers' nets")
        if nodes & buffer_nets:
            if entry[2] == "cparasitic" or not nodes & set(output_nets):
                roles["buffer_loads"].append(entry)
            else:
                for net in nodes & set(output_nets):
                    roles["tanks"][net].append(entry)
        elif nodes & input_nets:
            roles["input_loads"].append(entry)
        else:
            raise BlockError(f"{path}: {entry[0]} ({entry[2]}) is on no net of the input stage or the buffers")
    bare = [net for net, tanks in roles["tanks"].items() if not tanks]
    if bare:
        raise BlockError(f"{path}: no tank on the buffer output{'s' if len(bare) > 1 else ''} {', '.join(bare)}")
    return ports, nets, roles


def instance_line(entry):
    name, nodes, model, parameters = entry
    return " ".join([name, *nodes, model, *parameters])


def placed_blocks(folder, top=TOP):
    """The subcircuits placed_input and placed_buffers, written to placed.spice in folder.

    Each holds the top level's own instances: the bias, and the input stage with the wire loads
    on its outputs, or both buffers with their tanks and the wire loads on their inputs and outputs.
    """
    _, nets, roles = placement(top)
    outputs = roles["outputs"]
    tanks = list({entry[0]: entry for found in roles["tanks"].values() for entry in found}.values())
    inputs = ["vcc", "gnd", "iref", "lo_p", "lo_n", nets["in_p"], nets["in_n"]]
    buffers = ["vcc", "gnd", "iref"] + [nets[name] for name in ("i_p", "i_n", "q_p", "q_n")]
    buffers += list(outputs["i"] + outputs["q"])
    input_block = [roles["bias"], roles["input"]] + roles["input_loads"]
    buffer_block = [roles["bias"], roles["buffer_i"], roles["buffer_q"]] + tanks + roles["buffer_loads"]
    lines = [f"* blocks of {Path(top).name} as placed there, written by cauquad/blocks.py",
             f".subckt placed_input {' '.join(inputs)}"] + [instance_line(entry) for entry in input_block]
    lines += [".ends placed_input", f".subckt placed_buffers {' '.join(buffers)}"]
    lines += [instance_line(entry) for entry in buffer_block] + [".ends placed_buffers"]
    path = Path(folder) / "placed.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def block_files(folder, header, netlist, top=TOP):
    """The files of the block decks' marked include lines for this run."""
    return {"header.spice": Path(header), "cells.spice": Path(netlist), "top.spice": Path(top),
            "placed.spice": placed_blocks(folder, top)}


# the input stage as placed: output impedance, drive and noise

def characterize_input(folder, files):
    run = block_run(folder, "input", DECKS / "input.spice", files)
    z = read_impedance(run, "impedance_p.txt", "impedance_n.txt", GRID)
    drive = {}
    for frequency, tag in TAGS.items():
        time, wave = read_wrdata(run / f"drive_{tag}", ["p", "n"])
        drive[frequency] = np.array([phasor(time, wave[side], frequency, block_settle()) for side in ("p", "n")])
    level = read_printed(run / "level.txt", ["v(out_p)", "v(out_n)"])
    noise = read_printed(run / "noise.txt", ["onoise_spectrum"])["onoise_spectrum"] ** 2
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


# each buffer as placed, with its mixer load

BUFFER_VECTORS = ["ii_p", "ii_n", "iq_p", "iq_n", "out_i", "out_q"]


def read_buffers(folder, grid=GRID):
    """{side: Port(y, gain)} over the grid, from the two AC runs of the buffer deck."""
    ports = {side: Port(y=np.empty((grid.size, 2, 2), dtype=complex), gain=np.empty((grid.size, 2), dtype=complex))
             for side in FILTER_OUTPUTS}
    for column, drive in enumerate(("p", "n")):
        path = Path(folder) / f"driven_{drive}.txt"
        frequencies, vectors = read_ac(path, BUFFER_VECTORS)
        check_grid(path, frequencies, grid)
        for side in FILTER_OUTPUTS:
            # the current into a source from its node is the current that the buffer does not take
            ports[side].y[:, 0, column] = -vectors[f"i{side}_p"]
            ports[side].y[:, 1, column] = -vectors[f"i{side}_n"]
            ports[side].gain[:, column] = vectors[f"out_{side}"]
    return ports


def characterize_buffers(folder, files, level, name="buffers"):
    run = block_run(folder, name, DECKS / "buffers.spice", files, {"level": level})
    result = read_buffers(run)
    noise = {side: read_printed(run / f"noise_{side}.txt", ["onoise_spectrum"])["onoise_spectrum"] ** 2
             for side in FILTER_OUTPUTS}
    return result, noise


def drive_parameters(frequency, inputs, levels, second=None):
    """The .param values of buffers_large.spice: inputs and second hold the phasors at f_lo and at
    2 f_lo at (i_p, i_n, q_p, q_n), levels one dc level for all or one an input."""
    levels = np.broadcast_to(np.asarray(levels, dtype=float), (4,))
    second = [0.0] * 4 if second is None else second
    values = {"f_lo": frequency}
    for node, value, harmonic, level in zip(("i_p", "i_n", "q_p", "q_n"), inputs, second, levels):
        values.update({f"level_{node}": level, f"amplitude_{node}": abs(value), f"phase_{node}": np.angle(value),
                       f"second_{node}": abs(harmonic), f"second_phase_{node}": np.angle(harmonic)})
    return values


def large_signal(folder, files, levels, inputs, name="large", second=None):
    """Each buffer's fundamental output, {frequency: {side: phasor}}, for input phasors at (i_p, i_n, q_p, q_n).

    second gives each frequency's phasors at twice it, where the inputs carry a second harmonic.
    """
    result = {}
    for frequency, value in inputs.items():
        harmonic = None if second is None else second[frequency]
        run = block_run(folder, f"{name}_{TAGS.get(frequency, f'{frequency:.6g}')}", DECKS / "buffers_large.spice", files,
                        drive_parameters(frequency, value, levels, harmonic))
        time, wave = read_wrdata(run / "outputs", ["ip", "in", "qp", "qn"])
        values = {key: phasor(time, wave[key], frequency, block_settle()) for key in wave}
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


def buffer_large_signal(folder, files, level, parameters):
    """Each buffer's compression over the grid, by transient at the inputs that the linear model gives it."""
    inputs = working_inputs(parameters, tuple(TAGS))
    runs = large_signal(folder, files, level, inputs)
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
    path = Path(folder) / f"header_seed_{seed}.spice"
    path.write_text(text)
    return path


def buffer_mismatch(folder, files, level, parameters, seeds=MISMATCH_SEEDS):
    """Sigmas of each buffer's input capacitance, gain and phase at 60.5 GHz over seeded runs.

    The capacitance comes from AC runs, the gain and phase from transients at the buffers'
    working inputs, where they compress. Each seed draws both buffers; their spread about
    the seeds' mean is taken per buffer and pooled over I and Q.
    """
    omega = 2 * np.pi * NOISE_FREQUENCY
    pick = int(np.argmin(np.abs(GRID - NOISE_FREQUENCY)))
    inputs = working_inputs(parameters, (NOISE_FREQUENCY,))
    capacitance, output = [], []
    for seed in range(1, seeds + 1):
        seeded = dict(files, **{"header.spice": seeded_header(files["header.spice"], folder, seed)})
        small, _ = characterize_buffers(folder, seeded, level, name=f"buffers_seed_{seed}")
        large = large_signal(folder, seeded, level, inputs, name=f"large_seed_{seed}")[NOISE_FREQUENCY]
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

def core_devices(netlist_path, name="ppf_core"):
    """[(name, kind, nodes, w, l)] of the filter's rsil and cap_cmim, and its plain C, L and R lines."""
    text = Path(netlist_path).read_text(errors="replace")
    core = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends", text)
    if not core:
        raise BlockError(f"{netlist_path}: no subcircuit {name}")
    ports = core.group(1).split()
    if [port.lower() for port in ports] != list(CORE_PORTS):
        raise BlockError(f"{netlist_path}: {name} ports {ports}, expected {list(CORE_PORTS)}")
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


def measure_devices(folder, name, header, sizes, seed=None):
    """{(model, w, l): [(resistance or None, series admittance, end admittance) at 60.5 GHz]}.

    Each size takes a run of its own: one device, or with a seed 200 copies under the kit's
    mismatch libraries, seeded from seed on, one seed a size, so that no two sizes share their draws.
    """
    result = {}
    for number, size in enumerate(sizes):
        model, w, l = size
        deck = ("rsil" if model == "rsil" else "cmim") + ("" if seed is None else "_copies")
        used = header if seed is None else seeded_header(header, folder, seed + number)
        run = block_run(folder, f"{name}_{number}", DECKS / f"{deck}.spice", {"header.spice": used},
                        {"device_w": w, "device_l": l})
        # wrdata gives each vector its own scale column
        dc = read_table(run / "dc.txt", 4)
        ac = read_table(run / "ac.txt", 6)
        if dc.shape[0] != ac.shape[0]:
            raise BlockError(f"{run}: {dc.shape[0]} dc rows against {ac.shape[0]} ac rows")
        drive, held = ac[:, 1] + 1j * ac[:, 2], ac[:, 4] + 1j * ac[:, 5]
        resistance = -0.1 / dc[:, 1] if model == "rsil" else [None] * dc.shape[0]
        result[size] = [(r, series, -d - series) for r, series, d in zip(resistance, held, drive)]
    return result


def typical_header(header, folder):
    """The run's header with typical resistors and capacitors at 27 C, for the corner's shifts."""
    text = Path(header).read_text()
    text = re.sub(r"(?im)^(\.lib\s+\S+\s+)res_\w+\s*$", r"\1res_typ", text)
    text = re.sub(r"(?im)^(\.lib\s+\S+\s+)cap_\w+\s*$", r"\1cap_typ", text)
    text = re.sub(r"(?im)^\.temp\s+\S+", ".temp 27", text)
    path = Path(folder) / "header_typical.spice"
    path.write_text(text)
    return path


def nominal_temperature_header(header, folder):
    text = re.sub(r"(?im)^\.temp\s+\S+", ".temp 27", Path(header).read_text())
    if ".temp 27" not in text:
        raise BlockError(f"{header}: no .temp line")
    path = Path(folder) / "header_27c.spice"
    path.write_text(text)
    return path


def core_elements(devices, plain, values):
    """The core's netlist as model elements, each in its family.

    values maps (model, w, l) to (resistance or capacitance, body capacitance at each end).
    A node's stage is its distance from the inputs through the resistors, and the outer
    capacitors of a stage are those whose branches carry its long crossings, so the most
    segment L.
    """
    live = [device for device in devices if not all(node in ("gnd", "0") for node in device[2])]
    resistors = [(name, nodes[0], nodes[1]) for name, model, nodes, _, _ in live if model == "rsil"]
    try:
        nodes = ring(resistors)
    except ModelError as error:
        raise BlockError(f"the core is no type-a filter: {error}") from None
    nets = set(nodes) | {"in_p", "in_n"}
    inductors = [Element(name, "l", ends[0], ends[1], number) for name, letter, ends, number in plain if letter == "l"]

    def stage_of(ends):
        stages = [nodes[end][0] for end in ends if end in nodes]
        if not stages:
            raise BlockError(f"an element between {ends[0]} and {ends[1]} joins no node of the filter")
        return max(stages)

    elements, branches = [], {}
    for name, model, ends, w, l in live:
        value, body = values[(model, w, l)]
        if model == "rsil":
            elements.append(Element(name, "r", ends[0], ends[1], value, f"r{stage_of(ends[:2])}"))
            # the body's capacitance to the substrate, half at each end
            for node in ends[:2]:
                elements.append(Element(f"{name}_body_{node}", "c", node, "gnd", body, "body"))
        else:
            try:
                paths = [inductor_path(inductors, node, nets) for node in ends[:2]]
            except ModelError as error:
                raise BlockError(f"capacitor {name}: {error}") from None
            stage = stage_of([path[0] for path in paths])
            branches.setdefault(stage, {})[name] = (sum(path[1] for path in paths), [n for path in paths for n in path[2]])
            elements.append(Element(name, "c", ends[0], ends[1], value, f"c{stage}"))
    outer, segment_role = set(), {}
    for stage, found in branches.items():
        outer |= outer_branches({name: henry for name, (henry, _) in found.items()})
        for name, (_, names) in found.items():
            for inductor in names:
                segment_role[inductor] = f"segment{stage}" if name in outer else f"inner_segment{stage}"
    elements = [Element(e.name, e.kind, e.a, e.b, e.value, f"cn{e.role[1:]}") if e.name in outer else e for e in elements]
    for name, letter, ends, number in plain:
        if all(node in ("gnd", "0") for node in ends):
            continue
        if letter in ("c", "r"):
            # wiring capacitance, and the extraction's leak from each floating piece of metal
            elements.append(Element(name, letter, ends[0], ends[1], number, "wire"))
        elif name in segment_role:
            elements.append(Element(name, "l", ends[0], ends[1], number, segment_role[name]))
        else:
            raise BlockError(f"inductor {name} is in the branch of no capacitor of the filter")
    return elements


def characterize_core(folder, header, netlist_path, temperature, name="ppf_core"):
    """The core's elements at the corner, the corner's device shifts, and mismatch sigmas."""
    devices, plain = core_devices(netlist_path, name)
    sizes = sorted({(model, w, l) for _, model, _, w, l in devices})
    corner = measure_devices(folder, "device", header, sizes)
    typical = measure_devices(folder, "device_typical", typical_header(header, folder), sizes)
    nominal = measure_devices(folder, "device_27c", nominal_temperature_header(header, folder), sizes)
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

    # mismatch: copies of each size, each with its own draw
    drawn = measure_devices(folder, "device_seeded", header, sizes, seed=1)
    sigma = {}
    for size in sizes:
        values = np.array([entry[0] if size[0] == "rsil" else entry[1].imag / omega for entry in drawn[size]])
        sigma[size] = float(np.std(values, ddof=1) / np.mean(values))
    element_sigma = {}
    for device, model, nodes, w, l in devices:
        if not all(node in ("gnd", "0") for node in nodes):
            element_sigma[device] = sigma[(model, w, l)]
    devices_info = {
        "rsil_shift": rsil_shift, "cmim_shift": cmim_shift, "rsil_tc1_per_k": rsil_tc,
        "sizes": [{"model": model, "w": w, "l": l, "corner": value(corner, (model, w, l)),
                   "typical": value(typical, (model, w, l)), "sigma": sigma[(model, w, l)]} for model, w, l in sizes],
    }
    copies = len(next(iter(drawn.values())))
    source = f"{copies} copies of each core device size under the kit's mismatch libraries, seeds 1 to {len(sizes)}, one a size"
    return elements, devices_info, element_sigma, source


def characterize(folder, header, netlist, core_netlist, corner, top=TOP):
    """Every parameter of the model at the run's corner, from the block runs in folder.

    Returns the parameters, the block decks' files and the filter's dc level.
    """
    folder = Path(folder)
    files = block_files(folder, header, netlist, top)
    source, level, source_noise = characterize_input(folder, files)
    buffers, buffer_noise = characterize_buffers(folder, files, level)
    elements, devices, element_sigma, element_source = characterize_core(folder, header, core_netlist, corner["temp"],
                                                                         filter_name(top))
    mismatch = {"elements": element_sigma, "element_source": element_source,
                "buffer_input_capacitance_f": [0.0, 0.0], "buffer_gain": 0.0, "buffer_phase_rad": 0.0,
                "buffer_source": "not drawn in this run"}
    noise = {"buffer_i_v2_hz": buffer_noise["i"], "buffer_q_v2_hz": buffer_noise["q"], "source_v2_hz": source_noise}
    parameters = Parameters(corner=dict(corner), frequencies=GRID.copy(), elements=elements, source=source,
                            buffers=buffers, noise=noise, mismatch=mismatch, devices=devices)
    return buffer_large_signal(folder, files, level, parameters), files, level


def core_netlist(netlist, name="ppf_core"):
    """The filter's netlist that the run's cells include, or the cells file itself."""
    text = Path(netlist).read_text(errors="replace")
    pattern = rf"(?im)^\.subckt\s+{re.escape(name)}\s"
    if re.search(pattern, text):
        return Path(netlist)
    for included in re.findall(r'(?im)^\.include\s+"?([^"\s]+)"?', text):
        path = Path(included) if Path(included).is_absolute() else Path(netlist).parent / included
        if path.is_file() and re.search(pattern, path.read_text(errors="replace")):
            return path
    raise BlockError(f"{netlist}: no subcircuit {name}, included or in place")


def filter_name(top=TOP):
    """The filter subcircuit that the top level places, ppf_core or ppf3_core."""
    return placement(top)[2]["filter"][2]

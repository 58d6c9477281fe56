"""Linear model of the filter between the input stage and the two buffers.

The node voltages solve Y v = j. Y holds the filter's branches, the input stage
as a Norton source (its output impedance Z and open-circuit drive v_open, so
j = Z^-1 v_open at the filter's inputs) and each buffer's 2 x 2 input admittance.
Each buffer's differential output is its gain row times its two input voltages.
"""

import json
import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np


BOLTZMANN = 1.380649e-23
CELSIUS = 273.15
GROUND = {"0", "gnd"}
FILTER_INPUTS = ("in_p", "in_n")
FILTER_OUTPUTS = {"i": ("i_p", "i_n"), "q": ("q_p", "q_n")}
AGREEMENT_FREQUENCIES = (57e9, 60.5e9, 64e9)
PARAMETER_VERSION = 1


class ModelError(ValueError):
    """A parameter file or filter description that the model cannot use."""


@dataclass(frozen=True)
class Element:
    """One two-terminal element of the filter: kind r, c or l, value in ohm, farad or henry."""

    name: str
    kind: str
    a: str
    b: str
    value: float
    # the family that a sweep resizes and mismatch draws on (r1, c1, cn1, ... rN, cN, cnN), or
    # body, wire, segmentN and inner_segmentN, which stay as drawn
    role: str = "wire"

    def admittance(self, omega):
        if self.kind == "r":
            return 1.0 / self.value
        if self.kind == "c":
            return 1j * omega * self.value
        if self.kind == "l":
            return 1.0 / (1j * omega * self.value)
        raise ModelError(f"{self.name}: unknown kind {self.kind!r}")


def series_lc_admittance(inductance, capacitance, omega):
    """Admittance of an outer branch, Cn in series with its segment L."""
    return 1.0 / (1j * omega * inductance + 1.0 / (1j * omega * capacitance))


def compensated(capacitance, inductance, omega):
    """Cn = C/(1 + w^2 L C), the outer capacitor that L leaves at C at omega."""
    return capacitance / (1.0 + omega ** 2 * inductance * capacitance)


# ports

@dataclass
class Port:
    """The input stage or one buffer at one frequency grid, arrays over frequency.

    source: z (n, 2, 2) ohm and v_open (n, 2) volt. buffer: y (n, 2, 2) siemens
    and gain (n, 2), the differential output per volt at in_p and at in_n.
    """

    z: np.ndarray = None
    v_open: np.ndarray = None
    y: np.ndarray = None
    gain: np.ndarray = None
    # a buffer's large-signal output against its small-signal one at its working level
    compression: np.ndarray = None


@dataclass
class Parameters:
    corner: dict
    frequencies: np.ndarray
    elements: list
    source: Port
    buffers: dict
    noise: dict
    mismatch: dict
    devices: dict

    def at(self, frequency):
        index = np.flatnonzero(np.isclose(self.frequencies, frequency, rtol=1e-9))
        if index.size != 1:
            raise ModelError(f"the parameters hold no frequency {frequency:.6g} Hz")
        return int(index[0])


# the type-a ring: node k of a stage takes its resistor from node k of the stage before and its
# capacitor from node k-1 there, outer capacitors through their segments. Phases count in quarter
# turns: the last stage's nodes are the outputs, and in_p feeds phases 0 and 1 of the first stage,
# in_n phases 2 and 3.
OUTPUT_PHASES = ("i_p", "q_p", "i_n", "q_n")
INPUT_PHASES = ("in_p", "in_p", "in_n", "in_n")
FAMILY = re.compile(r"(r|c|cn)([1-9][0-9]*)")


def families(stages):
    """The resized families of a filter of that many stages: r1, c1, cn1, ... rN, cN, cnN."""
    return tuple(f"{kind}{stage}" for stage in range(1, stages + 1) for kind in ("r", "c", "cn"))


def ring(resistors):
    """{node: (stage, phase)} of a type-a filter, from its resistors, each (name, a, b).

    A node's stage is its distance from in_p and in_n through the resistors, and its phase
    that of the output whose path of resistors reaches it. The inputs are left out.
    """
    touching = {}
    for name, a, b in resistors:
        for node, other in ((a, b), (b, a)):
            if node not in GROUND:
                touching.setdefault(node, []).append((name, other))

    distance = {node: 0 for node in FILTER_INPUTS}
    frontier = list(FILTER_INPUTS)
    while frontier:
        following = []
        for node in frontier:
            for _, other in touching.get(node, []):
                if other not in distance and other not in GROUND:
                    distance[other] = distance[node] + 1
                    following.append(other)
        frontier = following

    nodes = {}
    for phase, output in enumerate(OUTPUT_PHASES):
        path, node, came = [output], output, None
        while node not in FILTER_INPUTS:
            onward = [(name, other) for name, other in touching.get(node, []) if name != came]
            if len(onward) != 1:
                raise ModelError(f"node {node} takes its resistor from {[other for _, other in onward] or 'nothing'}")
            came, node = onward[0]
            if node in path:
                raise ModelError(f"the resistors from {output} close a loop at {node}")
            path.append(node)
        if node != INPUT_PHASES[phase]:
            raise ModelError(f"node {path[-2]} takes its resistor from {node}, expected {INPUT_PHASES[phase]}")
        stages = len(path) - 1
        for position, member in enumerate(path[:-1]):
            if member in nodes:
                raise ModelError(f"node {member} lies on the paths of two outputs")
            if distance.get(member) != stages - position:
                raise ModelError(f"node {member} is {distance.get(member)} resistors from the inputs, "
                                 f"but {stages - position} on the path of {output}")
            nodes[member] = (stages - position, phase)
    depths = sorted({nodes[output][0] for output in OUTPUT_PHASES})
    if len(depths) != 1:
        raise ModelError(f"the outputs lie {depths} stages from the inputs")
    for name, a, b in resistors:
        if not all(node in nodes or node in FILTER_INPUTS for node in (a, b)):
            raise ModelError(f"resistor {name} lies off the paths from the inputs to the outputs")
    return nodes


def inductor_path(elements, node, nets):
    """(net, henry, [names]) that node reaches through a chain of inductors alone, or (node, 0, [])."""
    henry, names, came = 0.0, [], None
    start = node
    while node not in nets:
        onward = [element for element in elements if element.kind == "l" and element is not came
                  and node in (element.a, element.b)]
        if not onward and came is None:
            return node, 0.0, []
        if len(onward) != 1:
            raise ModelError(f"node {start} reaches no single net of the filter through its inductors")
        came = onward[0]
        node = came.b if came.a == node else came.a
        henry += came.value
        names.append(came.name)
        if len(names) > len(elements):
            raise ModelError(f"the inductors from {start} close a loop")
    return node, henry, names


def outer_branches(henries):
    """The branches of one stage, {name: series L}, that carry its long crossings.

    Those have more L than the middle of the stage's range, which also holds when the inner
    branches carry the L of their own wiring.
    """
    if not henries:
        return set()
    low, high = min(henries.values()), max(henries.values())
    return {name for name, henry in henries.items() if henry > (low + high) / 2}


def check_filter(elements, tolerance=1e-6):
    """Raise ModelError unless the elements form a type-a filter whose families each hold equal
    values; return its stage count."""
    resistors = [element for element in elements if element.kind == "r" and FAMILY.fullmatch(element.role)]
    nodes = ring([(element.name, element.a, element.b) for element in resistors])
    stages = nodes[OUTPUT_PHASES[0]][0]
    place = {(stage, phase): node for node, (stage, phase) in nodes.items()}
    place.update({(0, phase): node for phase, node in enumerate(INPUT_PHASES)})
    nets = set(nodes) | set(FILTER_INPUTS)
    inductors = [element for element in elements if element.kind == "l"]
    far = {}
    for element in elements:
        if FAMILY.fullmatch(element.role):
            for end in (element.a, element.b):
                if end not in far:
                    far[end] = inductor_path(inductors, end, nets)[0]

    def neighbours(node, roles):
        found = []
        for element in elements:
            if element.role in roles:
                ends = [far[element.a], far[element.b]]
                if node in ends:
                    found.append(ends[1] if ends[0] == node else ends[0])
        return found

    for node, (stage, phase) in nodes.items():
        resistor_from = place[(stage - 1, phase)]
        capacitor_from = place[(stage - 1, (phase - 1) % 4)]
        resistors = neighbours(node, (f"r{stage}",))
        capacitors = neighbours(node, (f"c{stage}", f"cn{stage}"))
        if resistors != [resistor_from]:
            raise ModelError(f"node {node} takes its resistor from {resistors or 'nothing'}, expected {resistor_from}")
        if capacitors != [capacitor_from]:
            raise ModelError(f"node {node} takes its capacitor from {capacitors or 'nothing'}, expected {capacitor_from}")
    known = families(stages)
    for element in elements:
        if FAMILY.fullmatch(element.role) and element.role not in known:
            raise ModelError(f"{element.name} is in family {element.role}, which a {stages}-stage filter does not have")
    for family in known:
        values = [element.value for element in elements if element.role == family]
        if not values:
            raise ModelError(f"the filter has no {family}")
        if max(values) > min(values) * (1 + tolerance):
            raise ModelError(f"the {family} values differ: {', '.join(f'{value:.6g}' for value in values)}")
    return stages


# nodal solution

def node_list(elements):
    nodes = []
    for element in elements:
        for node in (element.a, element.b):
            if node not in GROUND and node not in nodes:
                nodes.append(node)
    for node in FILTER_INPUTS + FILTER_OUTPUTS["i"] + FILTER_OUTPUTS["q"]:
        if node not in nodes:
            raise ModelError(f"the filter has no node {node}")
    return nodes


def stamp(matrix, index, a, b, admittance):
    """Add an admittance (an array over the leading axes) between nodes a and b."""
    ia, ib = index.get(a), index.get(b)
    if ia is not None:
        matrix[..., ia, ia] += admittance
    if ib is not None:
        matrix[..., ib, ib] += admittance
    if ia is not None and ib is not None:
        matrix[..., ia, ib] -= admittance
        matrix[..., ib, ia] -= admittance


def admittance_matrix(elements, omega, index, scale=None, samples=1):
    """Y of the filter alone, shape (samples, frequencies, nodes, nodes).

    scale maps an element's name to an array (samples,) of factors on its value.
    """
    matrix = np.zeros((samples, omega.size, len(index), len(index)), dtype=complex)
    for element in elements:
        factor = np.ones(samples) if not scale or element.name not in scale else scale[element.name]
        if element.kind == "r":
            admittance = 1.0 / (element.value * factor[:, None]) * np.ones_like(omega)
        elif element.kind == "c":
            admittance = 1j * omega[None, :] * element.value * factor[:, None]
        elif element.kind == "l":
            admittance = 1.0 / (1j * omega[None, :] * element.value * factor[:, None])
        else:
            raise ModelError(f"{element.name}: unknown kind {element.kind!r}")
        stamp(matrix, index, element.a, element.b, admittance)
    return matrix


def stamp_port(matrix, index, nodes, admittance):
    """Add a 2 x 2 port admittance (samples, frequencies, 2, 2) at two nodes."""
    position = [index[node] for node in nodes]
    for row in range(2):
        for column in range(2):
            matrix[..., position[row], position[column]] += admittance[..., row, column]


def filter_voltages(parameters, omega, z, v_open, loads, scale=None, samples=1):
    """Node voltages (samples, frequencies, nodes) and the node index, for one drive."""
    nodes = node_list(parameters.elements)
    index = {node: number for number, node in enumerate(nodes)}
    matrix = admittance_matrix(parameters.elements, omega, index, scale, samples)
    source_admittance = np.linalg.inv(z)
    stamp_port(matrix, index, FILTER_INPUTS, np.broadcast_to(source_admittance, (samples,) + source_admittance.shape))
    current = np.zeros(matrix.shape[:3], dtype=complex)
    drive = np.einsum("fij,fj->fi", source_admittance, v_open)
    for row, node in enumerate(FILTER_INPUTS):
        current[..., index[node]] += drive[None, :, row]
    for side, port_nodes in FILTER_OUTPUTS.items():
        stamp_port(matrix, index, port_nodes, np.broadcast_to(loads[side], (samples,) + loads[side].shape[-3:]))
    return np.linalg.solve(matrix, current[..., None])[..., 0], index


def port_voltages(voltage, index, side):
    return np.stack([voltage[..., index[node]] for node in FILTER_OUTPUTS[side]], axis=-1)


def solve(parameters, frequencies=None, scale=None, loads=None, gains=None):
    """(I, Q) differential buffer outputs, arrays (samples, frequencies).

    Each buffer gives out = k (g . v): g . v is its small-signal response to its two
    inputs and k its large-signal gain against that at its working level. loads and
    gains replace the buffers' y and g, each of shape (samples, frequencies, ...), for
    mismatch samples.
    """
    frequencies = parameters.frequencies if frequencies is None else np.asarray(frequencies, dtype=float)
    picks = [parameters.at(frequency) for frequency in frequencies]
    omega = 2 * np.pi * frequencies
    samples = 1
    for given in (scale or {}).values():
        samples = len(given)
    for given in list((loads or {}).values()) + list((gains or {}).values()):
        samples = given.shape[0]
    buffers = parameters.buffers
    loads = loads or {side: buffers[side].y[picks] for side in FILTER_OUTPUTS}
    voltage, index = filter_voltages(parameters, omega, parameters.source.z[picks], parameters.source.v_open[picks],
                                     loads, scale, samples)
    outputs = {}
    for side in FILTER_OUTPUTS:
        gain = buffers[side].gain[picks] if gains is None else gains[side]
        inputs = port_voltages(voltage, index, side)
        outputs[side] = np.sum(np.broadcast_to(gain, inputs.shape) * inputs, axis=-1)
        if buffers[side].compression is not None:
            outputs[side] = buffers[side].compression[picks] * outputs[side]
    return outputs["i"], outputs["q"]


def errors(i_output, q_output):
    """(amplitude error |Q/I| - 1, phase error arg(Q/I) - 90 degrees in radians), element by element."""
    ratio = np.asarray(q_output) / np.asarray(i_output)
    return np.abs(ratio) - 1.0, np.angle(ratio * -1j)


def quadrature_error(i_output, q_output):
    """Root of amplitude error squared plus phase error in radians squared."""
    amplitude, phase = errors(i_output, q_output)
    return np.hypot(amplitude, phase)


def irr_db(i_output, q_output):
    """IRR in dB, element by element, with Q leading I, as irr_from_errors takes it."""
    amplitude, phase = errors(i_output, q_output)
    alpha = amplitude + 1.0
    upper = 1 + 2 * alpha * np.cos(phase) + alpha ** 2
    lower = 1 - 2 * alpha * np.cos(phase) + alpha ** 2
    with np.errstate(divide="ignore"):
        return np.where(lower > 0, 10 * np.log10(upper / np.where(lower > 0, lower, 1.0)), np.inf)


# noise

def output_noise(parameters, frequency):
    """Noise density at each buffer output (V^2/Hz) at one frequency, with the lo off.

    The filter's resistors add 4 k T / R as currents across each resistor, the input
    stage its differential open-circuit noise, and each buffer its own output noise
    with its inputs held. The buffers' input noise currents are left out.
    """
    pick = parameters.at(frequency)
    omega = np.array([2 * np.pi * frequency])
    nodes = node_list(parameters.elements)
    index = {node: number for number, node in enumerate(nodes)}
    matrix = admittance_matrix(parameters.elements, omega, index)[0, 0]
    source_admittance = np.linalg.inv(parameters.source.z[pick])
    stamp_port(matrix, index, FILTER_INPUTS, source_admittance)
    for side, port_nodes in FILTER_OUTPUTS.items():
        stamp_port(matrix, index, port_nodes, parameters.buffers[side].y[pick])
    impedance = np.linalg.inv(matrix)

    def to_outputs(vector):
        result = {}
        for side, port_nodes in FILTER_OUTPUTS.items():
            inputs = np.array([vector[index[node]] for node in port_nodes])
            result[side] = abs(parameters.buffers[side].gain[pick] @ inputs) ** 2
        return result

    temperature = parameters.corner["temp"] + CELSIUS
    density = {side: parameters.noise[f"buffer_{side}_v2_hz"] for side in FILTER_OUTPUTS}
    for element in parameters.elements:
        if element.kind != "r":
            continue
        injection = np.zeros(len(nodes), dtype=complex)
        for node, sign in ((element.a, 1.0), (element.b, -1.0)):
            if node in index:
                injection[index[node]] = sign
        for side, gain in to_outputs(impedance @ injection).items():
            density[side] += 4 * BOLTZMANN * temperature / element.value * gain
    # the input stage's noise as a differential open-circuit voltage, split half to each side
    unit = np.zeros(len(nodes), dtype=complex)
    drive = source_admittance @ np.array([0.5, -0.5])
    for row, node in enumerate(FILTER_INPUTS):
        unit[index[node]] = drive[row]
    for side, gain in to_outputs(impedance @ unit).items():
        density[side] += parameters.noise["source_v2_hz"] * gain
    return density


def noise_floor_dbc_hz(parameters, frequency):
    """Worse output's noise against its own carrier, dBc/Hz, as the noise bench takes it."""
    i_output, q_output = solve(parameters, [frequency])
    carrier = {"i": abs(i_output[0, 0]), "q": abs(q_output[0, 0])}
    density = output_noise(parameters, frequency)
    return max(10 * math.log10(density[side]) - 20 * math.log10(carrier[side] / math.sqrt(2)) for side in carrier)


# mismatch

def draw(parameters, samples, seed, frequencies=None):
    """Factors on the filter's elements and perturbed buffer ports for mismatch samples.

    Each resistor and MIM capacitor of the core takes its own relative sigma. Each buffer
    takes a capacitance at each input, a log gain and a phase, normal and drawn with
    their covariance, independently of the other buffer.
    """
    frequencies = parameters.frequencies if frequencies is None else np.asarray(frequencies, dtype=float)
    picks = [parameters.at(frequency) for frequency in frequencies]
    omega = 2 * np.pi * frequencies
    generator = np.random.default_rng(seed)
    sigma = parameters.mismatch
    scale = {}
    for element in parameters.elements:
        relative = sigma["elements"].get(element.name)
        if relative:
            scale[element.name] = 1.0 + relative * generator.standard_normal(samples)
    # each buffer's input capacitance at in_p and in_n, log gain and phase, drawn together
    # where the parameters give their covariance
    covariance = sigma.get("buffer_covariance")
    if covariance is None:
        covariance = np.diag(np.square(list(sigma["buffer_input_capacitance_f"]) + [sigma["buffer_gain"], sigma["buffer_phase_rad"]]))
    covariance = np.asarray(covariance, dtype=float)
    # drawn as correlated unit normals and scaled after, since farads and radians differ by 1e14
    deviation = np.sqrt(np.diag(covariance))
    safe = np.where(deviation > 0, deviation, 1.0)
    correlation = covariance / np.outer(safe, safe)
    loads, gains = {}, {}
    for side in FILTER_OUTPUTS:
        buffer = parameters.buffers[side]
        shift = generator.multivariate_normal(np.zeros(4), correlation, size=samples, method="eigh") * deviation
        load = np.array(np.broadcast_to(buffer.y[picks], (samples,) + buffer.y[picks].shape))
        for node in range(2):
            load[:, :, node, node] += 1j * omega[None, :] * shift[:, node, None]
        factor = np.exp(shift[:, 2] + 1j * shift[:, 3])
        loads[side] = load
        gains[side] = buffer.gain[picks][None, :, :] * factor[:, None, None]
    return scale, loads, gains


def mismatch_samples(parameters, samples, seed, frequencies=None):
    """(I, Q) outputs of mismatch samples, arrays (samples, frequencies)."""
    scale, loads, gains = draw(parameters, samples, seed, frequencies)
    return solve(parameters, frequencies, scale=scale, loads=loads, gains=gains)


# the filter's design values, for the sweep

def resized(parameters, values):
    """Parameters with families (r1, c1, cn1, ... rN, cN, cnN) set to new values (ohm, farad).

    Each new value is a design value at typical; the corner's shifts of rsil and cmim
    apply to it as they do to the drawn devices.
    """
    shift = parameters.devices
    unknown = {role for role in values if not FAMILY.fullmatch(role)} | (set(values) - {e.role for e in parameters.elements})
    if unknown:
        raise ModelError(f"the filter has no family {', '.join(sorted(unknown))}")
    elements = []
    for element in parameters.elements:
        if element.role in values:
            factor = shift["rsil_shift"] if element.kind == "r" else shift["cmim_shift"]
            element = replace(element, value=values[element.role] * factor)
        elements.append(element)
    return replace(parameters, elements=elements)


def design_values(parameters):
    """The drawn value of each family at typical, from the corner's devices and shifts."""
    found = {}
    for element in parameters.elements:
        if FAMILY.fullmatch(element.role):
            factor = parameters.devices["rsil_shift"] if element.kind == "r" else parameters.devices["cmim_shift"]
            found.setdefault(element.role, []).append(element.value / factor)
    missing = set(families(check_filter(parameters.elements))) - set(found)
    if missing:
        raise ModelError(f"the filter has no {', '.join(sorted(missing))}")
    return {role: float(np.mean(values)) for role, values in found.items()}


def segment_inductance(parameters):
    """The excess series L of each stage's outer branches over its inner ones, [stage 1, ...], henry.

    The L of each family of segments is shared among the branches of its capacitors, so a
    branch may hold its L in several pieces.
    """
    stages = check_filter(parameters.elements)
    total, branches = {}, {}
    for element in parameters.elements:
        total[element.role] = total.get(element.role, 0.0) + element.value
        branches[element.role] = branches.get(element.role, 0) + 1
    excess = []
    for stage in range(1, stages + 1):
        if f"segment{stage}" not in total:
            raise ModelError(f"the filter holds no segment in stage {stage}")
        outer = total[f"segment{stage}"] / branches[f"cn{stage}"]
        inner = total.get(f"inner_segment{stage}", 0.0) / branches[f"c{stage}"]
        excess.append(outer - inner)
    return excess


# parameter file

def _complex(value, where):
    array = np.asarray(value, dtype=float)
    if array.shape[-1:] != (2,):
        raise ModelError(f"{where}: complex values must be [real, imaginary] pairs")
    return array[..., 0] + 1j * array[..., 1]


def _pairs(array):
    array = np.asarray(array)
    return np.stack([array.real, array.imag], axis=-1).tolist()


def to_json(parameters):
    return {
        "version": PARAMETER_VERSION,
        "corner": parameters.corner,
        "frequencies_hz": parameters.frequencies.tolist(),
        "elements": [vars(element) for element in parameters.elements],
        "source": {"z_ohm": _pairs(parameters.source.z), "v_open": _pairs(parameters.source.v_open)},
        "buffers": {side: {"y_s": _pairs(port.y), "gain": _pairs(port.gain),
                           **({"compression": _pairs(port.compression)} if port.compression is not None else {})}
                    for side, port in parameters.buffers.items()},
        "noise": parameters.noise,
        "mismatch": parameters.mismatch,
        "devices": parameters.devices,
    }


def from_json(data, where="parameters"):
    try:
        if data.get("version") != PARAMETER_VERSION:
            raise ModelError(f"{where}: version {data.get('version')!r}, expected {PARAMETER_VERSION}")
        frequencies = np.asarray(data["frequencies_hz"], dtype=float)
        count = frequencies.size
        elements = [Element(**entry) for entry in data["elements"]]
        for element in elements:
            if element.kind not in ("r", "c", "l") or not (element.value > 0 and math.isfinite(element.value)):
                raise ModelError(f"{where}: element {element.name} has kind {element.kind!r} and value {element.value!r}")
        source = Port(z=_complex(data["source"]["z_ohm"], where), v_open=_complex(data["source"]["v_open"], where))
        buffers = {}
        for side in FILTER_OUTPUTS:
            given = data["buffers"][side]
            buffers[side] = Port(y=_complex(given["y_s"], where), gain=_complex(given["gain"], where))
            if "compression" in given:
                buffers[side].compression = _complex(given["compression"], where)
        shapes = [(source.z, (count, 2, 2)), (source.v_open, (count, 2))]
        shapes += [(port.y, (count, 2, 2)) for port in buffers.values()]
        shapes += [(port.gain, (count, 2)) for port in buffers.values()]
        shapes += [(port.compression, (count,)) for port in buffers.values() if port.compression is not None]
        for array, shape in shapes:
            if array.shape != shape or not np.all(np.isfinite(array)):
                raise ModelError(f"{where}: a port array has shape {array.shape}, expected {shape}, or is not finite")
        parameters = Parameters(corner=dict(data["corner"]), frequencies=frequencies, elements=elements,
                                source=source, buffers=buffers, noise=dict(data["noise"]),
                                mismatch=dict(data["mismatch"]), devices=dict(data["devices"]))
        for key in ("name", "temp"):
            if key not in parameters.corner:
                raise ModelError(f"{where}: the corner has no {key}")
        for key in ("buffer_i_v2_hz", "buffer_q_v2_hz", "source_v2_hz"):
            if not parameters.noise.get(key, -1) >= 0:
                raise ModelError(f"{where}: no noise density {key}")
        for key in ("rsil_shift", "cmim_shift"):
            if not parameters.devices.get(key, 0) > 0:
                raise ModelError(f"{where}: no device shift {key}")
        for key in ("elements", "buffer_input_capacitance_f", "buffer_gain", "buffer_phase_rad"):
            if key not in parameters.mismatch:
                raise ModelError(f"{where}: no mismatch sigma {key}")
        node_list(elements)
        check_filter(elements)
        return parameters
    except (KeyError, TypeError, AttributeError) as error:
        raise ModelError(f"{where}: missing or malformed entry ({error!r})") from None
    except ValueError as error:
        if isinstance(error, ModelError):
            raise
        raise ModelError(f"{where}: {error}") from None


def save(parameters, path):
    Path(path).write_text(json.dumps(to_json(parameters), indent=1) + "\n")


def load(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ModelError(f"{path}: not a parameter file ({error})") from None
    if not isinstance(data, dict):
        raise ModelError(f"{path}: not a parameter file")
    return from_json(data, str(path))

import json
import math

import numpy as np
import pytest

from cauquad import model
from cauquad.blocks import BlockError, core_devices, core_elements
from cauquad.model import Element, ModelError, Parameters, Port

from test_interconnect import ROOT

CASE = ROOT / "tests" / "cases" / "ppf_core_inserted.spice"

FREQUENCIES = np.linspace(30e9, 100e9, 141)
SIGMA_FREE = {"elements": {}, "buffer_input_capacitance_f": [0.0, 0.0], "buffer_gain": 0.0, "buffer_phase_rad": 0.0}


FIRST = ("m0", "m1", "m2", "m3")
SECOND = ("n0", "n1", "n2", "n3")


def stage(number, before, after, resistance, capacitance, outer=None):
    """One stage as the core wires it, from the nodes before it to its own, each in phase order.

    outer = (L, Cn) puts the outer branches, those of phases 0 and 2, behind segments.
    """
    elements = []
    for phase, node in enumerate(after):
        resistor_from, capacitor_from = before[phase], before[(phase - 1) % 4]
        elements.append(Element(f"r_{node}", "r", resistor_from, node, resistance, f"r{number}"))
        if phase in (0, 2) and outer:
            inductance, value = outer
            elements.append(Element(f"l_{node}", "l", capacitor_from, f"segment_{node}", inductance, f"segment{number}"))
            elements.append(Element(f"c_{node}", "c", node, f"segment_{node}", value, f"cn{number}"))
        else:
            family = f"cn{number}" if phase in (0, 2) else f"c{number}"
            elements.append(Element(f"c_{node}", "c", node, capacitor_from, capacitance, family))
    return elements


def stage_one(r1, c1, outer=None):
    return stage(1, model.INPUT_PHASES, FIRST, r1, c1, outer)


def stage_two(r2, c2):
    return stage(2, FIRST, model.OUTPUT_PHASES, r2, c2)


def textbook_db(poles, frequencies=FREQUENCIES):
    """The image rejection of ideal unloaded stages at those poles, the sum of each stage's own."""
    with np.errstate(divide="ignore"):
        return sum(20 * np.log10(np.abs(1 + frequencies / f) / np.abs(1 - frequencies / f)) for f in poles)


def ideal(elements, frequencies=FREQUENCIES):
    """Parameters of a filter driven by a near-ideal differential source into unloaded buffers of unit gain."""
    count = len(frequencies)
    source = Port(z=np.broadcast_to(np.eye(2) * 1e-9, (count, 2, 2)).astype(complex),
                  v_open=np.broadcast_to(np.array([1.0, -1.0]), (count, 2)).astype(complex))
    buffer = Port(y=np.zeros((count, 2, 2), dtype=complex), gain=np.broadcast_to(np.array([1.0, -1.0]), (count, 2)).astype(complex))
    return Parameters(corner={"name": "ideal", "temp": 27.0}, frequencies=np.asarray(frequencies, dtype=float),
                      elements=elements, source=source, buffers={"i": buffer, "q": Port(y=buffer.y, gain=buffer.gain)},
                      noise={"buffer_i_v2_hz": 0.0, "buffer_q_v2_hz": 0.0, "source_v2_hz": 0.0},
                      mismatch=dict(SIGMA_FREE), devices={"rsil_shift": 1.0, "cmim_shift": 1.0})


def single_stage(r1, c1):
    """Stage 1 alone, its four nodes taken as the outputs, I from m0 and m2, Q from m1 and m3."""
    names = {"m0": "i_p", "m2": "i_n", "m1": "q_p", "m3": "q_n"}
    return ideal([Element(e.name, e.kind, names.get(e.a, e.a), names.get(e.b, e.b), e.value, e.role)
                  for e in stage_one(r1, c1)])


def pole(resistance, frequency):
    return 1.0 / (2 * math.pi * frequency * resistance)


def test_one_stage_is_in_quadrature_at_its_pole():
    parameters = single_stage(80.0, pole(80.0, 60e9))
    i_output, q_output = model.solve(parameters, [60e9])
    assert model.quadrature_error(i_output, q_output)[0, 0] < 1e-9


def test_one_stage_rejects_the_image_by_textbook_ratio():
    parameters = single_stage(80.0, pole(80.0, 60e9))
    i_output, q_output = model.solve(parameters)
    x = FREQUENCIES / 60e9
    away = np.abs(x - 1) > 0.02
    expected = 20 * np.log10(np.abs(1 + x[away]) / np.abs(1 - x[away]))
    assert model.irr_db(i_output, q_output)[0, away] == pytest.approx(expected, abs=1e-6)
    # the amplitudes stay equal and the phase alone carries the error
    amplitude, _ = model.errors(i_output, q_output)
    assert np.max(np.abs(amplitude)) < 1e-9


def test_two_stages_multiply_their_rejection():
    # stage 2 at a hundred times the impedance barely loads stage 1
    r1, r2 = 80.0, 8000.0
    parameters = ideal(stage_one(r1, pole(r1, 44e9)) + stage_two(r2, pole(r2, 80e9)))
    i_output, q_output = model.solve(parameters)
    irr = model.irr_db(i_output, q_output)[0]
    product = textbook_db((44e9, 80e9))
    finite = np.isfinite(product) & (product < 90)
    assert irr[finite] == pytest.approx(product[finite], abs=0.05)
    # each stage's pole is a null of the image
    assert np.all(model.irr_db(*model.solve(parameters, [44e9, 80e9]))[0] > 80)


def test_three_stages_multiply_their_rejection():
    # each stage at a hundred times the impedance of the one before
    r1, r2, r3 = 80.0, 8000.0, 800000.0
    elements = (stage(1, model.INPUT_PHASES, FIRST, r1, pole(r1, 41e9)) + stage(2, FIRST, SECOND, r2, pole(r2, 59.5e9))
                + stage(3, SECOND, model.OUTPUT_PHASES, r3, pole(r3, 88e9)))
    assert model.check_filter(elements) == 3
    parameters = ideal(elements)
    irr = model.irr_db(*model.solve(parameters))[0]
    product = textbook_db((41e9, 59.5e9, 88e9))
    finite = np.isfinite(product) & (product < 90)
    assert np.count_nonzero(finite) > 50
    assert irr[finite] == pytest.approx(product[finite], abs=0.05)
    # two stages alone reject less, by the third stage's own share
    two = ideal(stage(1, model.INPUT_PHASES, FIRST, r1, pole(r1, 41e9)) + stage(2, FIRST, model.OUTPUT_PHASES, r2, pole(r2, 59.5e9)))
    centre = np.argmin(np.abs(FREQUENCIES - 50e9))
    third = textbook_db((88e9,))[centre]
    assert irr[centre] - model.irr_db(*model.solve(two))[0, centre] == pytest.approx(third, abs=0.05)
    assert np.all(model.irr_db(*model.solve(parameters, [41e9, 59.5e9, 88e9]))[0] > 80)


def test_outer_branch_with_its_inductance_equals_the_plain_capacitor_at_omega_k():
    capacitance, inductance, omega = 45e-15, 4.3e-12, 2 * math.pi * 75e9
    cn = model.compensated(capacitance, inductance, omega)
    assert model.series_lc_admittance(inductance, cn, omega) == pytest.approx(1j * omega * capacitance, rel=1e-12)

    r1 = 80.0
    plain = ideal(stage_one(r1, pole(r1, 44e9)) + stage_two(95.0, pole(95.0, 80e9)), [75e9, 60e9])
    compensated = ideal(stage_one(r1, pole(r1, 44e9), outer=(inductance, model.compensated(pole(r1, 44e9), inductance, omega)))
                        + stage_two(95.0, pole(95.0, 80e9)), [75e9, 60e9])
    plain_i, plain_q = model.solve(plain)
    compensated_i, compensated_q = model.solve(compensated)
    assert compensated_i[0, 0] == pytest.approx(plain_i[0, 0], rel=1e-12)
    assert compensated_q[0, 0] == pytest.approx(plain_q[0, 0], rel=1e-12)
    assert abs(compensated_i[0, 1] - plain_i[0, 1]) > 1e-6 * abs(plain_i[0, 1])


def two_stage():
    return stage_one(80.0, pole(80.0, 44e9)) + stage_two(95.0, pole(95.0, 80e9))


def test_the_drawn_filter_passes_its_check():
    model.check_filter(two_stage())


def test_a_doubled_resistor_is_caught_and_moves_the_prediction():
    elements = two_stage()
    doubled = [Element(e.name, e.kind, e.a, e.b, 2 * e.value, e.role) if e.name == "r_m1" else e for e in elements]
    with pytest.raises(ModelError, match="r1 values differ"):
        model.check_filter(doubled)
    every = [Element(e.name, e.kind, e.a, e.b, 2 * e.value, e.role) if e.role == "r1" else e for e in elements]
    model.check_filter(every)
    nominal = model.irr_db(*model.solve(ideal(elements), [44e9]))[0, 0]
    moved = model.irr_db(*model.solve(ideal(every), [44e9]))[0, 0]
    assert nominal > 80 and moved < 40


def test_a_swapped_branch_is_caught():
    elements = two_stage()
    swapped = [Element(e.name, e.kind, e.a, "m2", e.value, e.role) if e.name == "c_q_p" else e for e in elements]
    with pytest.raises(ModelError, match="node q_p takes its capacitor from"):
        model.check_filter(swapped)
    crossed = [Element(e.name, e.kind, "in_n", e.b, e.value, e.role) if e.name == "r_m1" else e for e in elements]
    with pytest.raises(ModelError, match="node m1 takes its resistor from"):
        model.check_filter(crossed)


def test_swapped_outputs_give_a_negative_irr():
    parameters = ideal(two_stage(), [60.5e9])
    i_output, q_output = model.solve(parameters)
    assert model.irr_db(i_output, q_output)[0, 0] > 20
    assert model.irr_db(q_output, i_output)[0, 0] < -20


def test_resistor_noise_follows_nyquist():
    # with noiseless buffers and source, the differential output noise is 4 k T Re(Z) of the output pair
    parameters = ideal(two_stage(), [60.5e9])
    parameters.corner["temp"] = 27.0
    density = model.output_noise(parameters, 60.5e9)
    nodes = model.node_list(parameters.elements)
    index = {node: number for number, node in enumerate(nodes)}
    matrix = model.admittance_matrix(parameters.elements, np.array([2 * math.pi * 60.5e9]), index)[0, 0]
    model.stamp_port(matrix, index, model.FILTER_INPUTS, np.linalg.inv(parameters.source.z[0]))
    impedance = np.linalg.inv(matrix)
    pick = np.zeros(len(nodes))
    pick[index["i_p"]], pick[index["i_n"]] = 1.0, -1.0
    expected = 4 * model.BOLTZMANN * (27.0 + model.CELSIUS) * (pick @ impedance @ pick).real
    assert density["i"] == pytest.approx(expected, rel=1e-6)


def test_mismatch_without_sigma_gives_the_nominal_and_seeds_repeat():
    parameters = ideal(two_stage(), [57e9, 60.5e9, 64e9])
    nominal_i, nominal_q = model.solve(parameters)
    sample_i, sample_q = model.mismatch_samples(parameters, 4, seed=3)
    assert sample_i == pytest.approx(np.repeat(nominal_i, 4, axis=0))
    parameters.mismatch["elements"] = {element.name: 0.01 for element in parameters.elements}
    first = model.mismatch_samples(parameters, 50, seed=3)
    again = model.mismatch_samples(parameters, 50, seed=3)
    assert np.array_equal(first[0], again[0]) and np.array_equal(first[1], again[1])
    spread = np.std(model.errors(*first)[1][:, 1])
    assert 1e-4 < spread < 0.05


def parameter_file(tmp_path, change=None):
    data = model.to_json(ideal(two_stage(), [57e9, 60.5e9, 64e9]))
    if change:
        change(data)
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(data))
    return path


def test_parameter_file_round_trip(tmp_path):
    parameters = model.load(parameter_file(tmp_path))
    original = ideal(two_stage(), [57e9, 60.5e9, 64e9])
    assert model.solve(parameters)[0] == pytest.approx(model.solve(original)[0])


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no such parameter file"):
        model.load(tmp_path / "none.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text('{"version": 1, "corner": {"name": "tt", "te')
    with pytest.raises(ModelError, match="not a parameter file"):
        model.load(path)


@pytest.mark.parametrize("change, message", [
    (lambda data: data.pop("buffers"), "missing or malformed"),
    (lambda data: data["source"]["z_ohm"].pop(), "shape"),
    (lambda data: data["elements"][0].update(value=float("nan")), "has kind"),
    (lambda data: data["elements"][0].update(value=-1.0), "has kind"),
    (lambda data: data["noise"].pop("source_v2_hz"), "no noise density"),
    (lambda data: data["mismatch"].pop("buffer_gain"), "no mismatch sigma"),
    (lambda data: data.update(version=0), "version"),
    (lambda data: data["elements"].pop(0), "takes its resistor from nothing"),
])
def test_incomplete_parameter_file_fails(tmp_path, change, message):
    with pytest.raises(ModelError, match=message):
        model.load(parameter_file(tmp_path, change))


def test_extracted_core_reads_into_its_families():
    devices, plain = core_devices(CASE)
    values = {(name, w, l): (90.0 if name == "rsil" else 40e-15, 0.5e-15) for _, name, _, w, l in devices}
    elements = core_elements(devices, plain, values)
    roles = [element.role for element in elements]
    counts = {role: roles.count(role) for role in set(roles)}
    assert counts == {"r1": 4, "r2": 4, "body": 16, "c1": 2, "cn1": 2, "c2": 2, "cn2": 2,
                      "segment1": 2, "segment2": 2, "wire": 4}
    model.check_filter(elements)
    # the dummies and the capacitance from ground to ground are left out
    assert not any(element.a == element.b for element in elements)


def test_core_with_an_unknown_device_fails(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(CASE.read_text().replace("X17 m3 q_n gnd rsil", "X17 m3 q_n gnd rppd"))
    with pytest.raises(BlockError, match="rppd"):
        core_devices(path)


def core_values(devices):
    return {(name, w, l): (90.0 if name == "rsil" else w * l * 1.5e-3, 0.5e-15) for _, name, _, w, l in devices}


def test_three_stage_core_takes_its_stages_from_the_nets_not_the_names(tmp_path):
    case = ROOT / "tests" / "cases" / "ppf3_core_inserted.spice"
    devices, plain = core_devices(case, "ppf3_core")
    elements = core_elements(devices, plain, core_values(devices))
    roles = [element.role for element in elements]
    counts = {role: roles.count(role) for role in set(roles)}
    expected = {"body": 24, "wire": 2}
    for stage in (1, 2, 3):
        expected.update({f"r{stage}": 4, f"c{stage}": 2, f"cn{stage}": 2, f"segment{stage}": 2})
    assert counts == expected
    assert model.check_filter(elements) == 3
    outputs = {element.name for element in elements if element.role == "r3"}
    assert outputs == {"x1", "x13", "x19", "x24"}

    # the stage-1 and stage-2 nodes under each other's names
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(case.read_text().replace(" m", " tmp").replace(" n", " m").replace(" tmp", " n"))
    devices, plain = core_devices(swapped, "ppf3_core")
    assert [element.role for element in core_elements(devices, plain, core_values(devices))] == roles


def test_inner_branch_inductance_leaves_the_outer_capacitors_and_counts_as_excess(tmp_path):
    # the inner capacitors of stage 1 behind 1 pH of their own wiring
    path = tmp_path / "core.spice"
    text = CASE.read_text().replace("X7 m3 in_n cap_cmim", "X7 m3 segment_xc1d cap_cmim")
    text = text.replace("X8 m1 in_p cap_cmim", "X8 m1 segment_xc1b cap_cmim")
    text = text.replace(".ends", "lsegment_xc1b in_p segment_xc1b 1e-12\nlsegment_xc1d in_n segment_xc1d 1e-12\n.ends")
    path.write_text(text)
    devices, plain = core_devices(path)
    elements = core_elements(devices, plain, core_values(devices))
    families = {element.name: element.role for element in elements if element.kind in ("c", "l") and element.role != "wire"}
    assert families["x2"] == families["x6"] == "cn1" and families["x7"] == families["x8"] == "c1"
    assert families["lsegment_xc1b"] == "inner_segment1" and families["lsegment_xc1a"] == "segment1"
    excess = model.segment_inductance(ideal(elements))
    assert excess == pytest.approx([4.3371e-12 - 1e-12, 9.5677e-12])


def test_a_family_beyond_the_stage_count_or_a_stray_resistor_is_caught():
    elements = two_stage()
    extra = elements + [Element("c_extra", "c", "i_p", "q_p", 1e-15, "c3")]
    with pytest.raises(ModelError, match="family c3, which a 2-stage filter does not have"):
        model.check_filter(extra)
    stray = elements + [Element("r_extra", "r", "m0", "m1", 80.0, "r1")]
    with pytest.raises(ModelError, match="takes its resistor from"):
        model.check_filter(stray)
    with pytest.raises(ModelError, match="no family c3"):
        model.resized(ideal(elements), {"c3": 1e-15})


def test_outputs_at_unequal_depths_fail():
    # i_p and i_n one stage deeper than q_p and q_n
    elements = [e for e in two_stage() if e.name not in ("r_i_p", "r_i_n")]
    elements += [Element("r_i_p", "r", "deep_0", "i_p", 95.0, "r2"), Element("r_deep_0", "r", "m0", "deep_0", 95.0, "r2"),
                 Element("r_i_n", "r", "deep_2", "i_n", 95.0, "r2"), Element("r_deep_2", "r", "m2", "deep_2", 95.0, "r2")]
    with pytest.raises(ModelError, match=r"outputs lie \[2, 3\] stages from the inputs"):
        model.check_filter(elements)

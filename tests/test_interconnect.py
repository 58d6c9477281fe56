import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from cauquad.interconnect import (
    BRANCH_PREFIX, CORES, INDUCTANCE_TOLERANCE, MAX_INDUCTANCE, SEGMENT_PREFIX, LayoutError, bar_inductance,
    check, compensated_capacitance, compensation_errors, input_nets, insert_branches, layer_stack,
    metal_thickness, read_branches, read_subcircuit,
)

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "ip" / "ppf_core.spice"
SCHEMATIC3 = ROOT / "ip" / "ppf3_core.spice"
CASE = ROOT / "tests" / "cases" / "ppf_core_extracted.spice"
TOPMETAL2, TOPMETAL1, TOPVIA2, METAL5 = (134, 0), (126, 0), (133, 0), (67, 0)


def test_bar_inductance_known_value():
    # 100 um x 2 um x 3 um: 2e-7 * 1e-4 * (ln 40 + 0.50049 + 5/300) = 84.12 pH
    assert bar_inductance(100e-6, 2e-6, 3e-6) == pytest.approx(84.12e-12, rel=2e-3)


def test_bar_inductance_grows_faster_than_length():
    assert bar_inductance(24e-6, 2e-6, 3e-6) > 2 * bar_inductance(12e-6, 2e-6, 3e-6)


def test_bar_inductance_refuses_nonsense():
    with pytest.raises(ValueError):
        bar_inductance(0, 2e-6, 3e-6)


def test_compensated_capacitor_is_smaller():
    # 37 fF, 5 pH more than the inner branch, 55 GHz: 37/(1 + 0.0221) = 36.20 fF; the opposite sign gives 37.84 fF
    value = compensated_capacitance(37e-15, 5e-12, 2 * math.pi * 55e9)
    assert value == pytest.approx(36.20e-15, rel=1e-3)


def test_compensated_branch_matches_the_inner_branch():
    capacitance, inner, outer, omega = 19.4e-15, 1.5e-12, 8e-12, 2 * math.pi * 60e9
    small = compensated_capacitance(capacitance, outer - inner, omega)
    assert -1 / (omega * small) + omega * outer == pytest.approx(-1 / (omega * capacitance) + omega * inner, rel=1e-9)


# a GDS written here: metal and cuts, with a marker and a text for each piece

def metal_piece(shapes, marks, texts, layer, start, end, width, name="branch xc1a in_n TopMetal2", drawn=True):
    """A straight piece from start to end, drawn on layer and marked along its centre line."""
    (x0, y0), (x1, y1) = start, end
    half = width / 2
    if drawn:
        shapes.append((layer, (min(x0, x1) - (half if y0 != y1 else 0), min(y0, y1) - (half if x0 != x1 else 0),
                               max(x0, x1) + (half if y0 != y1 else 0), max(y0, y1) + (half if x0 != x1 else 0))))
    marks.append(("path", [start, end], width))
    texts.append((name, (x0 + x1) / 2, (y0 + y1) / 2))


def via_piece(shapes, marks, texts, layer, x, y, side, name):
    box = (x - side / 2, y - side / 2, x + side / 2, y + side / 2)
    shapes.append((layer, box))
    marks.append(("box", box, None))
    texts.append((name, x, y))


def write_gds(path, shapes, marks, texts):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ppf_core")
    for (layer, datatype), (left, bottom, right, top_edge) in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(left, bottom, right, top_edge))
    for kind, geometry, width in marks:
        if kind == "path":
            top.shapes(layout.layer(190, 0)).insert(db.DPath([db.DPoint(*point) for point in geometry], width))
        else:
            top.shapes(layout.layer(190, 0)).insert(db.DBox(*geometry))
    for string, x, y in texts:
        top.shapes(layout.layer(190, 25)).insert(db.DText(string, db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def bar_with_legs(leg_metal="TopMetal1"):
    """A 20 um TopMetal2 bar, 3 um wide, joined at each end by a TopVia2 cut to a 5.5 um leg, 2 um wide."""
    shapes, marks, texts = [], [], []
    metal_piece(shapes, marks, texts, TOPMETAL2, (0, 5.5), (20, 5.5), 3.0)
    for x in (0, 20):
        leg = {"TopMetal1": TOPMETAL1, "Metal5": METAL5}.get(leg_metal, TOPMETAL1)
        metal_piece(shapes, marks, texts, leg, (x, 0), (x, 5.5), 2.0, name=f"branch xc1a in_n {leg_metal}")
        via_piece(shapes, marks, texts, TOPVIA2, x, 5.5, 0.9, "branch xc1a in_n TopVia2")
    return shapes, marks, texts


def test_known_bar_gives_its_inductance(tmp_path):
    # 20 um x 3 um of TopMetal2, 3 um thick: 2e-7 * 20e-6 * (ln(40/6) + 0.50049 + 6/60) = 9.99 pH
    shapes, marks, texts = [], [], []
    metal_piece(shapes, marks, texts, TOPMETAL2, (0, 1.5), (20, 1.5), 3.0)
    piece = read_branches(write_gds(tmp_path / "bar.gds", shapes, marks, texts))["xc1a"].pieces[0]
    assert piece.length == pytest.approx(20e-6)
    assert piece.width == pytest.approx(3e-6)
    assert piece.thickness == pytest.approx(3e-6)
    assert piece.inductance == pytest.approx(9.99e-12, rel=2e-3)


def test_bar_and_two_legs_add_up(tmp_path):
    # bar 9.99 pH; each TopMetal1 leg, 5.5 x 2 x 2 um: 2e-7 * 5.5e-6 * (ln(11/4) + 0.50049 + 4/16.5) = 1.930 pH;
    # each TopVia2 cut, 2.80 um up through a 0.9 um square: 2e-7 * 2.8e-6 * (ln(5.6/1.8) + 0.50049 + 1.8/8.4) = 1.036 pH
    branch = read_branches(write_gds(tmp_path / "legs.gds", *bar_with_legs()))["xc1a"]
    assert len(branch.pieces) == 5
    assert sorted(piece.layer for piece in branch.pieces) == ["TopMetal1", "TopMetal1", "TopMetal2", "TopVia2", "TopVia2"]
    assert branch.inductance == pytest.approx((9.99 + 2 * 1.930 + 2 * 1.036) * 1e-12, rel=3e-3)


def test_thickness_and_via_height_come_from_the_kit():
    assert metal_thickness("TopMetal2") == pytest.approx(3.0e-6)
    assert metal_thickness("TopMetal1") == pytest.approx(2.0e-6)
    stack = layer_stack()
    # TopMetal2 sits on 4.8 um of oxide over the 2 um of TopMetal1, TopMetal1 on 1.34 um over the 0.49 um of Metal5
    assert stack.via_height("TopVia2") == pytest.approx(2.8e-6)
    assert stack.via_height("TopVia1") == pytest.approx(0.85e-6)


def test_leg_on_a_metal_the_stack_lacks_fails(tmp_path):
    gds = write_gds(tmp_path / "metal7.gds", *bar_with_legs(leg_metal="Metal7"))
    with pytest.raises(LayoutError, match="the layer stack has no conductor or via Metal7"):
        read_branches(gds)


def test_garbled_layer_stack_fails(tmp_path):
    itf = tmp_path / "stack.itf"
    itf.write_text("DIELECTRIC ox {ER=4.1}\n")
    with pytest.raises(LayoutError, match="has no thickness"):
        layer_stack(itf)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(LayoutError, match="no such GDS"):
        read_branches(tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x05not a stream at all")
    with pytest.raises(LayoutError):
        read_branches(path)


def test_text_off_its_marker_fails(tmp_path):
    shapes, marks, texts = bar_with_legs()
    texts[0] = (texts[0][0], texts[0][1] + 0.5, texts[0][2])
    with pytest.raises(LayoutError, match="0 markers of a metal piece"):
        read_branches(write_gds(tmp_path / "off.gds", shapes, marks, texts))


def test_bent_piece_fails(tmp_path):
    shapes, marks, texts = [], [], []
    shapes.append((TOPMETAL2, (0, 0, 20, 2)))
    marks.append(("path", [(0, 1), (10, 1), (20, 1.5)], 2.0))
    texts.append(("branch xc1a in_n TopMetal2", 10, 1))
    with pytest.raises(LayoutError, match="is not straight"):
        read_branches(write_gds(tmp_path / "bent.gds", shapes, marks, texts))


def test_piece_that_is_not_drawn_fails(tmp_path):
    shapes, marks, texts = [], [], []
    metal_piece(shapes, marks, texts, TOPMETAL2, (0, 1.5), (20, 1.5), 3.0, drawn=False)
    shapes.append((TOPMETAL2, (0, 0, 12, 3)))
    with pytest.raises(LayoutError, match="is not drawn in TopMetal2"):
        read_branches(write_gds(tmp_path / "short.gds", shapes, marks, texts))


def test_loose_piece_fails(tmp_path):
    shapes, marks, texts = bar_with_legs()
    metal_piece(shapes, marks, texts, TOPMETAL1, (40, 0), (40, 5), 2.0, name="branch xc1a in_n TopMetal1")
    with pytest.raises(LayoutError, match="do not join the rest of its path"):
        read_branches(write_gds(tmp_path / "loose.gds", shapes, marks, texts))


def test_garbled_branch_text_fails(tmp_path):
    shapes, marks, texts = bar_with_legs()
    texts[0] = ("branch xc1a TopMetal2", texts[0][1], texts[0][2])
    with pytest.raises(LayoutError, match="is neither 'branch CAPACITOR NET LAYER'"):
        read_branches(write_gds(tmp_path / "text.gds", shapes, marks, texts))


def test_hub_and_path_on_one_capacitor_fails(tmp_path):
    shapes, marks, texts = bar_with_legs()
    texts.append(("hub xc1a in_n", 50, 50))
    with pytest.raises(LayoutError, match="both as a hub and as a branch"):
        read_branches(write_gds(tmp_path / "hub.gds", shapes, marks, texts))


def test_inputs_follow_the_stages():
    devices = read_subcircuit(SCHEMATIC, "ppf_core")
    inputs = input_nets(devices)
    assert inputs["xc1a"] == "in_n" and inputs["xc1b"] == "in_p"
    assert inputs["xc2a"] == "m3" and inputs["xc2b"] == "m0" and inputs["xc2c"] == "m1"
    assert "xcd1" not in inputs


def test_garbled_stages_fail():
    devices = read_subcircuit(SCHEMATIC, "ppf_core")
    devices["xc2a"] = (["m3", "m0"], "cap_cmim", devices["xc2a"][2])
    with pytest.raises(LayoutError, match="both inputs of its stage"):
        input_nets(devices)


def branches_of(tmp_path, spans):
    """One bar for each capacitor in spans (capacitor: (net, bar length)), and hubs for the inner ones."""
    shapes, marks, texts = [], [], []
    for index, (capacitor, (net, length)) in enumerate(spans.items()):
        metal_piece(shapes, marks, texts, TOPMETAL2, (0, 10 * index + 1.5), (length, 10 * index + 1.5), 3.0,
                    name=f"branch {capacitor} {net} TopMetal2")
    for capacitor, net in (("xc1b", "in_p"), ("xc1d", "in_n"), ("xc2b", "m0"), ("xc2d", "m2")):
        texts.append((f"hub {capacitor} {net}", 100, 0))
    return read_branches(write_gds(tmp_path / "core.gds", shapes, marks, texts))


def test_inserted_inductor_sits_at_the_input_plate(tmp_path):
    branches = branches_of(tmp_path, {"xc1a": ("in_n", 12), "xc1c": ("in_p", 12), "xc2a": ("m3", 18), "xc2c": ("m1", 18)})
    lines = insert_branches(CASE, branches, SCHEMATIC, "tests").splitlines()
    assert lines[0].startswith("* generated by tests")
    # the crossing net is the bottom plate of xc1a, whose line goes on, and the top plate of xc2a
    assert "X7 m0 segment_xc1a cap_cmim l=7.285u" in lines
    assert "X17 segment_xc2a i_p cap_cmim l=7.395u w=1.7u" in lines
    inductors = [line.split() for line in lines if line.startswith(SEGMENT_PREFIX)]
    assert [words[:3] for words in inductors] == [["lsegment_xc1a", "in_n", "segment_xc1a"],
                                                  ["lsegment_xc1c", "in_p", "segment_xc1c"],
                                                  ["lsegment_xc2a", "m3", "segment_xc2a"],
                                                  ["lsegment_xc2c", "m1", "segment_xc2c"]]
    assert float(inductors[0][3]) == pytest.approx(branches["xc1a"].inductance, rel=1e-3)
    assert float(inductors[2][3]) > float(inductors[0][3])
    assert not any(line.startswith(BRANCH_PREFIX) for line in lines)
    assert lines.index(" ".join(inductors[-1])) < lines.index(".ends ppf_core")


def test_inner_branch_with_a_path_gets_its_own_inductor(tmp_path):
    branches = branches_of(tmp_path, {"xc1a": ("in_n", 12), "xc1c": ("in_p", 12), "xc2a": ("m3", 18), "xc2c": ("m1", 18)})
    shapes, marks, texts = [], [], []
    metal_piece(shapes, marks, texts, TOPMETAL2, (0, 1.5), (4, 1.5), 3.0, name="branch xc2b m0 TopMetal2")
    branches["xc2b"] = read_branches(write_gds(tmp_path / "inner.gds", shapes, marks, texts))["xc2b"]
    lines = insert_branches(CASE, branches, SCHEMATIC, "tests").splitlines()
    assert "X1 branch_xc2b q_p cap_cmim l=7.52u w=1.7u" in lines
    assert any(line.startswith(f"{BRANCH_PREFIX}xc2b m0 branch_xc2b ") for line in lines)


def test_missing_netlist_fails(tmp_path):
    branches = branches_of(tmp_path, {"xc1a": ("in_n", 12)})
    with pytest.raises(LayoutError, match="no such netlist"):
        insert_branches(tmp_path / "absent.spice", branches, SCHEMATIC, "tests")


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt ppf_core in_p in_n\nX0 in_n m3 cap_cmim l=4.86u w=4.86u\n")
    with pytest.raises(LayoutError, match="no complete subcircuit"):
        insert_branches(path, branches_of(tmp_path, {"xc1a": ("in_n", 12)}), SCHEMATIC, "tests")


def test_netlist_without_the_capacitor_fails(tmp_path):
    path = tmp_path / "short.spice"
    path.write_text(".subckt ppf_core in_p in_n i_p i_n q_p q_n gnd\nX0 m3 in_n cap_cmim l=4.86u w=4.86u\n.ends\n")
    with pytest.raises(LayoutError, match="0 capacitors join m0 to in_n"):
        insert_branches(path, branches_of(tmp_path, {"xc1a": ("in_n", 12)}), SCHEMATIC, "tests")


def test_path_on_a_net_that_its_capacitor_lacks_fails(tmp_path):
    with pytest.raises(LayoutError, match="xc1a has no plate on m3"):
        insert_branches(CASE, branches_of(tmp_path, {"xc1a": ("m3", 12)}), SCHEMATIC, "tests")


def test_outer_capacitor_without_a_path_fails(tmp_path):
    with pytest.raises(LayoutError, match="no path for the outer capacitors"):
        insert_branches(CASE, branches_of(tmp_path, {"xc1a": ("in_n", 12)}), SCHEMATIC, "tests")


def test_long_branch_is_caught(tmp_path):
    branches = branches_of(tmp_path, {"xc1a": ("in_n", 18), "xc1c": ("in_p", 18), "xc2a": ("m3", 13), "xc2c": ("m1", 24)})
    errors = compensation_errors(branches, SCHEMATIC)
    assert set(errors) == set(CORES["ppf_core"])
    drawn, inner, implied, capacitance, compensated = errors["xc2c"]
    assert inner == 0 and drawn > implied + INDUCTANCE_TOLERANCE
    assert compensated < capacitance
    lines, failed = check(branches, SCHEMATIC)
    assert failed
    assert any(line.startswith("xc2c") and "above 10 pH" in line for line in lines)
    assert any(line.startswith("xc2a") and line.endswith("ok") for line in lines)


def test_inner_branch_counts_against_the_excess(tmp_path):
    branches = branches_of(tmp_path, {"xc1a": ("in_n", 18), "xc1c": ("in_p", 18), "xc2a": ("m3", 13), "xc2c": ("m1", 13)})
    shapes, marks, texts = [], [], []
    metal_piece(shapes, marks, texts, TOPMETAL2, (0, 1.5), (6, 1.5), 3.0, name="branch xc2b m0 TopMetal2")
    branches["xc2b"] = read_branches(write_gds(tmp_path / "inner.gds", shapes, marks, texts))["xc2b"]
    drawn, inner, implied, _, _ = compensation_errors(branches, SCHEMATIC)["xc2a"]
    assert inner > 0
    lines, _ = check(branches, SCHEMATIC)
    excess = next(line for line in lines if line.startswith("xc2a")).split("excess ")[1].split(" pH")[0]
    assert float(excess) == pytest.approx((drawn - inner) * 1e12, abs=0.01)


def built(tmp_path, schematic):
    gds = tmp_path / f"{schematic.stem}.gds"
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "ppf_core.py"), str(schematic), str(gds)],
                         capture_output=True, text=True)
    assert run.returncode == 0, f"the layout script failed:\n{run.stdout}{run.stderr}"
    return read_branches(gds)


def test_two_stage_branches_hold_their_bound_and_their_cn(tmp_path):
    branches = built(tmp_path, SCHEMATIC)
    for capacitor, (drawn, inner, implied, _, _) in compensation_errors(branches, SCHEMATIC).items():
        assert max(drawn, inner) <= MAX_INDUCTANCE, f"a branch of {capacitor}'s stage is above 10 pH"
        assert abs(drawn - inner - implied) <= INDUCTANCE_TOLERANCE, (
            f"{capacitor} does not match its Cn: excess {(drawn - inner) * 1e12:.2f} pH, Cn sized for {implied * 1e12:.2f} pH")


def test_three_stage_cn_follow_the_drawn_branches(tmp_path):
    branches = built(tmp_path, SCHEMATIC3)
    for capacitor, (drawn, inner, implied, _, _) in compensation_errors(branches, SCHEMATIC3).items():
        assert abs(drawn - inner - implied) <= INDUCTANCE_TOLERANCE, f"{capacitor} does not match its Cn"

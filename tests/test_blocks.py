import numpy as np
import pytest

from cauquad.blocks import (DECKS, GRID, BlockError, block_settle, check_grid, fill, interpolate, placed_blocks, placement,
                            read_ac, read_printed, seeded_header, typical_header)

from test_interconnect import ROOT

TOP = ROOT / "ip" / "cauquad.spice"
HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_wcs
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=gear reltol=1e-4
.temp 85
.param vdd=1.5
"""


def test_roles_follow_the_nets_of_the_top_level():
    _, nets, roles = placement(TOP)
    assert roles["filter"][0] == "xppf" and roles["input"][0] == "xinput"
    assert roles["buffer_i"][0] == "xbuf_i" and roles["buffer_q"][0] == "xbuf_q"
    assert roles["bias"][0] == "xbias" and roles["bias"][2] == "lo_bias"
    assert nets["i_p"] == "ppf_i_p" and nets["q_n"] == "ppf_q_n"


@pytest.mark.parametrize("name", ["cauquad", "cauquad3"])
def test_a_tank_is_found_on_each_buffer_output(name):
    _, _, roles = placement(ROOT / "ip" / f"{name}.spice")
    assert roles["outputs"] == {"i": ("lo_i_p", "lo_i_n"), "q": ("lo_q_p", "lo_q_n")}
    assert {net: [(entry[0], entry[2]) for entry in found] for net, found in roles["tanks"].items()} == {
        net: [(f"xtank_{net[3:]}", "lo_tank")] for net in ("lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n")}


def test_each_wire_load_goes_with_the_block_whose_net_it_loads(tmp_path):
    _, _, roles = placement(TOP)
    assert [entry[0] for entry in roles["input_loads"]] == ["xwire_drive_p", "xwire_drive_n"]
    assert sorted(entry[0] for entry in roles["buffer_loads"]) == sorted(
        f"xwire_{net}" for net in ("ppf_i_p", "ppf_i_n", "ppf_q_p", "ppf_q_n", "lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n"))
    text = placed_blocks(tmp_path, TOP).read_text()
    input_block = text[text.index(".subckt placed_input"):text.index(".ends placed_input")]
    buffer_block = text[text.index(".subckt placed_buffers"):text.index(".ends placed_buffers")]
    assert "xwire_drive_p drive_p gnd cparasitic c=1f" in input_block and "xwire_ppf" not in input_block
    assert "xwire_lo_q_n lo_q_n gnd cparasitic c=1f" in buffer_block and "xwire_ppf_i_p" in buffer_block
    assert "xwire_drive" not in buffer_block and "xtank" not in input_block
    assert "xtank_q_p vcc gnd lo_q_p lo_tank" in buffer_block
    assert input_block.count("xbias ") == 1 and buffer_block.count("xbias ") == 1


def test_a_top_level_without_tanks_fails(tmp_path):
    top = tmp_path / "cauquad.spice"
    top.write_text("\n".join(line for line in TOP.read_text().splitlines() if "lo_tank" not in line) + "\n")
    with pytest.raises(BlockError, match="no tank on the buffer outputs lo_i_p, lo_i_n, lo_q_p, lo_q_n"):
        placement(top)
    top.write_text("\n".join(line for line in TOP.read_text().splitlines() if not line.startswith("xtank_q_n")) + "\n")
    with pytest.raises(BlockError, match="no tank on the buffer output lo_q_n$"):
        placed_blocks(tmp_path, top)


def test_an_instance_on_no_block_net_fails(tmp_path):
    top = tmp_path / "cauquad.spice"
    top.write_text(TOP.read_text().replace("* tanks", "xwire_vtail vtail gnd cparasitic c=1f\n* tanks"))
    with pytest.raises(BlockError, match="xwire_vtail .cparasitic. is on no net"):
        placement(top)


def test_a_buffer_placed_from_another_subcircuit_is_still_found(tmp_path):
    top = tmp_path / "cauquad.spice"
    top.write_text(TOP.read_text().replace("lo_q_p lo_q_n lo_buffer", "lo_q_p lo_q_n lo_buffer_q"))
    _, _, roles = placement(top)
    assert roles["buffer_q"][2] == "lo_buffer_q"


def test_a_top_level_without_the_filter_fails(tmp_path):
    top = tmp_path / "cauquad.spice"
    top.write_text("\n".join(line for line in TOP.read_text().splitlines() if "ppf_core" not in line) + "\n")
    with pytest.raises(BlockError, match="0 instances of ppf_core"):
        placement(top)


def test_the_three_stage_top_places_ppf3_core(tmp_path):
    top = tmp_path / "cauquad3.spice"
    top.write_text(TOP.read_text().replace("subckt cauquad ", "subckt cauquad3 ").replace("ends cauquad", "ends cauquad3")
                   .replace("gnd ppf_core", "gnd ppf3_core"))
    _, nets, roles = placement(top)
    assert roles["filter"][2] == "ppf3_core" and roles["input"][0] == "xinput"
    text = placed_blocks(tmp_path, top).read_text()
    assert ".subckt placed_input vcc gnd iref lo_p lo_n drive_p drive_n" in text
    assert "xbuf_q vcc gnd ppf_q_p ppf_q_n vb_buf vtail lo_q_p lo_q_n lo_buffer" in text and "ppf3_core" not in text


def test_a_top_level_with_two_filters_fails(tmp_path):
    top = tmp_path / "cauquad.spice"
    top.write_text(TOP.read_text().replace("xbias", "xppf2 drive_p drive_n a b c d gnd ppf3_core\nxbias"))
    with pytest.raises(BlockError, match="2 instances of ppf_core or ppf3_core"):
        placement(top)


def test_a_deck_is_filled_with_the_run_files_and_its_parameters(tmp_path):
    files = {"header.spice": tmp_path / "header.spice", "cells.spice": tmp_path / "cells.spice",
             "top.spice": TOP, "placed.spice": tmp_path / "placed.spice"}
    text = fill(DECKS / "buffers.spice", files, {"level": 0.4429514, "drive_n": "1"})
    assert f".include {tmp_path / 'header.spice'}\n" in text and f".include {TOP}\n" in text
    assert f".include {(DECKS.parent / 'mixer_load.spice').resolve()}\n" in text
    assert ".param level=0.442951 drive_p=0 drive_n=1" in text
    assert text.splitlines()[0].startswith("cauquad model block run") and text.rstrip().endswith(".end")
    with pytest.raises(BlockError, match="level_q_n"):
        fill(DECKS / "buffers.spice", files, {"level_q_n": 0.4})
    with pytest.raises(BlockError, match="placed.spice"):
        fill(DECKS / "rsil.spice", files)


def test_the_block_runs_take_their_window_from_one_deck():
    assert block_settle() == pytest.approx(1.2e-9)
    for deck in DECKS.glob("*.spice"):
        text = deck.read_text()
        assert "tran " not in text or "tran $&block_step $&block_stop" in text, deck.name


def test_seeded_header_takes_the_mismatch_libraries(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    text = seeded_header(header, tmp_path, 7).read_text()
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "hbt_typ_mismatch" in text
    assert "dio_tt\n" in text and "seed=7 " in text


def test_typical_header_keeps_the_transistors(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    text = typical_header(header, tmp_path).read_text()
    assert "cap_typ" in text and "res_typ" in text and "mos_tt" in text and ".temp 27" in text


def test_ac_table_with_the_wrong_columns_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("5.7e10 1 0 5.7e10 1\n")
    with pytest.raises(BlockError, match="columns"):
        read_ac(path, ["a", "b"])
    path.write_text("5.7e10 1 0\nnot a number\n")
    with pytest.raises(BlockError, match="not a table"):
        read_ac(path, ["a"])
    with pytest.raises(BlockError, match="no such"):
        read_ac(tmp_path / "none.txt", ["a"])


def test_ac_table_off_the_grid_fails(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("".join(f"{frequency:.10e} 1 0\n" for frequency in GRID))
    frequencies, vectors = read_ac(path, ["a"])
    check_grid(path, frequencies)
    assert vectors["a"] == pytest.approx(np.ones(GRID.size))
    with pytest.raises(BlockError, match="grid"):
        check_grid(path, frequencies[:-1])


def test_printed_values_are_read_or_fail(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("v(out_p) = 8.1e-01\nv(out_n) = 8.2e-01\n")
    assert read_printed(path, ["v(out_p)", "v(out_n)"]) == {"v(out_p)": 0.81, "v(out_n)": 0.82}
    path.write_text("v(out_p) = 8.1e-01\n")
    with pytest.raises(BlockError, match="cannot read"):
        read_printed(path, ["v(out_p)", "v(out_n)"])


def test_interpolation_is_linear_in_magnitude_and_phase():
    known = {57e9: 1.0 * np.exp(1j * 0.1), 64e9: 2.0 * np.exp(1j * 0.8)}
    values = interpolate(known)
    middle = int(np.argmin(np.abs(GRID - 60.5e9)))
    assert abs(values[middle]) == pytest.approx(1.5)
    assert np.angle(values[middle]) == pytest.approx(0.45)
    assert values[0] == pytest.approx(known[57e9]) and values[-1] == pytest.approx(known[64e9])

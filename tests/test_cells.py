import re
from collections import Counter
from pathlib import Path

import pytest

from cauquad.interconnect import joined_lines

ROOT = Path(__file__).resolve().parent.parent
HARNESS = ROOT / "benches" / "harness.spice"
TOPS = {"cauquad": ROOT / "ip" / "cauquad.spice", "cauquad3": ROOT / "ip" / "cauquad3.spice"}
EXTRACTED_BUFFER = ROOT / "build" / "extracted" / "lo_buffer.spice"
MERGED_BUFFER = ROOT / "build" / "netlists" / "lo_buffer.spice"
BUFFER_OUTPUTS = ("lo_i_p", "lo_i_n", "lo_q_p", "lo_q_n")


def harness_includes():
    found = re.findall(r"(?im)^\.include\s+(\S+)\s*$", HARNESS.read_text())
    return [(HARNESS.parent / path).resolve() for path in found]


def definitions(path):
    return [match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", Path(path).read_text())]


def instances(path, subcircuit):
    """(instance, nodes, model) of each x line of one subcircuit in path."""
    inside, found = False, []
    for line in joined_lines(Path(path).read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1].lower() == subcircuit
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].lower() == "x":
            positional = [word.lower() for word in words if "=" not in word]
            found.append((positional[0], positional[1:-1], positional[-1]))
    return found


def npn_count(path):
    return len(re.findall(r"(?im)^x\S*\s.*\bnpn13g2\b", "\n".join(joined_lines(Path(path).read_text()))))


def test_no_subcircuit_is_defined_twice_across_the_harness_and_the_blocks():
    files = set(harness_includes()) | set((ROOT / "ip").glob("*.spice"))
    counts = Counter(name for path in files for name in definitions(path))
    assert counts and [name for name, count in counts.items() if count > 1] == []


def test_the_harness_includes_both_tops():
    assert set(TOPS.values()) <= set(harness_includes())


def test_both_tops_place_the_same_buffer_on_each_side():
    placed = {top: {name: model for name, _, model in instances(path, top) if name.startswith("xbuf_")}
              for top, path in TOPS.items()}
    assert placed["cauquad"] == placed["cauquad3"] == {"xbuf_i": "lo_buffer", "xbuf_q": "lo_buffer"}


@pytest.mark.parametrize("top", sorted(TOPS))
def test_each_buffer_output_has_one_tank_in_the_top(top):
    tanks = [nodes for _, nodes, model in instances(TOPS[top], top) if model.startswith("lo_tank")]
    loaded = Counter(node for nodes in tanks for node in nodes if node in BUFFER_OUTPUTS)
    assert loaded == Counter(BUFFER_OUTPUTS)


def test_the_buffer_holds_no_tank_of_its_own():
    models = {model for _, _, model in instances(ROOT / "ip" / "lo_buffer.spice", "lo_buffer")}
    assert "coil" not in models and not any(model.startswith("lo_tank") for model in models)


@pytest.mark.parametrize("netlist", [EXTRACTED_BUFFER, MERGED_BUFFER], ids=["extracted", "merged"])
def test_the_extracted_buffer_keeps_every_npn13g2_instance(netlist):
    # a merged pair would take one area draw in place of two
    assert netlist.is_file(), f"{netlist} is missing; make netlists builds it"
    assert npn_count(netlist) == npn_count(ROOT / "ip" / "lo_buffer.spice") == 4


def test_the_npn13g2_count_sees_a_merged_pair(tmp_path):
    merged = tmp_path / "merged.spice"
    text = (ROOT / "ip" / "lo_buffer.spice").read_text()
    merged.write_text(re.sub(r"(?im)^xqpb .*\n", "", text).replace("xqpa out_n base_p tail gnd npn13G2 Nx=1",
                                                                 "xqpa out_n base_p tail gnd npn13G2 Nx=2"))
    assert npn_count(merged) == 3

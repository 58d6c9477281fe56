import pytest

from cauquad.extraction import ExtractionError, merge

FINGERS = """* two fingers and a bipolar
.subckt cell d g s
X0 d g s s sg13_lv_nmos ad=2p pd=10u as=1p ps=5u w=10u l=1u pre_layout=0
X1 s g d s sg13_lv_nmos ad=3p pd=12u as=4p ps=14u w=10u l=1u pre_layout=0
X2 d g s s sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=10u l=2u pre_layout=0
X3 d g s s npn13g2 nx=1
X4 d g s s npn13g2 nx=1
.ends cell
"""


def devices(text):
    return {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}


def test_fingers_of_one_device_merge_with_their_areas_on_their_own_nets():
    # net d takes X0's drain and X1's source, net s X0's source and X1's drain
    assert devices(merge(FINGERS))["X0"] == ("X0 d g s s sg13_lv_nmos w=20u l=1u pre_layout=0 ng=2 "
                                             "ad=6p as=4p pd=24u ps=17u")


def test_areas_follow_the_nets_not_the_order():
    text = FINGERS.replace("ad=3p pd=12u as=4p ps=14u", "ad=7p pd=12u as=4p ps=14u")
    merged = devices(merge(text))
    words = dict(word.split("=") for word in merged["X0"].split() if "=" in word)
    assert (words["ad"], words["as"]) == ("6p", "8p")


def test_another_length_and_every_bipolar_stay_apart():
    merged = devices(merge(FINGERS))
    assert "X1" not in merged and set(merged) == {"X0", "X2", "X3", "X4"}
    assert merged["X3"].endswith("npn13g2 nx=1") and merged["X4"].endswith("npn13g2 nx=1")


def test_a_finger_without_its_areas_fails():
    with pytest.raises(ExtractionError, match="no ad"):
        merge(FINGERS.replace("ad=2p ", ""))


def test_a_garbled_width_fails():
    with pytest.raises(ExtractionError, match="cannot read"):
        merge(FINGERS.replace("w=10u l=1u pre", "w=ten l=1u pre", 1))


CAPACITORS = """* three nets
.subckt cell a b gnd
C0 a gnd 2e-15
C1 gnd a 1f
C2 a b 0.5f
C3 b a 2.5e-16
.ends cell
"""


def test_capacitance_adds_both_orders_of_each_pair():
    from cauquad.extraction import capacitances
    to_ground, couplings = capacitances(CAPACITORS)
    assert to_ground["a"] == pytest.approx(3e-15) and "b" not in to_ground
    assert couplings == {("a", "b"): pytest.approx(0.75e-15)}


def test_capacitance_table_totals_each_net():
    from cauquad.extraction import capacitance_table
    rows = capacitance_table(CAPACITORS).splitlines()
    assert "| a | 3.00 | 3.75 | b 0.75 |" in rows and "| b | 0.00 | 0.75 | a 0.75 |" in rows


def test_a_capacitor_without_its_value_fails():
    from cauquad.extraction import capacitances
    with pytest.raises(ExtractionError):
        capacitances("C0 a gnd\n")

import pytest

from sairamp import fingers

NETLIST = """\
* test netlist
.subckt cell a b c vdd vss
X0 a g b vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=5u l=0.4u pre_layout=0
X1 b g a vdd sg13_lv_pmos ad=3p pd=8u as=5p ps=10u w=5u l=0.4u pre_layout=0
X2 a g b vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.4u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=4u pre_layout=0
X4 c c c vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=4u pre_layout=0
X5 a c b vss cap_cmim w=10u l=10u
C0 a b 1f
.ends
"""


def mos(text):
    return {line.split()[0]: line for line in text.splitlines() if fingers.parse_mos(line)}


def test_parallel_fingers_merge_with_their_areas_in_one_orientation():
    merged = mos(fingers.merge(NETLIST))
    assert set(merged) == {"X0", "X2", "X4"}
    words = dict(word.split("=") for word in merged["X0"].split()[6:])
    assert merged["X0"].split()[1:6] == ["a", "g", "b", "vdd", "sg13_lv_pmos"]
    assert fingers.value(words["w"]) == pytest.approx(10e-6)
    assert words["ng"] == "2"
    # X1's drain is X0's source, so its as joins the merged ad and its ad the merged as
    assert fingers.value(words["ad"]) == pytest.approx(6e-12)
    assert fingers.value(words["as"]) == pytest.approx(5e-12)
    assert fingers.value(words["pd"]) == pytest.approx(14e-6)
    assert fingers.value(words["ps"]) == pytest.approx(14e-6)
    assert words["pre_layout"] == "0"


def test_other_finger_widths_stay_apart_and_a_fully_shorted_device_goes():
    text = fingers.merge(NETLIST)
    assert "X3 " not in text          # all four terminals on vss
    assert "ng=1" in mos(text)["X2"]  # 2 um fingers do not join the 5 um ones
    assert "X5 a c b vss cap_cmim" in text and "C0 a b 1f" in text


def test_garbled_lines_fail():
    with pytest.raises(ValueError):
        fingers.merge("X0 a g b sg13_lv_nmos w=1u l=1u\n")
    with pytest.raises(ValueError):
        fingers.merge("X0 a g b vss sg13_lv_nmos w=1u\n")
    with pytest.raises(ValueError):
        fingers.merge("X0 a g b vss sg13_lv_nmos w=1x l=1u\n")
    with pytest.raises(ValueError):
        fingers.merge("X0 a g b vss sg13_lv_nmos w=1u\n+ l=1u\n")
    # fingers that would merge but disagree in another parameter
    with pytest.raises(ValueError, match="differs"):
        fingers.merge("X0 a g b vss sg13_lv_nmos w=1u l=1u pre_layout=0\n"
                      "X1 a g b vss sg13_lv_nmos w=1u l=1u pre_layout=1\n")


def test_command_refuses_a_file_without_subckt(tmp_path):
    source = tmp_path / "in.spice"
    source.write_text("X0 a g b vss sg13_lv_nmos w=1u l=1u\n")
    assert fingers.main([str(source), str(tmp_path / "out.spice")]) == 2
    assert fingers.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 2

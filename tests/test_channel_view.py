import pytest

from layout.channel_view import fold

NETLIST = """\
* extracted
.subckt cell vdda vss a b
X0 a g vdda vdda sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=1u l=5u
X1 vdda g a vdda sg13_lv_pmos ad=5p pd=6u as=7p ps=8u w=1u l=5u
X2 b g vdda vdda sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=1u l=4u
X4 a g vdda vdda sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=3u l=5u
X3 a g vdda vdda sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=2u l=5u ng=2
X5 a vss cap_cmim l=29u w=29u
C0 a b 1.5f
.ends
"""


def devices(text):
    found = []
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            if fields[5].endswith("mos"):
                found.append((fields[1:6], dict(field.split("=") for field in fields[6:])))
    return found


def device(text, drain, length, width):
    matches = [(nets, parameters) for nets, parameters in devices(text)
               if nets[0] == drain and float(parameters["l"]) == pytest.approx(length)
               and float(parameters["w"]) == pytest.approx(width)]
    assert len(matches) == 1
    return matches[0]


def test_parallel_units_fold_with_summed_areas():
    text = fold(NETLIST)
    assert len(devices(text)) == 3
    nets, parameters = device(text, "a", 5e-6, 4e-6)
    assert nets == ["a", "g", "vdda", "vdda", "sg13_lv_pmos"]
    assert parameters["ng"] == "4"
    # X1 has drain and source the other way round, so its source area belongs to net a
    assert float(parameters["ad"]) == pytest.approx((1 + 7 + 1) * 1e-12)
    assert float(parameters["as"]) == pytest.approx((3 + 5 + 3) * 1e-12)
    assert float(parameters["pd"]) == pytest.approx((2 + 8 + 2) * 1e-6)


def test_other_finger_width_kept_apart():
    nets, parameters = device(fold(NETLIST), "a", 5e-6, 3e-6)
    assert parameters["ng"] == "1"


def test_other_length_and_capacitors_kept():
    text = fold(NETLIST)
    nets, parameters = device(text, "b", 4e-6, 1e-6)
    assert parameters["ng"] == "1"
    assert "C0 a b 1.5f" in text
    assert "Xpart0 a vss cap_cmim l=29u w=29u" in text
    assert text.splitlines()[1] == ".subckt cell vdda vss a b"


@pytest.mark.parametrize("broken", [
    NETLIST.replace(".ends\n", ""),
    NETLIST.replace("w=2u", "w=2q"),
    NETLIST.replace("X2 b g vdda vdda", "X2 b g vdda"),
    NETLIST.replace("l=4u", "l=4u m=2"),
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(ValueError):
        fold(broken)


def test_order_of_magic_lines_does_not_matter():
    body = NETLIST.splitlines()[2:-1] + ["C1 b vss 2f"]
    shuffled = NETLIST.splitlines()[:2] + list(reversed(body)) + [".ends"]
    ordered = NETLIST.splitlines()[:2] + body + [".ends"]
    assert fold("\n".join(shuffled) + "\n") == fold("\n".join(ordered) + "\n")


def test_capacitors_sorted_and_renumbered():
    text = fold(NETLIST.replace("C0 a b 1.5f", "C7 vss b 2f $ **FLOATING\nC3 b a 1.5f"))
    capacitors = [line for line in text.splitlines() if line.startswith("C")]
    assert capacitors == ["C0 a b 1.5f", "C1 b vss 2f"]


def test_folded_devices_drop_the_pre_layout_estimate():
    for nets, parameters in devices(fold(NETLIST)):
        assert parameters["pre_layout"] == "0"


def test_flattened_copy_takes_the_block_name():
    text = fold(NETLIST.replace("cell", "cell_flat"), name="cell")
    lines = text.splitlines()
    assert lines[1] == ".subckt cell vdda vss a b"
    assert lines[-1] == ".ends cell"


def test_subcircuit_line_without_a_name_fails():
    with pytest.raises(ValueError):
        fold(NETLIST.replace(".subckt cell vdda vss a b", ".subckt"), name="cell")


CHAIN = """\
* extracted
.subckt cell vdda vss a b
X0 a g vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=1u l=5u
X1 a j1 vss rppd l=50u w=1u
X2 j2 j1 vss rppd l=50u w=1u
X3 j2 j3 vss rppd l=70u w=1u
X4 b j3 vss rppd l=40u w=1u
X5 vss vss vss rppd l=50u w=1u
X6 b t1 vss rppd l=10u w=0.5u
X7 t1 b2 vss rppd l=10u w=0.5u
X8 t1 g vss vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=1u l=5u
C0 j1 vss 1f
C1 j3 vss 2f
C2 j1 j3 3f
C3 j2 a 4f
.ends
"""


def resistors(text):
    return [line.split() for line in text.splitlines() if "rppd" in line]


def test_series_segments_merge_into_one_resistor():
    found = resistors(fold(CHAIN))
    lengths = sorted(float(fields[5].split("=")[1]) for fields in found)
    assert lengths == pytest.approx([10e-6, 10e-6, 210e-6])
    chain = next(fields for fields in found if fields[5] == "l=0.00021")
    assert sorted(chain[1:3]) == ["a", "b"]
    assert chain[3] == "vss" and chain[6] == "w=1e-06"


def test_tapped_joint_and_other_width_stay_apart():
    found = resistors(fold(CHAIN))
    ends = sorted(tuple(sorted(fields[1:3])) for fields in found if fields[6] == "w=5e-07")
    assert ends == [("b", "t1"), ("b2", "t1")]


def test_shorted_dummy_is_dropped():
    assert not any(fields[1] == fields[2] for fields in resistors(fold(CHAIN)))


def test_joint_capacitance_goes_to_the_nearer_end():
    # along 210u from a: j1 at 50u and j2 at 100u go to a, j3 at 170u to b, and j2 to a is then a short
    lines = [line for line in fold(CHAIN).splitlines() if line.startswith("C")]
    pairs = sorted((line.split()[1], line.split()[2], line.split()[3]) for line in lines)
    assert pairs == [("a", "b", "3f"), ("a", "vss", "1f"), ("b", "vss", "2f")]


def test_joints_of_a_loop_fail():
    loop = "\n".join([".subckt cell a", "X1 j3 j1 vss rppd l=50u w=1u", "X2 j1 j2 vss rppd l=50u w=1u",
                      "X3 j2 j3 vss rppd l=50u w=1u", ".ends"])
    with pytest.raises(ValueError):
        fold(loop)

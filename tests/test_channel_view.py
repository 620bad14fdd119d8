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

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
    found = {}
    for line in text.splitlines():
        if line.startswith("X"):
            fields = line.split()
            if fields[5].endswith("mos"):
                found[fields[0]] = (fields[1:6], dict(field.split("=") for field in fields[6:]))
    return found


def test_parallel_units_fold_with_summed_areas():
    folded = devices(fold(NETLIST))
    assert set(folded) == {"X0", "X2", "X4"}
    nets, parameters = folded["X0"]
    assert nets == ["a", "g", "vdda", "vdda", "sg13_lv_pmos"]
    assert float(parameters["w"]) == pytest.approx(4e-6)
    assert parameters["ng"] == "4"
    # X1 has drain and source the other way round, so its source area belongs to net a
    assert float(parameters["ad"]) == pytest.approx((1 + 7 + 1) * 1e-12)
    assert float(parameters["as"]) == pytest.approx((3 + 5 + 3) * 1e-12)
    assert float(parameters["pd"]) == pytest.approx((2 + 8 + 2) * 1e-6)


def test_other_finger_width_kept_apart():
    nets, parameters = devices(fold(NETLIST))["X4"]
    assert float(parameters["w"]) == pytest.approx(3e-6)
    assert parameters["ng"] == "1"


def test_other_length_and_capacitors_kept():
    text = fold(NETLIST)
    nets, parameters = devices(text)["X2"]
    assert float(parameters["l"]) == pytest.approx(4e-6)
    assert parameters["ng"] == "1"
    assert "C0 a b 1.5f" in text
    assert "X5 a vss cap_cmim l=29u w=29u" in text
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

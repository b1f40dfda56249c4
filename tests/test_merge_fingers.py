"""Merging of extracted fingers"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import merge_fingers  # noqa: E402

PORTS = ["tank_p", "tank_n", "band0", "vss"]
FINGERS = """* extracted
.subckt capbank_flat vss band0 tank_n tank_p
X0 a_1# band0 a_2# vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u
X1 a_2# band0 a_1# vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u
X2 a_1# band0 a_2# vss sg13_lv_nmos ad=0.38p pd=2.38u
+ as=0.38p ps=2.38u w=2u l=0.13u
X3 tank_p a_1# cap_cmim l=3.62u w=3.62u
X4 a_1# a_3# vss rhigh l=15u w=0.5u
C0 tank_p vss 10.5f
C1 a_4# vss 2f $ **FLOATING
.ends
"""


def merged_lines():
    return merge_fingers.merge(FINGERS, "capbank", PORTS).splitlines()


def test_parallel_fingers_become_one_instance_with_summed_sizes():
    print("merging three fingers drawn in both orientations")
    switches = [line for line in merged_lines() if "sg13_lv_nmos" in line]
    assert len(switches) == 1
    fields = dict(field.split("=") for field in switches[0].split()[6:])
    assert fields["ng"] == "3"
    assert float(fields["w"]) == pytest.approx(6e-6)
    # net a_1# is drain of X0 and X2 and source of X1
    assert float(fields["ad"]) + float(fields["as"]) == pytest.approx((0.38 + 0.68 + 0.38 + 0.38 + 0.38 + 0.38) * 1e-12)
    assert float(fields["ad"]) == pytest.approx((0.38 + 0.38 + 0.38) * 1e-12)
    assert float(fields["as"]) == pytest.approx((0.68 + 0.38 + 0.38) * 1e-12)
    assert fields["pre_layout"] == "0"


def test_ports_follow_the_schematic_and_caps_keep_their_value():
    print("checking port order, capacitors and the resistor's terminals")
    lines = merged_lines()
    assert lines[1] == ".subckt capbank tank_p tank_n band0 vss"
    assert any(line.split()[1:] == ["tank_p", "vss", "1.05e-14"] for line in lines if line.startswith("cw"))
    resistor = next(line for line in lines if "rhigh" in line).split()
    assert resistor[3] == "vss" and resistor[4] == "rhigh"
    capacitor = next(line for line in lines if "cap_cmim" in line).split()
    assert capacitor[1] == "tank_p" and capacitor[3] == "cap_cmim"


def test_the_element_order_of_the_extraction_does_not_change_the_netlist():
    print("merging the same netlist with its elements in reverse order")
    head, body = FINGERS.split(".subckt", 1)
    header, *elements = body.replace("\n+", " +").split("\n")
    elements = [line for line in elements if line and line != ".ends"]
    reversed_text = head + ".subckt" + header + "\n" + "\n".join(reversed(elements)).replace(" +", "\n+") + "\n.ends\n"
    assert merge_fingers.merge(reversed_text, "capbank", PORTS) == merge_fingers.merge(FINGERS, "capbank", PORTS)


def test_a_net_of_capacitors_alone_gets_a_dc_path():
    print("checking the floating resistor body")
    lines = merged_lines()
    floating = [line for line in lines if line.startswith("rfloat")]
    assert len(floating) == 1 and floating[0].endswith("0 1e15")


@pytest.mark.parametrize("broken", [
    FINGERS.replace("10.5f", "10.5q"),
    FINGERS.replace("vss band0 tank_n tank_p", "vss band0 tank_n"),
    FINGERS.replace(".ends\n", ""),
    FINGERS.replace("C0 tank_p vss 10.5f", "C0 tank_p vss"),
    FINGERS.replace("w=2u l=0.13u\n", "w=2u l=0.13u m=2\n", 1),
])
def test_an_unreadable_netlist_fails(broken):
    print("checking that a garbled netlist is refused")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(broken, "capbank", PORTS)

import pytest

from tools.wireload import NetlistError, add_mismatch_default, add_wire_loads, parse_subcircuits

CELL = """** two stages
.subckt pair a y vdd vss
N1 mid a vdd vdd pmos_lvt L=20n nfin=2
N2 mid a vss vss nmos_lvt L=20n nfin=2
N3 y mid vdd vdd pmos_lvt L=20n
+ nfin=2
N4 y mid vss vss nmos_lvt L=20n nfin=2
C1 y vss {2f*cscale}
.ends
.subckt top in out vdd vss
x1 in n1 vdd vss pair
x2 n1 out vdd vss pair
R1 out tap {1k*rscale}
.ends
"""


def loads(text):
    return [l for l in text.splitlines() if l.startswith("Cwire_")]


def test_one_load_per_local_net():
    result = loads(add_wire_loads(CELL, 1))
    assert result == [
        "Cwire_mid mid vss {0.15f*cscale}",
        "Cwire_n1 n1 vss {0.15f*cscale}",
        "Cwire_tap tap vss {0.15f*cscale}",
    ]


def test_factor_scales_value():
    result = loads(add_wire_loads(CELL, 2))
    assert all(l.endswith("{0.3f*cscale}") for l in result)
    assert len(result) == 3


def test_loads_land_inside_their_subcircuit():
    lines = add_wire_loads(CELL, 1).splitlines()
    ends = [i for i, l in enumerate(lines) if l.startswith(".ends")]
    assert lines.index("Cwire_mid mid vss {0.15f*cscale}") < ends[0]
    assert ends[0] < lines.index("Cwire_n1 n1 vss {0.15f*cscale}") < ends[1]


def test_ports_are_not_loaded():
    subcircuits = parse_subcircuits(CELL)
    assert subcircuits[0]["ports"] == ["a", "y", "vdd", "vss"]
    text = add_wire_loads(CELL, 1)
    assert "Cwire_y " not in text and "Cwire_a " not in text


def test_ground_used_without_vss_port():
    text = ".subckt rc a\nR1 a b 1k\nC1 b 0 1p\n.ends\n"
    assert loads(add_wire_loads(text, 1)) == ["Cwire_b b 0 {0.15f*cscale}"]


@pytest.mark.parametrize("text", [
    ".subckt open a\nR1 a b 1k\n",
    "R1 a b 1k\n.ends\n",
    ".subckt bad a\nQ1 a b c npn\n.ends\n",
    ".subckt bad a\nR1 a\n.ends\n",
    "",
])
def test_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        add_wire_loads(text, 1)


def test_second_pass_refused():
    once = add_wire_loads(CELL, 1)
    with pytest.raises(NetlistError):
        add_wire_loads(once, 1)


SHIFTED = """** one device
.subckt one a vss
N1 a a vss vss nmos_lvt L=20n nfin=2 delvtrand={mismatch_sigma*agauss(0,1,1)}
.ends
"""


def test_mismatch_default_precedes_the_first_subcircuit():
    lines = add_mismatch_default(SHIFTED).splitlines()
    assert lines[:3] == ["** one device", ".param mismatch_sigma=0", ".subckt one a vss"]


def test_no_mismatch_default_without_a_shifted_device():
    assert add_mismatch_default(CELL) == CELL


def test_mismatch_default_set_twice_fails():
    with pytest.raises(NetlistError):
        add_mismatch_default(add_mismatch_default(SHIFTED))

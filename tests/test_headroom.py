import pytest

import headroom

CASES = headroom.ROOT / "tests" / "cases"
NAMES = ["n.xdut.xa.nsg13_hv_nmos", "n.xdut.xb.nsg13_hv_nmos"]


def test_transistors_walk_the_hierarchy():
    found = headroom.subcircuits(CASES / "headroom_top.spice")
    roles = headroom.transistors("loumir", "xdut", found)
    assert roles == {
        "n.xdut.xblock.xm1.nsg13_hv_nmos": "",
        "n.xdut.xblock.xsw.nsg13_hv_nmos": "switch",
        "n.xdut.xblock.xres.nsg13_hv_pmos": "triode",
    }


def test_parse_print_reads_every_device():
    text = "\n".join(f"@{name}[{parameter}] = {value}" for name in NAMES
                     for parameter, value in (("vds", 0.5), ("vdss", 0.3), ("ids", 1e-4)))
    devices = headroom.parse_print(text, NAMES)
    assert devices[NAMES[0]]["vds"] - devices[NAMES[0]]["vdss"] == pytest.approx(0.2)


@pytest.mark.parametrize("text", [
    "",
    f"@{NAMES[0]}[vds] = 0.5\n@{NAMES[0]}[vdss] = 0.3\n@{NAMES[0]}[ids] = 1e-4\n",
    "\n".join(f"@{name}[{parameter}] = garbled" for name in NAMES for parameter in ("vds", "vdss", "ids")),
])
def test_parse_print_fails_on_missing_or_garbled_output(text):
    with pytest.raises(ValueError):
        headroom.parse_print(text, NAMES)


def operating_point(first, second):
    return {
        "n.xdut.xa.nsg13_hv_nmos": {"vds": first, "vdss": 0.3, "ids": 1e-4},
        "n.xdut.xb.nsg13_hv_nmos": {"vds": second, "vdss": 0.3, "ids": 1e-4},
        "n.xdut.xsw.nsg13_hv_nmos": {"vds": 0.01, "vdss": 0.3, "ids": 1e-4},
        "n.xdut.xleg.nsg13_hv_nmos": {"vds": 0.0, "vdss": 0.3, "ids": 1e-13},
        **diode_pairs(0.5, 0.5, 0.5, 0.5),
    }


def diode_pairs(diode_a, cascode_b, diode_b, cascode_a):
    return {
        "n.xdut.xm17_1.nsg13_hv_pmos": {"vds": diode_a, "vdss": 0.2, "ids": 1e-4},
        "n.xdut.xm53.nsg13_hv_pmos": {"vds": cascode_b, "vdss": 0.1, "ids": 1e-4},
        "n.xdut.xm18_1.nsg13_hv_pmos": {"vds": diode_b, "vdss": 0.2, "ids": 1e-4},
        "n.xdut.xm52.nsg13_hv_pmos": {"vds": cascode_a, "vdss": 0.1, "ids": 1e-4},
    }


@pytest.mark.parametrize("low_case, high_case", [("a_low", "a_high"), ("a_high", "a_low")])
def test_cross_sum_takes_the_worst_pair_and_case(low_case, high_case):
    results = {
        low_case: diode_pairs(0.25, 0.30, 0.40, 0.40),
        high_case: diode_pairs(0.40, 0.40, 0.20, 0.40),
    }
    total, where = headroom.cross_sum(results)
    assert total == pytest.approx(250)
    assert where == f"xm17_1 + xm53, {low_case}"


def test_cross_sum_fails_without_a_diode_pair():
    results = {"rest": {"n.xdut.xm17_1.nsg13_hv_pmos": {"vds": 0.4, "vdss": 0.2, "ids": 1e-4}}}
    with pytest.raises(ValueError):
        headroom.cross_sum(results)


@pytest.mark.parametrize("first, second, name", [(0.45, 0.35, "xdut.xb"), (0.35, 0.45, "xdut.xa")])
def test_table_picks_the_worst_device_in_either_order(first, second, name):
    results = {case: operating_point(first, second) for case in headroom.CASES}
    roles = {"n.xdut.xsw.nsg13_hv_nmos": "switch"}
    text, worst = headroom.table("tt", 1, results, roles)
    assert worst[0] == name
    assert worst[1] == pytest.approx(50)
    assert "LOW" in text


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        headroom.corner_lines("nokit_corner")


def test_input_nodes_known_answer():
    assert headroom.parse_inputs("v(ina) = 7.5e-01\nv(inb) = 6.0e-01\n") == {"ina": 0.75, "inb": 0.6}


@pytest.mark.parametrize("text", ["", "v(ina) = 0.7\n", "v(ina) = 0.7\nv(inb) = low\n"])
def test_input_nodes_missing_or_garbled_fail(text):
    with pytest.raises(ValueError):
        headroom.parse_inputs(text)

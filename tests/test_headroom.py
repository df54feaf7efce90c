import pytest

import headroom

SHOW = """
 PSP103VA: A simulator independent device loaded with OSDI
     device   n.xdut.xm1.nsg13_hv_nmos   n.xdut.xsw1.nsg13_hv_pmos
      model xm1:sg13g2_hv_nmos_ps xsw1:sg13g2_hv_pmos_ps
        vds                   0.5                   0.01
       vdss                  0.3                   0.2
        ids              1e-4                 1e-5

 r3_cmc: A simulator independent device loaded with OSDI
     device             n.xr1.nr1
      model          xr1:res_rppd
        vds             ?????????
       vdss             ?????????
        ids             ?????????
"""


def test_parse_show_reads_transistors_only():
    devices = headroom.parse_show(SHOW)
    assert set(devices) == {"n.xdut.xm1.nsg13_hv_nmos", "n.xdut.xsw1.nsg13_hv_pmos"}
    assert devices["n.xdut.xm1.nsg13_hv_nmos"]["vds"] - devices["n.xdut.xm1.nsg13_hv_nmos"]["vdss"] == pytest.approx(0.2)


@pytest.mark.parametrize("text", ["", SHOW.replace("0.5                   0.01", "0.5")])
def test_parse_show_fails_on_missing_or_garbled_output(text):
    with pytest.raises(ValueError):
        headroom.parse_show(text)


def operating_point(first, second):
    return {
        "n.xdut.xa.nsg13_hv_nmos": {"vds": first, "vdss": 0.3, "ids": 1e-4},
        "n.xdut.xb.nsg13_hv_nmos": {"vds": second, "vdss": 0.3, "ids": 1e-4},
        "n.xdut.xbypass.nsg13_hv_pmos": {"vds": 0.01, "vdss": 0.3, "ids": 1e-4},
        "n.xdut.xleg2.nsg13_hv_nmos": {"vds": 0.0, "vdss": 0.3, "ids": 1e-13},
    }


@pytest.mark.parametrize("first, second, name", [(0.45, 0.35, "xdut.xb"), (0.35, 0.45, "xdut.xa")])
def test_table_picks_the_worst_device_in_either_order(first, second, name):
    results = {case: operating_point(first, second) for case in headroom.CASES}
    _, worst = headroom.table("tt", 1, results)
    assert worst[0] == name
    assert worst[1] == pytest.approx(50)


def test_unknown_corner_fails():
    with pytest.raises(ValueError):
        headroom.corner_lines("nokit_corner")

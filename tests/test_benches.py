import math

import pytest

from benchrun import run_bench

BASE = {
    "vdd": 3.3, "hs": 1,
    "gain": 0.98, "pole": "150meg",
    "zin_a": 40, "zin_b": 60, "zout_a": "200k", "zout_b": "300k",
    "loop_pole_a": "80meg", "loop_pole_b": "40meg",
    "idd_lp": "0.3m", "idd_hs": "1.2m", "settle_tau": "1u", "start_level": 0.8,
    "well_gain": 1, "well_ka": 0, "well_kb": 0, "well_p1": "10k", "well_p2": "2meg",
}


def with_values(**changes):
    params = dict(BASE)
    params.update(changes)
    return params


def margin(pole_second, resistance):
    """Phase margin of 100/((1 + s/1 MHz)(1 + s/pole)) behind the input resistance and the 2 pF pad."""
    poles = (1e6, pole_second, 1 / (2 * math.pi * resistance * 2e-12))
    low, high = 1e6, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        gain = 100 / math.prod(math.hypot(1, middle / pole) for pole in poles)
        low, high = (middle, high) if gain > 1 else (low, middle)
    return 180 - math.degrees(sum(math.atan(low / pole) for pole in poles))


def two_pole_margin(gain, first, second):
    low, high = 1.0, 1e11
    for _ in range(300):
        middle = math.sqrt(low * high)
        found = gain / (math.hypot(1, middle / first) * math.hypot(1, middle / second))
        low, high = (middle, high) if found > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / first) + math.atan(low / second))


def differential_gain():
    """Gain with each side's output resistance against its 1 kOhm load."""
    return 0.98 * (0.5 / (1 + 1e3 / 200e3) + 0.5 / (1 + 1e3 / 300e3))


def test_ac_gain_error_and_bandwidth(tmp_path):
    figures = run_bench("ac", tmp_path, BASE)
    expected = 100 * (1 - differential_gain())
    assert figures["gain_error_pct"] == pytest.approx(expected, abs=0.05)
    assert figures["bw_mhz"] == pytest.approx(150, rel=0.05)


def test_ac_reversed_gain_is_a_large_error(tmp_path):
    figures = run_bench("ac", tmp_path, with_values(gain=-0.98))
    assert figures["gain_error_pct"] > 190


@pytest.mark.parametrize("zin_a, zin_b, zout_a, zout_b", [
    (40, 60, "200k", "300k"),
    (60, 40, "300k", "200k"),
])
def test_impedance_reports_the_worse_terminal(tmp_path, zin_a, zin_b, zout_a, zout_b):
    figures = run_bench("impedance", tmp_path, with_values(zin_a=zin_a, zin_b=zin_b, zout_a=zout_a, zout_b=zout_b))
    assert figures["zin_ohm"] == pytest.approx(60, rel=0.02)
    assert figures["zout_kohm"] == pytest.approx(200, rel=0.02)


@pytest.mark.parametrize("pole_a, pole_b, resistance", [("80meg", "40meg", 60), ("40meg", "80meg", 40)])
def test_loop_reports_the_worse_margin(tmp_path, pole_a, pole_b, resistance):
    figures = run_bench("loop", tmp_path, with_values(loop_pole_a=pole_a, loop_pole_b=pole_b))
    assert figures["pm_deg"] == pytest.approx(margin(40e6, resistance), abs=0.5)


@pytest.mark.parametrize("hs, expected", [(1, 1.2), (0, 0.3)])
def test_idd_follows_the_range(tmp_path, hs, expected):
    figures = run_bench("idd", tmp_path, with_values(hs=hs))
    assert figures["idd_ma"] == pytest.approx(expected, rel=0.01)


def test_tran_error_is_the_gain_error(tmp_path):
    figures = run_bench("tran", tmp_path, BASE)
    expected = 100 * (1 - 0.98 / (1 + 1e3 / 200e3))
    assert figures["error_pct"] == pytest.approx(expected, abs=0.2)


def test_tran_reversed_output_is_a_large_error(tmp_path):
    figures = run_bench("tran", tmp_path, with_values(gain=-0.98))
    assert figures["error_pct"] > 190


@pytest.mark.parametrize("tau", [1e-6, 2e-6])
def test_startup_settling_time(tmp_path, tau):
    figures = run_bench("startup", tmp_path, with_values(settle_tau=tau))
    lag = 3.3 / 10e-6 * tau * (1 - math.exp(-10e-6 / tau))
    expected = tau * math.log(0.8 * lag / 3.3 / 5e-3)
    assert figures["settle_us"] == pytest.approx(expected * 1e6, rel=0.05)


def test_startup_dead_state_gives_no_figure(tmp_path):
    figures = run_bench("startup", tmp_path, with_values(start_level=0))
    assert "settle_us" not in figures


@pytest.mark.parametrize("gain", [0, 0.49, -0.98])
def test_startup_without_the_step_at_the_outputs_gives_no_figure(tmp_path, gain):
    figures = run_bench("startup", tmp_path, with_values(gain=gain))
    assert "settle_us" not in figures


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_bench("ac", tmp_path, BASE, standin="no_such_standin.spice")


@pytest.mark.parametrize("well_ka, well_kb", [(4000, 0), (0, 4000)])
def test_well_reports_the_worst_bias_point(tmp_path, well_ka, well_kb):
    figures = run_bench("well", tmp_path, with_values(well_ka=well_ka, well_kb=well_kb))
    # 0.6 i_b of 250 ua into one input raises the loop gain from 100 to 160
    assert figures["pm_deg"] == pytest.approx(two_pole_margin(160, 1e4, 2e6), abs=0.1)
    assert figures["pm_deg"] < two_pole_margin(100, 1e4, 2e6) - 2


def test_well_without_a_crossing_gives_no_figure(tmp_path):
    figures = run_bench("well", tmp_path, with_values(well_gain=0.005))
    assert "pm_deg" not in figures

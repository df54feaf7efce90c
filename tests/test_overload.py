import math

import pytest

from benchrun import CASES, ROOT, run_bench, run_deck

# low-power range, so I_B = 62.5 uA and the pulse is 125 uA
IB = 62.5e-6
BASE = {
    "vdd": 3.3, "hs": 0,
    "rest_level": 0.7, "zin": "2k", "cin": 0,
    "gain_a": 0.5, "gain_b": 0.5, "tau_a": "10n", "tau_b": "10n",
}


def with_values(**changes):
    params = dict(BASE)
    params.update(changes)
    return params


def output_recovery(gain, tau):
    """Time for a lag of tau to fall from gain 2 I_B to 1% of I_B, plus half the 10 ns edge."""
    return 1e6 * (5e-9 + tau * math.log(gain * 2 / 0.01))


def test_peak_is_the_input_rise(tmp_path):
    figures = run_bench("overload", tmp_path, BASE, standin="overload_standin.spice")
    assert figures["peak_ina_v"] == pytest.approx(0.7 + 2 * IB * 2e3, abs=0.005)
    assert figures["rest_ina_v"] == pytest.approx(0.7, abs=0.005)


def test_recovery_of_the_input_node(tmp_path):
    # 2 kOhm against 100 pF: 0.25 V falls to 5 mV in ln(50) time constants
    figures = run_bench("overload", tmp_path, with_values(cin="98p", gain_a=0, gain_b=0), standin="overload_standin.spice")
    assert figures["recovery_us"] == pytest.approx(1e6 * (5e-9 + 200e-9 * math.log(50)), abs=0.015)


@pytest.mark.parametrize("tau_a, tau_b", [("100n", "50n"), ("50n", "100n")])
def test_recovery_waits_for_the_slower_output(tmp_path, tau_a, tau_b):
    figures = run_bench("overload", tmp_path, with_values(tau_a=tau_a, tau_b=tau_b), standin="overload_standin.spice")
    assert figures["recovery_us"] == pytest.approx(output_recovery(0.5, 100e-9), abs=0.015)


def test_undisturbed_run_recovers_at_once(tmp_path):
    figures = run_bench("overload", tmp_path, with_values(zin="1m", gain_a=0, gain_b=0), standin="overload_standin.spice")
    assert figures["recovery_us"] == 0
    assert figures["peak_ina_v"] == pytest.approx(0.7, abs=0.001)


def test_run_that_never_settles_fails(tmp_path):
    figures = run_bench("overload", tmp_path, with_values(tau_b="20u"), standin="overload_standin.spice")
    assert figures["recovery_us"] > 1


def test_run_that_stops_before_the_pulse_gives_no_figure(tmp_path):
    figures = run_short(tmp_path)
    assert "recovery_us" not in figures
    assert "peak_ina_v" not in figures


def run_short(workdir):
    text = (ROOT / "benches" / "overload.sp").read_text()
    text = text.replace(".include ../ip/loumir.spice", f".include {CASES / 'overload_standin.spice'}")
    text = text.replace(".include fixture.spice", f".include {ROOT / 'benches' / 'fixture.spice'}")
    assert "tran 2n $&stop_time 0 5n" in text
    text = text.replace("tran 2n $&stop_time 0 5n", "tran 2n 0.1u 0 5n")
    return run_deck(text, "overload", workdir, BASE)


CLAMP = {"vdd": 3.3, "hs": 0, "zin": 100, "clamp_g": "1u"}


@pytest.mark.parametrize("conductance", ["1u", "-1u"])
def test_clamp_leakage_is_the_worst_point_of_the_sweep(tmp_path, conductance):
    # the sweep moves ina by 100 Ohm times 0.6 I_B each way, and the stand-in clamp
    # carries 3 g times that
    figures = run_bench("clamp", tmp_path, dict(CLAMP, clamp_g=conductance), standin="clamp_standin.spice")
    assert figures["leakage_pct"] == pytest.approx(100 * 3 * 1e-6 * 100 * 0.6, rel=0.02)
    assert figures["input_high_v"] - figures["input_low_v"] == pytest.approx(100 * 1.2 * IB, rel=0.02)
    assert figures["gate_above_input_v"] == pytest.approx(1 - 3 * 100 * 0.6 * IB, abs=0.001)


def test_clamp_without_the_gate_net_fails(tmp_path):
    text = (CASES / "clamp_standin.spice").read_text().replace(" gate 1\n", " gate_moved 1\n").replace("rload gate ", "rload gate_moved ")
    standin = tmp_path / "clamp_standin_moved.spice"
    standin.write_text(text)
    with pytest.raises(RuntimeError):
        run_bench("clamp", tmp_path, CLAMP, standin=str(standin))

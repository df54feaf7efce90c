import re

import pytest

from benchrun import CASES, ROOT, run_deck

BASE = {"vdd": 3.3, "hs": 0, "sign": 1, "w0": 1, "w1": 2, "w2": 4, "w3": 8, "w4": 16}


def run_weights(workdir, standin="core_standin.spice", **changes):
    text = (ROOT / "benches" / "core_weights.sp").read_text()
    text = re.sub(r"^\.include \.\./ip/\w+\.spice\n", "", text, flags=re.MULTILINE)
    text = text.replace(".include fixture.spice", f".include {CASES / standin}\n"
                        f".include {ROOT / 'benches' / 'fixture.spice'}")
    return run_deck(text, "core_weights", workdir, dict(BASE, **changes))


def test_binary_weights_give_the_design_span(tmp_path):
    figures = run_weights(tmp_path)
    assert figures["span_low_pct"] == pytest.approx(-6.25, abs=0.01)
    assert figures["span_high_pct"] == pytest.approx(100 * 15 / 256, abs=0.01)
    assert figures["weight_error_lsb"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("w1, w2", [(4, 2), (2, 3)])
def test_a_wrong_weight_is_seen(tmp_path, w1, w2):
    figures = run_weights(tmp_path, w1=w1, w2=w2)
    lsb = (1 + w1 + w2 + 8 + 16) / 31
    expected = max(abs(weight / lsb - bit) for weight, bit in ((1, 1), (w1, 2), (w2, 4), (8, 8), (16, 16)))
    assert figures["weight_error_lsb"] == pytest.approx(expected, abs=0.01)
    assert figures["weight_error_lsb"] > 0.25


def test_swapped_outputs_turn_the_span_round(tmp_path):
    figures = run_weights(tmp_path, sign=-1)
    assert figures["span_low_pct"] == pytest.approx(6.25, abs=0.01)


def test_doubled_weights_double_the_span(tmp_path):
    figures = run_weights(tmp_path, w0=2, w1=4, w2=8, w3=16, w4=32)
    assert figures["span_low_pct"] == pytest.approx(-12.5, abs=0.02)


def test_missing_core_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_weights(tmp_path, standin="absent.spice")

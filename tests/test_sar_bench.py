from pathlib import Path

import pytest

import sar_bench
from sar_bench import LSB

CASES = Path(__file__).resolve().parent / "cases"
# 1 LSB of response in the low-power range, 0.4 * 62.5 uA / 256
LSB_RESPONSE = 97.65625e-9


def balanced_at(point, **changes):
    return sar_bench.card(beta_b=1.0 + (point - 16) * LSB, **changes)


def log(name):
    return (CASES / f"sar_bench_{name}.txt").read_text()


# expected codes

def test_design_response_at_code_0():
    # A_cd = 1 - 240/256 = 1/16 of the 0.4 I_B step, positive into the pins
    assert sar_bench.response(sar_bench.card(), 0) == pytest.approx(1.5625e-6, rel=1e-9)
    assert sar_bench.response(sar_bench.card(), 16) == pytest.approx(0, abs=1e-15)


def test_response_falls_one_lsb_a_code():
    values = sar_bench.card()
    assert sar_bench.response(values, 17) == pytest.approx(-LSB_RESPONSE, rel=1e-9)
    assert sar_bench.summed_response(values, 17) == pytest.approx(-2 * LSB_RESPONSE, rel=1e-9)


def test_thresholds():
    assert sar_bench.threshold(swap=True) == pytest.approx(-LSB_RESPONSE, rel=1e-9)
    assert sar_bench.threshold(swap=False) == pytest.approx(-LSB_RESPONSE / 2, rel=1e-9)


def test_balance_point_at_code_20():
    values = balanced_at(20.0)
    assert sar_bench.summed_response(values, 20) == pytest.approx(0, abs=1e-15)
    assert sar_bench.expected_code(values) == 20


@pytest.mark.parametrize("point, code", [
    (20.4, 20), (19.6, 20), (20.6, 21), (19.4, 19),
])
def test_rounding_to_the_nearest_code(point, code):
    assert sar_bench.expected_code(balanced_at(point)) == code


@pytest.mark.parametrize("point, code", [(0, 0), (-3, 0), (31, 31), (36, 31)])
def test_codes_saturate_at_both_ends(point, code):
    assert sar_bench.expected_code(balanced_at(point)) == code


@pytest.mark.parametrize("changes, code", [
    ({"alpha_a": 1.0 + 5 * LSB}, 21),
    ({"alpha_b": 1.0 + 5 * LSB}, 11),
])
def test_side_a_gain_raises_the_code(changes, code):
    assert sar_bench.expected_code(sar_bench.card(**changes)) == code


def test_half_mirror_sum_scales_the_trim_step():
    # the threshold stays at half the nominal LSB, a quarter code at twice the trim step, so 16.6 keeps 16
    values = sar_bench.card(alpha_5=1.0, alpha_6=1.0, alpha_a=1.0 + 0.6 * 2 * LSB)
    assert sar_bench.expected_code(values) == 16


def test_unequal_weights_move_the_code():
    assert sar_bench.expected_code(balanced_at(24)) == 24
    assert sar_bench.expected_code(balanced_at(24, weight_3=8.3, weight_4=16.4)) == 23
    assert sar_bench.expected_code(balanced_at(15.4, weight_4=15.7)) == 16


def test_weights_that_do_not_rise_are_refused():
    with pytest.raises(ValueError):
        sar_bench.expected_code(sar_bench.card(weight_4=14.0))


@pytest.mark.parametrize("sources, shift", [((1.01, 0.99), 5), ((0.99, 1.01), -5)])
def test_swapped_sources_cancel_their_mismatch(sources, shift):
    values = balanced_at(12)
    assert sar_bench.expected_code(values, sources) == 12
    assert sar_bench.expected_code(values, sources, swap=False) == 12 + shift


def test_planted_cases_cover_the_range():
    expected = [case.expected() for case in sar_bench.CASES]
    assert min(expected) == 0 and max(expected) == 31
    names = [case.name for case in sar_bench.CASES]
    assert len(set(names)) == len(names)
    mismatched = [case for case in sar_bench.CASES if case.sources[0] != case.sources[1]]
    assert mismatched
    for case in mismatched:
        unswapped = sar_bench.expected_code(case.values(), case.sources, swap=False)
        assert abs(unswapped - case.expected()) >= 3


def test_planted_cases_keep_clear_of_a_decision():
    for case in sar_bench.CASES:
        assert sar_bench.margin_lsb(case.values(), case.sources) >= 0.099, case.name


def test_card_text_gives_every_parameter_once():
    lines = sar_bench.card_text(balanced_at(20.4)).splitlines()
    assert [line.split()[0] for line in lines] == list(sar_bench.DESIGN)
    beta_b = [line for line in lines if line.startswith("beta_b ")][0].split()
    assert float(beta_b[1]) == float(beta_b[2]) == pytest.approx(1 + 4.4 / 256, rel=1e-12)


def test_unknown_card_parameter_is_refused():
    with pytest.raises(KeyError):
        sar_bench.card(alpha_7=1.0)


# log

def test_log_gives_the_found_code_and_trials():
    found, trials = sar_bench.parse_log(log("log"))
    assert found == 20
    assert [code for code, _, _ in trials] == [16, 24, 20, 22, 21]
    assert [kept for _, _, kept in trials] == [1, 0, 1, 0, 0]
    assert trials[1][1] == pytest.approx(-1.5625e-6, rel=1e-9)


@pytest.mark.parametrize("name", ["log_no_code", "log_garbled", "log_timeout", "log_short"])
def test_bad_log_raises(name):
    with pytest.raises(ValueError):
        sar_bench.parse_log(log(name))


def test_empty_log_raises():
    with pytest.raises(ValueError):
        sar_bench.parse_log("")


def test_second_result_raises():
    with pytest.raises(ValueError):
        sar_bench.parse_log(log("log") + "found 21 1\n")


# failures

@pytest.mark.parametrize("expected, found", [(20, 21), (21, 20), (0, 31), (31, 0)])
def test_unequal_codes_count_in_both_orders(expected, found):
    results = [("first", 16, 16), ("second", expected, found), ("third", 3, 3)]
    assert sar_bench.count_failures(results) == 1


def test_equal_codes_count_nothing():
    assert sar_bench.count_failures([("first", 0, 0), ("second", 31, 31)]) == 0


def test_failed_compile_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(sar_bench, "TESTBENCH", tmp_path / "missing_tb.sv")
    assert sar_bench.main(["--dir", str(tmp_path / "run")]) == 1
    assert "failures" not in capsys.readouterr().out

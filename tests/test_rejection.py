import math

import pytest

import rejection
import trim

CASES = trim.ROOT / "tests" / "cases"
LOG = (CASES / "rejection_log.txt").read_text()


def expected_cmrr(f, scale=1):
    differential = 1 / (1 + 1j * f / 50e6)
    common = scale * (0.001 + 0.01j * f / 10e6)
    return 20 * math.log10(abs(differential) / abs(common))


def test_known_answer_at_the_searched_code():
    result, code, _ = rejection.figures(LOG)
    assert code == 15
    assert result["trim_code"] == 15
    for label, f in rejection.REPORTED.items():
        assert result[f"cmrr_{label}_db"] == pytest.approx(expected_cmrr(f), abs=0.01)
    assert result["cmrr_10meg_db"] == pytest.approx(39.79, abs=0.01)
    assert result["cm_outa_10meg"] == pytest.approx(2 / math.sqrt(5), abs=1e-3)
    assert result["second_pole_mhz"] == pytest.approx(5.0, rel=0.02)


def test_midscale_is_read_apart_from_the_searched_code():
    result, _, _ = rejection.figures(LOG)
    assert result["midscale_cmrr_10meg_db"] == pytest.approx(expected_cmrr(10e6, scale=2), abs=0.01)
    assert result["cmrr_10meg_db"] - result["midscale_cmrr_10meg_db"] == pytest.approx(6.02, abs=0.01)


def test_interpolation_between_points_in_both_directions():
    rising = [(1e6, 40.0, 0.1), (1e7, 60.0, 0.9)]
    falling = [(1e6, 60.0, 0.9), (1e7, 40.0, 0.1)]
    middle = math.sqrt(1e13)
    assert rejection.at(rising, middle, 0) == pytest.approx(50.0)
    assert rejection.at(falling, middle, 0) == pytest.approx(50.0)
    assert rejection.crossing(rising, 0.5) == pytest.approx(middle, rel=1e-9)
    with pytest.raises(ValueError):
        rejection.crossing(falling, 0.5)
    with pytest.raises(ValueError):
        rejection.at(rising, 2e7, 0)


def test_searched_code_at_midscale_is_read_once():
    single = LOG.replace("trim_code = 15", "trim_code = 16")
    lines = [line for line in single.splitlines() if not line.startswith(("differential 15", "common 15"))]
    code, sweeps = rejection.parse("\n".join(lines))
    assert code == 16
    copies = [line for line in lines if line.startswith(("differential 16", "common 16"))]
    with pytest.raises(ValueError):
        rejection.parse("\n".join(lines + copies[-1:]))


def test_reversed_differential_path_fails():
    lines = []
    for line in LOG.splitlines():
        if line.startswith("differential"):
            fields = line.split()
            fields[3] = str(-float(fields[3]))
            fields[4] = str(-float(fields[4]))
            line = " ".join(fields)
        lines.append(line)
    with pytest.raises(ValueError, match="not positive"):
        rejection.figures("\n".join(lines))


@pytest.mark.parametrize("damage", ["no code", "no common sweep", "short sweep", "repeated point", "garbled"])
def test_missing_or_garbled_log_fails(damage):
    lines = LOG.splitlines()
    if damage == "no code":
        lines = [line for line in lines if not line.startswith("trim_code")]
    elif damage == "no common sweep":
        lines = [line for line in lines if not line.startswith("common 15")]
    elif damage == "short sweep":
        lines = [line for line in lines if " 1e+08 " not in line]
    elif damage == "repeated point":
        lines.append(next(line for line in lines if line.startswith("common 15")))
    else:
        lines = [line for line in lines if not line.startswith("differential 15 1e+06")]
        lines.append("differential 15 1e+06 0.9 x")
    with pytest.raises(ValueError):
        rejection.figures("\n".join(lines))


def test_held_deck_sweeps_both_drives_at_each_code(tmp_path):
    start = tmp_path / "nodeset.spice"
    start.write_text("")
    text = trim.held_deck("header.spice", "cells.spice", "* top", 3.3, 27, 0, [16, 15], start, rejection.sweep)
    assert text.count("ac dec 10 10000 1e+08") == 4
    assert 'echo "common 15 $&f_now' in text
    assert "ac dec 1 100000" not in text

import shutil
import subprocess
from pathlib import Path

import pytest

import sar_reset

CASES = Path(__file__).resolve().parent / "cases"


def log(name):
    return (CASES / f"sar_reset_{name}.txt").read_text()


def test_log_counts_unknown_and_high_impedance_bits():
    assert sar_reset.parse_log(log("log")) == (4, 4)


def test_clean_samples_count_nothing():
    text = "sample 5 0 00 10000 0 0\nsample 174 1 00 10000 0 0\nunknown 0 2\n"
    assert sar_reset.parse_log(text) == (0, 2)


@pytest.mark.parametrize("name", ["log_garbled", "log_no_count", "log_miscounted"])
def test_bad_log_raises(name):
    with pytest.raises(ValueError):
        sar_reset.parse_log(log(name))


@pytest.mark.parametrize("text", ["", "unknown 0 0\n", "sample 5 0 00 10000 0 0\nunknown 0 1\nunknown 0 1\n"])
def test_missing_or_repeated_count_raises(text):
    with pytest.raises(ValueError):
        sar_reset.parse_log(text)


def test_bench_sees_an_output_left_unreset(tmp_path, capsys):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(sar_reset.RTL, copy / "rtl")
    patched = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(CASES / "sar_reset_done_unreset.patch")],
                             capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr

    status = sar_reset.main(["--dir", str(tmp_path / "run"), "--rtl", str(copy / "rtl" / "trim_sar.sv")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert status == 0
    # done alone is unknown, at every sample
    assert int(printed["unknown_outputs"]) == int(printed["samples"]) > 0


def test_missing_rtl_exits_non_zero(tmp_path, capsys):
    status = sar_reset.main(["--dir", str(tmp_path / "run"), "--rtl", str(tmp_path / "missing.sv")])
    assert status == 1
    assert "unknown_outputs" not in capsys.readouterr().out

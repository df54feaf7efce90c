import pytest

import mc


def write(path, text):
    path.write_text(text)
    return path


def test_sample_log_known_answer(tmp_path):
    log = write(tmp_path / "command.log", "note: start\ntrim_code = 15\ncmrr_db = 55.688\ncmrr_1mhz_db = 51.2\n"
                "cmrr_10mhz_db = 44.1\ncmrr_untrimmed_db = 49.5\n")
    assert mc.read_sample(log) == {"trim_code": 15, "cmrr_db": 55.688, "cmrr_1mhz_db": 51.2,
                                   "cmrr_10mhz_db": 44.1, "cmrr_untrimmed_db": 49.5}


@pytest.mark.parametrize("text", ["", "trim_code = 15\ncmrr_db = 55.7\n",
                                  "trim_code = 15\ncmrr_db = nan\ncmrr_1mhz_db = 50\ncmrr_10mhz_db = 45\n"
                                  "cmrr_untrimmed_db = 49\n",
                                  "trim_code = 15\ncmrr_db = 55.7\ncmrr_1mhz_db = 50\ncmrr_untrimmed_db = 49\n"])
def test_incomplete_or_garbled_log_fails(tmp_path, text):
    with pytest.raises(ValueError):
        mc.read_sample(write(tmp_path / "command.log", text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mc.read_sample(tmp_path / "command.log")


def test_residual_of_40_db_is_one_percent():
    assert mc.residual_pct(40) == pytest.approx(1.0)
    assert mc.residual_pct(60) == pytest.approx(0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_summary_finds_the_worst_sample_in_either_order(order):
    samples = [{"sample": 1, "trim_code": 15, "cmrr_db": 60.0, "cmrr_1mhz_db": 50.0, "cmrr_10mhz_db": 41.0,
                "cmrr_untrimmed_db": 40.0},
               {"sample": 2, "trim_code": 17, "cmrr_db": 46.0, "cmrr_1mhz_db": 45.0, "cmrr_10mhz_db": 48.0,
                "cmrr_untrimmed_db": 40.0}][::order]
    found = mc.summary(samples)
    assert found["worst_cmrr_db"] == 46.0
    assert found["worst_sample"] == 2
    assert found["worst_1mhz_db"] == 45.0
    assert (found["worst_10mhz_db"], found["worst_10mhz_sample"]) == (41.0, 1)
    assert found["rms_untrimmed_pct"] == pytest.approx(1.0)
    assert found["codes"] == (15, 17)

import pytest

import rejection_plot

HEADER = "code,held,frequency_hz,cmrr_db,cm_outa\n"


def test_curve_of_the_searched_code(tmp_path):
    path = tmp_path / "rejection.csv"
    path.write_text(HEADER + "searched,15,1e+06,60.0,0.2\nsearched,15,1e+07,45.0,0.9\n"
                    "midscale,16,1e+06,50.0,0.2\nmidscale,16,1e+07,35.0,0.9\n")
    assert rejection_plot.read_curve(path) == [(1e6, 60.0, 0.2), (1e7, 45.0, 0.9)]
    assert rejection_plot.read_curve(path, "midscale") == [(1e6, 50.0, 0.2), (1e7, 35.0, 0.9)]


@pytest.mark.parametrize("text", [
    "",
    "code,held,frequency,cmrr_db,cm_outa\nsearched,15,1e+06,60.0,0.2\nsearched,15,1e+07,45.0,0.9\n",
    HEADER + "searched,15,1e+06,60.0,0.2\n",
    HEADER + "searched,15,1e+06,sixty,0.2\nsearched,15,1e+07,45.0,0.9\n",
])
def test_missing_or_garbled_curve_fails(tmp_path, text):
    path = tmp_path / "rejection.csv"
    path.write_text(text)
    with pytest.raises(ValueError):
        rejection_plot.read_curve(path)


def test_figures_from_the_command_log(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("trim_code = 15\ncmrr_100k_db = 90.5\ncmrr_1meg_db = 70.25\ncmrr_10meg_db = 48\n"
                    "second_pole_mhz = 5.2\nmidscale_cmrr_10meg_db = 44\n")
    found = rejection_plot.read_figures(path)
    assert found["cmrr_10meg_db"] == 48
    assert found["trim_code"] == 15
    path.write_text("trim_code = 15\ncmrr_100k_db = 90.5\n")
    with pytest.raises(ValueError):
        rejection_plot.read_figures(path)
    path.write_text("trim_code = 15\ncmrr_100k_db = 90.5\ncmrr_1meg_db = 70.25\ncmrr_10meg_db = nan\n"
                    "second_pole_mhz = 5.2\n")
    with pytest.raises(ValueError):
        rejection_plot.read_figures(path)

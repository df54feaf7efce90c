import pytest

import typical

ROWS = [
    {"name": "bandwidth_hs", "figure": "ac.bw_mhz", "min": 100, "unit": "MHz", "at": {"hs": 1}},
    {"name": "gain_error", "figure": "ac.gain_error_pct", "max": 3, "unit": "%", "at": {"hs": [0, 1]}},
]
PRINTED = """ac tt hs=0.0: reference=0.99989, bw=5.1807e+07, gain_error_pct=0.01077, bw_mhz=51.807
ac tt hs=1.0: reference=0.99978, bw=1.4883e+08, gain_error_pct=0.02161, bw_mhz=148.83
row bandwidth_hs, missed on the schematic: 51.8068 MHz (at least 100) at tt hs=0.0
"""


def test_table_puts_each_range_in_its_column():
    lines = typical.table(ROWS, typical.read_figures(PRINTED, "ac"), "extracted core").splitlines()
    assert lines[2] == "| bandwidth_hs | at least 100 MHz |  | 148.8 | extracted core |"
    assert lines[3] == "| gain_error | at most 3 % | 0.01077 | 0.02161 | extracted core |"


def test_ranges_of_a_figure_are_skipped():
    figures = typical.read_figures("loop tt hs=0.0: crossing=2.8e7..3.2e7, pm_deg=57\n"
                                   "loop tt hs=1.0: crossing=7e7, pm_deg=56\n", "loop")
    assert figures == {("loop.pm_deg", "0"): 57, ("loop.pm_deg", "1"): 56, ("loop.crossing", "1"): 7e7}


@pytest.mark.parametrize("text", ["", PRINTED.splitlines()[0], "ac tt hs=0.0: bw_mhz=fast\nac tt hs=1.0: bw_mhz=slow\n",
                                  PRINTED.replace("ac tt", "idd tt")])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(ValueError):
        typical.read_figures(text, "ac")

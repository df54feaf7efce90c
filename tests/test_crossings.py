import pytest

import crossings

ROW = {"name": "bandwidth_hs", "min": 100, "unit": "MHz", "at": {"hs": 1}}


def write(path, text):
    path.write_text(text)
    return path


@pytest.mark.parametrize("low, high", [(95.0, 120.0), (120.0, 95.0)])
def test_section_marks_a_miss_in_either_order(tmp_path, low, high):
    found = crossings.read_rows(write(tmp_path / "values.csv", (
        "row,where,value,unit,netlist\n"
        f"bandwidth_hs,ss_m40_3v6 hs=1.0,{low},MHz,schematic\n"
        f"bandwidth_hs,ff_125_3v0 hs=1.0,{high},MHz,schematic\n")))
    text = crossings.section([ROW], found)
    assert text.count("MISSED") == 1
    assert "95 MISSED" in text
    assert "- 120\n" in text


@pytest.mark.parametrize("text", ["", "row,value\nx,1\n", "row,where,value,unit,netlist\nac,ss_m40_3v6,1,%,schematic\n",
                                  "row,where,value,unit,netlist\nac,tt hs=1.0,fast,%,schematic\n"])
def test_garbled_values_fail(tmp_path, text):
    with pytest.raises(ValueError):
        crossings.read_rows(write(tmp_path / "values.csv", text))

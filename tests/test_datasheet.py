import pytest

import datasheet
import sweep

HEADER = "code,a_cd_model_pct,a_cd_transistors_pct,error_pct\n"


def write_sweep(folder, corner, hs, errors=None, name=None):
    run = folder / (name or f"{corner}_hs_{hs}")
    run.mkdir(parents=True)
    lines = [HEADER]
    for code in range(32):
        error = (errors or {}).get(code, 0.01)
        lines.append(f"{code},{(16 - code) / 2.56:.5f},{(16 - code) / 2.56 + error:.5f},{error:.5f}\n")
    (run / "sweep.csv").write_text("".join(lines))
    return run


def every_sweep(folder, **errors):
    for corner in sweep.CORNERS:
        for hs in (0, 1):
            write_sweep(folder, corner, hs, errors.get(f"{corner}_{hs}"))


def test_sweep_worst_in_both_orders(tmp_path):
    every_sweep(tmp_path, tt_0={3: 0.05, 30: 0.02}, ff_125_3v6_1={3: 0.02, 30: 0.07})
    worst = sweep.worst_errors(sweep.collect(tmp_path))
    assert worst[("tt", 0)] == (3, pytest.approx(0.05))
    assert worst[("ff_125_3v6", 1)] == (30, pytest.approx(0.07))


def test_sweep_reads_command_folder_names(tmp_path):
    for corner in sweep.CORNERS:
        for hs in (0, 1):
            write_sweep(tmp_path, corner, hs, name=f"{corner}_hs_{hs}.0")
    assert len(sweep.collect(tmp_path)) == 10


def test_sweep_missing_corner_fails(tmp_path):
    every_sweep(tmp_path)
    (tmp_path / "ss_m40_3v0_hs_1" / "sweep.csv").unlink()
    with pytest.raises(OSError):
        sweep.collect(tmp_path)


def test_sweep_missing_run_fails(tmp_path):
    every_sweep(tmp_path)
    for path in (tmp_path / "ss_m40_3v0_hs_1").iterdir():
        path.unlink()
    (tmp_path / "ss_m40_3v0_hs_1").rmdir()
    with pytest.raises(ValueError, match="ss_m40_3v0 hs=1"):
        sweep.collect(tmp_path)


def test_sweep_missing_code_fails(tmp_path):
    run = write_sweep(tmp_path, "tt", 0)
    text = (run / "sweep.csv").read_text().splitlines()
    (run / "sweep.csv").write_text("\n".join(line for line in text if not line.startswith("17,")) + "\n")
    with pytest.raises(ValueError, match="0 to 31"):
        sweep.read_sweep(run / "sweep.csv")


def test_sweep_garbled_value_fails(tmp_path):
    run = write_sweep(tmp_path, "tt", 0)
    (run / "sweep.csv").write_text((run / "sweep.csv").read_text().replace("\n5,", "\n5,x", 1))
    with pytest.raises(ValueError):
        sweep.read_sweep(run / "sweep.csv")


VALUES = """row,where,value,unit,netlist
bandwidth_hs,tt hs=1,149.5,MHz,schematic
bandwidth_hs,ss_125_3v0 hs=1,123.1,MHz,schematic
bandwidth_hs,ff_m40_3v6 hs=1,171.0,MHz,schematic
cmrr,tt hs=0 sample 1,55.0,dB,schematic
cmrr,tt hs=0 sample 2,51.0,dB,schematic
cmrr,tt hs=0 sample 3,53.0,dB,schematic
cmrr,ff_125_3v6 hs=0 sample 1,49.0,dB,schematic
core_area,the bounding box of cmff_core,135480,um2,extracted
"""


def test_values_summary_known_answer(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    values = datasheet.read_values(path)
    lines = {(name, hs): result for name, _, hs, result in
             datasheet.characteristics(values, [{"name": "bandwidth_hs", "figure": "ac.bw_mhz"},
                                                {"name": "cmrr", "figure": "trim.cmrr_db"},
                                                {"name": "core_area", "figure": "cmff_core.area_um2"}])}
    bandwidth = lines[("bandwidth_hs", 1)]
    assert (bandwidth["min"], bandwidth["min_at"]) == (123.1, "ss_125_3v0")
    assert (bandwidth["max"], bandwidth["max_at"]) == (171.0, "ff_m40_3v6")
    assert bandwidth["typ"] == 149.5
    cmrr = lines[("cmrr", 0)]
    assert (cmrr["min"], cmrr["min_at"]) == (49.0, "ff_125_3v6")
    assert cmrr["typ"] == 53.0
    assert cmrr["count"] == 4
    assert lines[("core_area", None)]["typ"] == 135480
    assert lines[("core_area", None)]["min_at"] == datasheet.PLACE


def test_summary_in_both_orders():
    forward = datasheet.summary([(1.0, "tt"), (3.0, "ss_125_3v0"), (2.0, "ff_m40_3v6")])
    backward = datasheet.summary([(2.0, "ff_m40_3v6"), (3.0, "ss_125_3v0"), (1.0, "tt")])
    for result in (forward, backward):
        assert (result["min"], result["min_at"]) == (1.0, "tt")
        assert (result["max"], result["max_at"]) == (3.0, "ss_125_3v0")


def test_row_without_figures_is_listed_as_not_run(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    lines = datasheet.characteristics(datasheet.read_values(path),
                                      [{"name": "zin_lp", "figure": "impedance.zin_ohm", "max": 800}])
    assert "not run" in datasheet.rst_table(lines, "values.csv")


def test_values_garbled_number_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("149.5", "149,5"))
    with pytest.raises(ValueError):
        datasheet.read_values(path)


def test_values_wrong_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("row,where,value", "row,place,value"))
    with pytest.raises(ValueError, match="columns"):
        datasheet.read_values(path)


def test_values_empty_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(ValueError, match="no figures"):
        datasheet.read_values(path)


def test_curve_known_answer_and_garbled(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text("".join(f" {10 ** (4 + index / 10):.6e}  {1 / (1 + index):.6e}\n" for index in range(12)))
    points = datasheet.read_curve(path)
    assert points[0] == (pytest.approx(1e4), pytest.approx(1.0))
    assert points[11][1] == pytest.approx(1 / 12)
    path.write_text(path.read_text() + " 1e9 -0.5\n")
    with pytest.raises(ValueError, match="not positive"):
        datasheet.read_curve(path)


def test_curve_too_short_fails(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text(" 1e4 1.0\n 1e5 1.0\n")
    with pytest.raises(ValueError, match="points"):
        datasheet.read_curve(path)


def test_project_rows_follow_the_specification(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "cmrr"\nfigure = "trim.cmrr_db"\nmin = 40\n')
    configuration = tmp_path / "project.toml"
    configuration.write_text('include = "limits.toml"\n[[spec]]\nname = "overload_peak"\n'
                             'figure = "overload.peak_ina_v"\nmax = 1.5\n')
    assert [spec["name"] for spec in datasheet.read_specs(limits, configuration)] == ["cmrr", "overload_peak"]


def test_project_row_named_like_a_specification_row_fails(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "cmrr"\nfigure = "trim.cmrr_db"\nmin = 40\n')
    configuration = tmp_path / "project.toml"
    configuration.write_text('[[spec]]\nname = "cmrr"\nfigure = "trim.cmrr_db"\nmin = 30\n')
    with pytest.raises(ValueError):
        datasheet.read_specs(limits, configuration)


def test_specification_rows_of_the_project_read():
    names = [spec["name"] for spec in datasheet.read_specs()]
    assert names.index("cmrr") < names.index("cmrr_10mhz")

import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import sar_flow

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / f"sar_flow_{name}").read_text()


# timing reports

def test_slow_report_gives_setup_and_hold():
    assert sar_flow.read_worst_slacks(case("timing_slow.rpt")) == (14.4083, 0.3801)


def test_worst_is_the_hold_slack_of_the_slow_report():
    assert sar_flow.worst_slack(case("timing_slow.rpt")) == 0.3801


def test_negative_setup_keeps_its_sign_and_wins():
    assert sar_flow.read_worst_slacks(case("timing_setup_negative.rpt")) == (-0.25, 0.04)
    assert sar_flow.worst_slack(case("timing_setup_negative.rpt")) == -0.25


def test_negative_hold_wins_when_it_comes_first():
    assert sar_flow.read_worst_slacks(case("timing_hold_negative.rpt")) == (3.1, -0.0125)
    assert sar_flow.worst_slack(case("timing_hold_negative.rpt")) == -0.0125


@pytest.mark.parametrize("name", [
    "timing_no_hold.rpt", "timing_garbled.rpt", "timing_unconstrained.rpt", "timing_error.rpt",
    "timing_twice.rpt", "route_clean.rpt",
])
def test_bad_timing_report_fails(name):
    with pytest.raises(sar_flow.FlowError):
        sar_flow.worst_slack(case(name))


# detailed routing

def test_clean_route_reads_the_last_count():
    assert sar_flow.read_route_violations(case("route_clean.log"), case("route_clean.rpt")) == 0


def test_route_with_violations_counts_them():
    assert sar_flow.read_route_violations(case("route_three.log"), case("route_three.rpt")) == 3


@pytest.mark.parametrize("log, report", [
    ("route_three.log", "route_clean.rpt"),
    ("route_clean.log", "route_three.rpt"),
    ("route_unfinished.log", "route_clean.rpt"),
    ("route_garbled.log", "route_clean.rpt"),
    ("route_cut.log", "route_clean.rpt"),
    ("timing_slow.rpt", "route_clean.rpt"),
])
def test_bad_route_report_fails(log, report):
    with pytest.raises(sar_flow.FlowError):
        sar_flow.read_route_violations(case(log), case(report))


# flow metrics and variables

def test_flow_metrics_pick_the_hold_slack():
    metrics = sar_flow.read_flow_metrics(case("metrics.json"))
    assert metrics == {"cell_count": 160, "die_area_um2": 13488.5, "flow_slack_ns": 0.128557}


def test_flow_metrics_pick_a_negative_setup_slack():
    assert sar_flow.read_flow_metrics(case("metrics_setup_negative.json"))["flow_slack_ns"] == -0.0421


@pytest.mark.parametrize("name", ["metrics_no_hold.json", "metrics_garbled.json"])
def test_bad_flow_metrics_fail(name):
    with pytest.raises(sar_flow.FlowError):
        sar_flow.read_flow_metrics(case(name))


def test_make_variables_are_read_as_lists():
    values = sar_flow.read_make_variables(case("variables.log"), ("SDC_FILE", "FAST_LIB_FILES"))
    assert values["SDC_FILE"] == ["/work/main/flow/trim_sar.sdc"]
    assert values["FAST_LIB_FILES"] == [
        "/opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib"]


def test_missing_make_variable_fails():
    with pytest.raises(sar_flow.FlowError):
        sar_flow.read_make_variables(case("variables.log"), ("SDC_FILE", "TYP_LIB_FILES"))


def test_missing_report_fails(tmp_path):
    with pytest.raises(sar_flow.FlowError):
        sar_flow.text(tmp_path / "5_route_drc.rpt")


# the script

def test_script_fails_without_the_flow(tmp_path):
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "missing_flow"), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(sar_flow.FLOW / "sar_flow.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "slack" not in result.stdout

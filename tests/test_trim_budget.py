import math
import os
import stat

import pytest

import trim_budget

CASES = trim_budget.ROOT / "tests" / "cases"
RUN = (CASES / "trim_budget_run.log").read_text()


# parsing

def test_parse_reads_a_run():
    result = trim_budget.parse(RUN)
    assert result["code"] == 18
    assert sorted(result["steps"]) == [16, 18, 19, 20, 24]
    assert result["steps"][16] == pytest.approx(1.5e-7)
    assert result["held_response"] == pytest.approx(-4.5e-8)
    assert result["gains"][(1, 125, "common")] == pytest.approx(0.00049 + 0j)
    assert len(result["gains"]) == 12


def test_residuals_of_a_known_run():
    full, drift = trim_budget.residuals(trim_budget.parse(RUN))
    assert full[(0, 27)] == pytest.approx(-0.178, abs=1e-9)
    assert full[(1, 125)] == pytest.approx(0.05, abs=1e-9)
    assert drift[(0, 27)] == pytest.approx(0.002, abs=1e-9)
    assert drift[(1, 125)] == pytest.approx(0.23, abs=1e-9)


def test_search_residual_of_one_lsb():
    assert trim_budget.lsb_response() == pytest.approx(0.4 * 62.5e-6 / 256, rel=1e-12)
    assert trim_budget.search_residual_pct(trim_budget.lsb_response()) == pytest.approx(100 / 256, rel=1e-12)
    assert trim_budget.search_residual_pct(-2.5e-8) == pytest.approx(-0.1, rel=1e-12)


def test_residual_keeps_its_sign_and_scale():
    assert trim_budget.residual_pct(1 + 0j, 0.002 + 0j) == pytest.approx(0.2, rel=1e-12)
    assert trim_budget.residual_pct(0.5 + 0j, -0.002 + 0j) == pytest.approx(-0.4, rel=1e-12)


def test_residual_refuses_a_reversed_differential_path():
    with pytest.raises(ValueError):
        trim_budget.residual_pct(-1 + 0j, 0.002 + 0j)


def drop(text, start):
    return "\n".join(line for line in text.splitlines() if not line.startswith(start))


@pytest.mark.parametrize("log", [
    "",
    drop(RUN, "trim_code"),
    drop(RUN, "held_response"),
    drop(RUN, "step 19"),
    drop(RUN, "ac 1 27 common"),
    RUN.replace("trim_code = 18", "trim_code = 40"),
    RUN.replace("ac 0 27 common -0.00178 0", "ac 0 27 common nan 0"),
    RUN.replace("held_response -4.50000E-08", "held_response"),
    RUN.replace("step 24 response -5.50000E-07", "step 24 response -5.5.0E-07"),
])
def test_parse_fails_on_missing_or_garbled_output(log):
    with pytest.raises(ValueError):
        trim_budget.parse(log)


# statistics

def test_sigma_is_the_sample_spread():
    assert trim_budget.sigma([2, 4, 4, 4, 5, 5, 7, 9]) == pytest.approx(math.sqrt(32 / 7), rel=1e-12)
    assert trim_budget.sigma([-0.1, 0.1]) == pytest.approx(math.sqrt(0.02), rel=1e-12)
    assert trim_budget.sigma([5.0, 5.0, 5.0]) == 0


def test_sigma_needs_two_samples():
    with pytest.raises(ValueError):
        trim_budget.sigma([0.1])


@pytest.mark.parametrize("items, expected", [
    ([("cold", 0.1), ("hot", -0.3)], ("hot", -0.3)),
    ([("hot", -0.3), ("cold", 0.1)], ("hot", -0.3)),
    ([("cold", 0.3), ("hot", 0.1)], ("cold", 0.3)),
    ([("hot", 0.1), ("cold", 0.3)], ("cold", 0.3)),
])
def test_worst_picks_the_largest_magnitude_in_either_order(items, expected):
    assert trim_budget.worst(items) == expected


def test_worst_of_nothing_raises():
    with pytest.raises(ValueError):
        trim_budget.worst([])


# netlist copies

def test_silence_marks_devices_outside_the_group():
    text = (CASES / "trim_budget_core.spice").read_text()
    silenced = trim_budget.silence(text, {"XM17_1", "XM17_2"})
    lines = silenced.splitlines()
    assert "XM17_1 A A S17 VDD sg13_hv_pmos w=4.5u l=0.5u" in lines
    assert "+ w=4.5u l=0.5u" in lines
    assert "XR17_1 VDD S17 VSS rppd w=16u l=61.3u mm_ok=0" in lines
    assert "XM23_1 S17 VSS VDD VDD sg13_hv_pmos w=20u l=0.4u mm_ok=0" in lines
    assert "XC1 A VDD cap_cmim w=30u l=30u" in lines
    assert "XLEAF VDD VSS A leaf" in lines


def test_groups_from_a_netlist(tmp_path):
    members = trim_budget.write_netlists(tmp_path, [CASES / "trim_budget_core.spice"])
    names = {key: {name for _, name in found} for key, found in members.items()}
    assert names["first_group"] == {"XM17_1", "XM17_2"}
    assert names["resistors"] == {"XR17_1"}
    assert names["switches"] == {"XM23_1"}
    assert names["second_group"] == {"XM13_1", "XM11B0_1", "XM51"}
    assert "XM19" in names["everything"] and len(names["everything"]) == 8
    leaf = (tmp_path / "second_group" / "trim_budget_leaf.spice").read_text()
    assert "XM19 A VSS VDD VDD sg13_hv_pmos w=200u l=0.5u ng=20 mm_ok=0" in leaf
    assert "XM51 B0 VDD A VSS sg13_hv_nmos w=1u l=0.45u\n" in leaf
    core = (tmp_path / "second_group" / "trim_budget_core.spice").read_text()
    assert f".include {tmp_path / 'second_group' / 'trim_budget_leaf.spice'}" in core
    assert (tmp_path / "netlist" / "trim_budget_core.spice").read_text() == \
        (CASES / "trim_budget_core.spice").read_text()


def bias_netlist(folder, name="bias.spice", instance="XM29"):
    path = folder / name
    path.write_text(f".subckt bias VDD VSS VNW\n{instance} VNW VNW VDD VNW sg13_hv_pmos w=3.6u l=0.5u\n"
                    "XR29_1 VDD VNW VSS rppd w=1u l=76.7u\n.ends bias\n")
    return path


def test_groups_span_a_second_netlist(tmp_path):
    bias = bias_netlist(tmp_path)
    members = trim_budget.write_netlists(tmp_path / "run", [CASES / "trim_budget_core.spice", bias])
    names = {key: {name for _, name in found} for key, found in members.items()}
    assert {"XM29", "XR29_1"} <= names["everything"] and len(names["everything"]) == 10
    assert not {"XM29", "XR29_1"} & (names["first_group"] | names["resistors"] | names["second_group"])
    copy = (tmp_path / "run" / "first_group" / "bias.spice").read_text()
    assert "XR29_1 VDD VNW VSS rppd w=1u l=76.7u mm_ok=0" in copy
    assert (tmp_path / "run" / "everything" / "bias.spice").read_text() == bias.read_text()


@pytest.mark.parametrize("name, instance, error", [
    ("bias.spice", "XM17_1", "instance name"),
    ("trim_budget_leaf.spice", "XM29", "file name"),
])
def test_netlists_that_clash_are_refused(tmp_path, name, instance, error):
    bias = bias_netlist(tmp_path, name, instance)
    with pytest.raises(ValueError, match=error):
        trim_budget.write_netlists(tmp_path / "run", [CASES / "trim_budget_core.spice", bias])


def test_deck_places_the_bias_and_the_core(tmp_path):
    text = trim_budget.deck([tmp_path / "cmff_core.spice", tmp_path / "cmff_bias.spice"], 7, "everything")
    lines = text.splitlines()
    assert f".include {tmp_path / 'cmff_core.spice'}" in lines
    assert f".include {tmp_path / 'cmff_bias.spice'}" in lines
    assert "xcorebias VDD 0 DA DB HS HSB VBN VBNC VNW VBPCA VBPCB VBNC2 cmff_bias" in lines
    assert "xcore VDD 0 DA DB OUTA OUTB HS HSB VNW VBPCA VBPCB VBNC2 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 cmff_core" in lines


# runs against a stand-in ngspice

def fake_ngspice(tmp_path, monkeypatch, output, code=0):
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    (tmp_path / "everything").mkdir()
    return trim_budget.GROUPS[-1]


def test_simulate_reads_a_good_run(tmp_path, monkeypatch):
    group = fake_ngspice(tmp_path, monkeypatch, RUN)
    assert trim_budget.simulate(tmp_path, group, 3)["code"] == 18
    assert ".option seed=3" in (tmp_path / "everything" / "seed_3.sp").read_text()


@pytest.mark.parametrize("output, code, error", [
    (drop(RUN, "ac 1 125"), 0, ValueError),
    ("garbage", 0, ValueError),
    (RUN, 1, RuntimeError),
    (RUN + "\nop simulation(s) aborted", 0, RuntimeError),
    (RUN + "\nError: The operating point could not be simulated successfully.", 0, RuntimeError),
])
def test_simulate_fails_on_a_bad_run(tmp_path, monkeypatch, output, code, error):
    group = fake_ngspice(tmp_path, monkeypatch, output, code)
    with pytest.raises(error):
        trim_budget.simulate(tmp_path, group, 3)

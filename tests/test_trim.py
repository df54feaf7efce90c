import math

import pytest

import trim

CASES = trim.ROOT / "tests" / "cases"


def search(tmp_path, planted, vdd=3.0, temp=125, hs=1):
    header = tmp_path / "header.spice"
    header.write_text(f"* test header\n.temp {temp}\n.param vdd={vdd}\n.param hs={hs}\n.param planted={planted}\n")
    top = tmp_path / "top.spice"
    top.write_text("* stand-in holds the top level\n")
    args = ["--header", str(header), "--netlist", str(CASES / "trim_standin.spice"), "--top", str(top),
            "--dir", str(tmp_path / "run"), "--vdd", str(vdd), "--temp", str(temp), "--hs", str(hs)]
    parser_args = trim.argparse.Namespace(header=str(header), netlist=str(CASES / "trim_standin.spice"), top=str(top),
                                          dir=str(tmp_path / "run"), vdd=vdd, temp=temp, hs=hs)
    return args, parser_args


@pytest.mark.parametrize("planted, code", [
    (0.4, 16), (-0.4, 16), (0.6, 17), (-0.6, 15),
    (-2.6, 13), (-2.4, 14), (20, 31), (-20, 0),
])
def test_search_rounds_to_the_nearest_code(tmp_path, planted, code):
    _, args = search(tmp_path, planted)
    result = trim.run(args)
    assert result["trim_code"] == code


def test_held_code_cmrr_matches_the_residual(tmp_path):
    _, args = search(tmp_path, 0.6)
    result = trim.run(args)
    for name in ("cmrr_db", "cmrr_1mhz_db", "cmrr_10mhz_db"):
        assert result[name] == pytest.approx(20 * math.log10(256 / 0.4), abs=0.05)
    assert result["cmrr_untrimmed_db"] == pytest.approx(20 * math.log10(256 / 0.6), abs=0.05)


def test_held_codes_start_at_the_run_conditions_without_the_code_nodes(tmp_path):
    _, args = search(tmp_path, 0.6)
    trim.run(args)
    values = nodeset_values(tmp_path / "run" / "nodeset_held.spice")
    assert values["vdd"] == pytest.approx(3.0)
    assert values["range"] == pytest.approx(3.0, rel=1e-2)
    assert "xdut.code" not in values
    assert "bit0" not in values and "bit4" not in values
    assert "ina" in values


def test_code_nodes_are_those_that_move():
    ramp = [{"a": 1.0, "b": 2.0, "c": 0.5}, {"a": 1.0, "b": 2.5, "c": 0.5 - 2 * trim.CODE_NODE_VOLTS}]
    assert trim.code_nodes(ramp) == {"b", "c"}
    assert trim.code_nodes(ramp[::-1]) == {"b", "c"}
    assert trim.code_nodes([ramp[0], {"a": 1.0, "b": 2.0, "c": 0.5 + trim.CODE_NODE_VOLTS / 2}]) == set()


def test_code_nodes_fail_on_unlike_points():
    with pytest.raises(ValueError):
        trim.code_nodes([{"a": 1.0}, {"b": 1.0}])


def test_main_prints_the_figures(tmp_path, capsys):
    argv, _ = search(tmp_path, -0.6)
    assert trim.main(argv) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["trim_code"] == "15"
    assert float(printed["cmrr_db"]) == pytest.approx(20 * math.log10(256 / 0.4), abs=0.05)


def test_lsb_response_of_the_low_power_range():
    assert trim.lsb_response() == pytest.approx(0.4 * 62.5e-6 / 256, rel=1e-9)
    assert trim.lsb_response(hs=1) == pytest.approx(4 * trim.lsb_response(), rel=1e-9)


def test_cmrr_known_values():
    assert trim.cmrr_db(1 + 0j, 0.01 + 0j) == pytest.approx(40, abs=1e-9)
    assert trim.cmrr_db(1 + 0j, -0.01 + 0j) == pytest.approx(40, abs=1e-9)
    assert trim.cmrr_db(2 + 0j, 0.01 + 0j) == pytest.approx(46.0206, abs=1e-3)
    assert trim.cmrr_db(1 + 0j, 0.006 + 0.008j) == pytest.approx(40, abs=1e-9)


def test_cmrr_refuses_a_reversed_differential_path():
    with pytest.raises(ValueError):
        trim.cmrr_db(-1 + 0j, 0.01 + 0j)


def gain_lines(kind, code, gains):
    return "".join(f"{kind} {code} {hertz} {gain.real} {gain.imag}\n" for hertz, gain in gains)


GOOD = ("trim_code = 15\n"
        + gain_lines("differential", 15, [("100000", 0.99), ("1000000", 0.98 - 0.1j), ("1e+07", 0.9 - 0.4j)])
        + gain_lines("common", 15, [("100000", 0.0099), ("1000000", 0.0098j), ("1e+07", 0.0985 - 0.0j)])
        + gain_lines("differential", 16, [("100000", 0.99), ("1000000", 0.98), ("1e+07", 0.9)])
        + gain_lines("common", 16, [("100000", 0.01), ("1000000", 0.02), ("1e+07", 0.2)]))


def test_parse_reads_a_good_log():
    code, gains = trim.parse(GOOD)
    assert code == 15
    assert gains[("common", 16, 100e3)] == 0.01 + 0j
    assert gains[("common", 15, 1e6)] == 0.0098j


def test_figures_of_each_frequency():
    result = trim.figures(GOOD)
    assert result["trim_code"] == 15
    assert result["cmrr_db"] == pytest.approx(40, abs=1e-9)
    assert result["cmrr_1mhz_db"] == pytest.approx(20 * math.log10(abs(0.98 - 0.1j) / 0.0098), abs=1e-9)
    assert result["cmrr_10mhz_db"] == pytest.approx(20 * math.log10(abs(0.9 - 0.4j) / 0.0985), abs=1e-9)
    assert result["cmrr_untrimmed_db"] == pytest.approx(20 * math.log10(0.99 / 0.01), abs=1e-9)


def test_figures_refuse_a_reversed_differential_path_at_10mhz():
    with pytest.raises(ValueError):
        trim.figures(GOOD.replace("differential 15 1e+07 0.9 -0.4", "differential 15 1e+07 -0.9 0.4"))


@pytest.mark.parametrize("log", [
    "",
    GOOD.replace("trim_code = 15\n", ""),
    GOOD + "trim_code = 16\n",
    GOOD.replace("common 15 100000 0.0099 0.0", "common 15 100000 0.0099 garbled"),
    GOOD.replace("differential 16 100000 0.99 0.0\n", ""),
    GOOD.replace("common 15 1000000 0.0 0.0098\n", ""),
    GOOD.replace("differential 15 1e+07 0.9 -0.4\n", ""),
    GOOD.replace("common 16 1e+07", "common 16 2e+07"),
    GOOD.replace("trim_code = 15", "trim_code = 40"),
])
def test_parse_fails_on_missing_or_garbled_output(log):
    with pytest.raises(ValueError):
        trim.parse(log)


def test_main_fails_when_ngspice_fails(tmp_path):
    argv, _ = search(tmp_path, 0.4)
    argv[argv.index("--netlist") + 1] = str(tmp_path / "missing.spice")
    assert trim.main(argv) == 1


def test_main_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HS"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        trim.main([])


START = """ina = 6.9796871747e-01
xdut.xbias.vbn = 7.1e-01
vsupply#branch = -1.4e-03
n.xdut.xm1.nsg13_hv_nmos#di = 1.2e+00
"""


def test_nodesets_from_a_start_point():
    assert trim.nodesets(START).splitlines() == [
        ".nodeset v(ina)=6.9796871747e-01",
        ".nodeset v(xdut.xbias.vbn)=7.1e-01",
    ]


@pytest.mark.parametrize("text", [
    "",
    "vsupply#branch = -1.4e-03\n",
    START.replace("7.1e-01", "seven"),
    START + "no voltage here\n",
])
def test_nodesets_fail_on_an_empty_or_garbled_start_point(text):
    with pytest.raises(ValueError):
        trim.nodesets(text)


def nodeset_values(path):
    lines = path.read_text().splitlines()
    return {line[len(".nodeset v("):line.index(")")]: float(line.split("=")[1]) for line in lines}


def test_start_point_holds_the_search_conditions(tmp_path):
    _, args = search(tmp_path, 0.4)
    trim.run(args)
    values = nodeset_values(tmp_path / "run" / "nodeset.spice")
    assert values["vdd"] == pytest.approx(3.3)
    assert values["range"] == pytest.approx(0, abs=1e-9)
    assert values["bit4"] == pytest.approx(3.3, rel=1e-3)
    assert values["bit3"] == pytest.approx(0, abs=1e-3)
    assert "v-sweep" not in values


RAW = """Title: test
Plotname: DC transfer characteristic
No. Variables: 4
No. Points: 2
Variables:
\t0\tv(v-sweep)\tvoltage
\t1\ti(vsupply)\tcurrent
\t2\tv(vdd)\tvoltage
\t3\tv(xdut.xm1#dbody)\tvoltage
Values:
 0\t0.000000000000000e+00
\t-1.0e-03
\t3.3e+00
\t1.0e+00

 1\t1.000000000000000e+00
\t-2.0e-03
\t3.0e+00
\t1.1e+00
"""


def test_raw_points_keep_node_voltages_only():
    points = trim.raw_points(RAW)
    assert points == [{"vdd": 3.3}, {"vdd": 3.0}]
    assert trim.nodeset_lines(points[-1]) == ".nodeset v(vdd)=3.000000000000e+00\n"


@pytest.mark.parametrize("text", [
    "",
    RAW.replace("No. Variables: 4", "No. Variables: 5"),
    RAW.replace("\t3.0e+00", "\tthree"),
    RAW.replace("\t2\tv(vdd)\tvoltage", "\t2\tv(vdd)"),
    RAW.replace("\t2\tv(vdd)\tvoltage", "\t2\ti(vdd)\tcurrent"),
])
def test_raw_points_fail_on_a_garbled_file(text):
    with pytest.raises(ValueError):
        trim.raw_points(text)


def test_run_fails_when_the_start_point_prints_nothing(tmp_path, monkeypatch):
    _, args = search(tmp_path, 0.4)
    monkeypatch.setattr(trim, "start_run_deck", lambda *parts: "empty start\nr1 a 0 1\n.end\n")
    with pytest.raises(RuntimeError):
        trim.run(args)

import pytest

import trim
import trim_cosim

CASES = trim.ROOT / "tests" / "cases"
LSB = trim.lsb_response()


def standin(tmp_path, planted, swap=1, sources=(1.0, 1.0)):
    header = tmp_path / "header.spice"
    header.write_text(f"* test header\n.temp 27\n.param vdd=3.3\n.param hs=0\n.param planted={planted}\n")
    top = tmp_path / "top.spice"
    top.write_text("* stand-in holds the top level\n")
    return ["--header", str(header), "--netlist", str(CASES / "trim_standin.spice"), "--top", str(top),
            "--dir", str(tmp_path / "run"), "--settle-cycles", "8", "--swap", str(swap),
            "--sources", *(str(gain) for gain in sources)]


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


# the whole loop on the behavioural stand-in, whose ideal code is 16 + planted

@pytest.mark.parametrize("planted, swap, code", [
    (0.4, 1, 16), (-0.6, 1, 15), (-2.6, 1, 13), (0.6, 0, 17), (20, 1, 31), (-20, 0, 0),
])
def test_search_through_the_logic_rounds_to_the_nearest_code(tmp_path, capsys, planted, swap, code):
    assert trim_cosim.main(standin(tmp_path, planted, swap)) == 0
    assert int(printed(capsys)["trim_code"]) == code


def test_responses_and_margin_have_their_known_values(tmp_path, capsys):
    assert trim_cosim.main(standin(tmp_path, -2.6)) == 0
    figures = printed(capsys)
    assert [int(figures[f"code_{trial}"]) for trial in range(1, 6)] == [16, 8, 12, 14, 13]
    assert float(figures["response_1"]) == pytest.approx(-2.6 * LSB, rel=0.01)
    assert float(figures["swapped_response_2"]) == pytest.approx(5.4 * LSB, rel=0.01)
    assert float(figures["margin_lsb"]) == pytest.approx(-0.1, abs=0.01)
    assert int(figures["decisions_disagree"]) == 0


@pytest.mark.parametrize("sources, swap, code", [
    ((1.005, 0.995), 1, 13), ((0.995, 1.005), 1, 13),
    ((1.005, 0.995), 0, 16), ((0.995, 1.005), 0, 11),
])
def test_swapped_sources_cancel_their_mismatch(tmp_path, capsys, sources, swap, code):
    assert trim_cosim.main(standin(tmp_path, -2.6, swap, sources)) == 0
    assert int(printed(capsys)["trim_code"]) == code


def test_unfinished_search_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(trim_cosim, "stop_time", lambda settle_cycles, swap: 2e-6)
    assert trim_cosim.main(standin(tmp_path, 0.4)) == 1


def test_main_fails_when_ngspice_fails(tmp_path):
    argv = standin(tmp_path, 0.4)
    argv[argv.index("--netlist") + 1] = str(tmp_path / "missing.spice")
    assert trim_cosim.main(argv) == 1


def test_main_fails_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(SystemExit):
        trim_cosim.main([])


# written logs

def reading(index, read, early, held, compare, plus, swapped, code):
    scale = trim_cosim.READ_SCALE
    levels = [1.2 * plus, 1.2 * swapped] + [1.2 * (code >> bit & 1) for bit in range(4, -1, -1)]
    values = [1e-6 * index, scale * read, scale * early, scale * held, 1.2 * compare] + levels
    return f"reading {index} " + " ".join(f"{value:.9e}" for value in values)


def search_log(planted, deviations=None, swap=True, offsets=(2e-7, -3e-7)):
    """An ideal search against beta_a = 1 + (code - 16 - planted)/256, with each reading's
    change over the end of its phase given by deviations (in LSB, by reading index)."""
    deviations = deviations or {}
    count = trim_cosim.phases(swap)
    limit = trim_cosim.threshold(swap)
    lines = ["Circuit: trim search by the search logic through d_cosim", ""]
    code = 0
    index = 0
    for number in range(5):
        trial = code | 1 << (4 - number)
        response = -LSB * (trial - 16 - planted)
        total = 0.0
        for plus, swapped in trim_cosim.STEP_ORDER[:count]:
            index += 1
            value = offsets[swapped] + (0.5 if plus else -0.5) * response
            total += value if plus else -value
            early = value + LSB * deviations.get(index, 0.0)
            lines.append(reading(index, value, early, total, int(total > limit), plus, swapped, trial))
        if total > limit:
            code = trial
    levels = " ".join(f"{1.2 * (code >> bit & 1):.3f}" for bit in range(4, -1, -1))
    lines.append(f"finished 2.6971e-05 {levels}")
    return "\n".join(lines) + "\n"


def test_written_log_gives_the_code_and_responses():
    figures = trim_cosim.figures(search_log(-2.6, {3: 0.02}), True)
    assert figures["trim_code"] == 13
    assert figures["response_1"] == pytest.approx(-2.6 * LSB, rel=1e-6)
    assert figures["swapped_response_3"] == pytest.approx(1.4 * LSB, rel=1e-6)
    assert figures["margin_lsb"] == pytest.approx(-0.1, abs=1e-6)
    assert figures["settle_lsb"] == pytest.approx(0.02, rel=1e-6)
    assert figures["decisions_disagree"] == 0
    assert figures["done_us"] == pytest.approx(26.971)


def test_written_log_without_swapped_sources():
    figures = trim_cosim.figures(search_log(0.6, swap=False), False)
    assert figures["trim_code"] == 17
    assert "swapped_response_1" not in figures
    assert figures["margin_lsb"] == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("deviations", [{3: 0.05, 12: -0.02}, {3: 0.02, 12: -0.05}])
def test_settling_is_the_worst_reading_in_either_order(deviations):
    figures = trim_cosim.figures(search_log(-2.6, deviations), True)
    assert figures["settle_lsb"] == pytest.approx(0.05, rel=1e-6)


@pytest.mark.parametrize("planted, margin", [(-0.55, -0.05), (-2.6, -0.1), (2.45, -0.05)])
def test_margin_is_the_closest_trial_in_either_order(planted, margin):
    assert trim_cosim.figures(search_log(planted), True)["margin_lsb"] == pytest.approx(margin, abs=1e-6)


def edit(log, index, field, value):
    lines = log.splitlines()
    for number, line in enumerate(lines):
        if line.startswith(f"reading {index} "):
            fields = line.split()
            fields[field] = value
            lines[number] = " ".join(fields)
    return "\n".join(lines) + "\n"


def test_a_decision_against_the_comparison_is_counted():
    # the comparator keeps trial 4 (code 14) and the logic does not
    log = edit(search_log(-2.6), 16, 6, "1.2")
    assert trim_cosim.figures(log, True)["decisions_disagree"] == 1


@pytest.mark.parametrize("log", [
    "",
    "\n".join(line for line in search_log(-2.6).splitlines() if not line.startswith("finished")),
    "\n".join(line for line in search_log(-2.6).splitlines() if not line.startswith("reading 7 ")),
    "\n".join(line for line in search_log(-2.6).splitlines() if line.startswith("finished")),
    edit(search_log(-2.6), 5, 9, "0.6"),
    edit(search_log(-2.6), 5, 3, "garbled"),
    edit(search_log(-2.6), 5, 7, "0.0"),
    edit(search_log(-2.6), 2, 11, "1.2"),
    edit(search_log(-2.6), 8, 5, "1.0"),
    search_log(-2.6).replace("finished 2.6971e-05 0.000 1.200 1.200 0.000 1.200",
                             "finished 2.6971e-05 0.000 1.200 1.200 1.200 1.200"),
])
def test_missing_or_garbled_log_fails(log):
    with pytest.raises(ValueError):
        trim_cosim.figures(log, True)


def test_a_search_log_read_without_its_swap_fails():
    with pytest.raises(ValueError):
        trim_cosim.figures(search_log(-2.6), False)


def test_threshold_is_half_an_lsb_for_each_pair():
    assert trim_cosim.threshold(False) == pytest.approx(-0.5 * 0.4 * 62.5e-6 / 256, rel=1e-9)
    assert trim_cosim.threshold(True) == pytest.approx(-0.4 * 62.5e-6 / 256, rel=1e-9)

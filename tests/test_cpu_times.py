import os

import pytest

import cpu_times


def make_run(build, bench, run, start, end, log="run.log"):
    folder = build / "loumir" / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / f"{log}.cmd").write_text("ngspice -b run.sp\n")
    (folder / log).write_text("done\n")
    os.utime(folder / f"{log}.cmd", (start, start))
    os.utime(folder / log, (end, end))
    return folder


def test_times_are_summed_per_bench(tmp_path):
    make_run(tmp_path, "ac", "tt_hs_1", 1000, 1003)
    make_run(tmp_path, "ac", "tt_hs_0", 2000, 2005)
    make_run(tmp_path, "loop", "tt_hs_1", 3000, 3010)
    totals, counts = cpu_times.bench_times(tmp_path)
    assert totals[("loumir", "ac")] == pytest.approx(8)
    assert counts[("loumir", "ac")] == 2
    assert totals[("loumir", "loop")] == pytest.approx(10)


def test_command_benches_are_counted(tmp_path):
    make_run(tmp_path, "trim", "tt_hs_0_sample_1", 1000, 1012, log="command.log")
    make_run(tmp_path, "trim", "tt_hs_0_sample_2", 2000, 2030, log="command.log")
    make_run(tmp_path, "ac", "tt_hs_0", 3000, 3002)
    totals, counts = cpu_times.bench_times(tmp_path)
    assert totals[("loumir", "trim")] == pytest.approx(42)
    assert counts[("loumir", "trim")] == 2
    assert totals[("loumir", "ac")] == pytest.approx(2)


def test_total_covers_every_bench_and_configuration(tmp_path, capsys):
    make_run(tmp_path, "ac", "tt_hs_1", 1000, 1003)
    make_run(tmp_path, "trim", "tt_hs_0_sample_1", 2000, 2030, log="command.log")
    core = tmp_path / "cmff_core" / "spec" / "legs" / "tt"
    core.mkdir(parents=True)
    (core / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (core / "run.log").write_text("done\n")
    os.utime(core / "run.log.cmd", (3000, 3000))
    os.utime(core / "run.log", (3000, 3100))
    assert cpu_times.main(["cpu_times", str(tmp_path)]) == 0
    total = capsys.readouterr().out.splitlines()[-1].split()
    assert total[0] == "total"
    assert int(total[1]) == 3
    assert float(total[3]) == pytest.approx(133, abs=0.1)


def test_missing_command_log_fails(tmp_path):
    folder = make_run(tmp_path, "trim", "tt_hs_0_sample_1", 1000, 1012, log="command.log")
    (folder / "command.log").unlink()
    with pytest.raises(FileNotFoundError):
        cpu_times.bench_times(tmp_path)


def test_missing_log_fails(tmp_path):
    folder = make_run(tmp_path, "ac", "tt_hs_1", 1000, 1003)
    (folder / "run.log").unlink()
    with pytest.raises(FileNotFoundError):
        cpu_times.bench_times(tmp_path)


def test_empty_build_fails(tmp_path):
    assert cpu_times.main(["cpu_times", str(tmp_path)]) == 1

import os

import pytest

import cpu_times


def make_run(build, bench, run, start, end):
    folder = build / "loumir" / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (folder / "run.log").write_text("done\n")
    os.utime(folder / "run.log.cmd", (start, start))
    os.utime(folder / "run.log", (end, end))
    return folder


def test_times_are_summed_per_bench(tmp_path):
    make_run(tmp_path, "ac", "tt_hs_1", 1000, 1003)
    make_run(tmp_path, "ac", "tt_hs_0", 2000, 2005)
    make_run(tmp_path, "loop", "tt_hs_1", 3000, 3010)
    totals, counts = cpu_times.bench_times(tmp_path)
    assert totals[("loumir", "ac")] == pytest.approx(8)
    assert counts[("loumir", "ac")] == 2
    assert totals[("loumir", "loop")] == pytest.approx(10)


def test_missing_log_fails(tmp_path):
    folder = make_run(tmp_path, "ac", "tt_hs_1", 1000, 1003)
    (folder / "run.log").unlink()
    with pytest.raises(FileNotFoundError):
        cpu_times.bench_times(tmp_path)


def test_empty_build_fails(tmp_path):
    assert cpu_times.main(["cpu_times", str(tmp_path)]) == 1

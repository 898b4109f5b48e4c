import os

import pytest

from gersc import cputime


def _log(root, bench, corner, text):
    folder = root / "gersc" / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.log").write_text(text)


def test_sums_each_bench(tmp_path):
    _log(tmp_path, "converter", "tt", "x\nTotal analysis time (seconds) = 12.5\n")
    _log(tmp_path, "converter", "slow", "Total analysis time (seconds) = 7.5\n")
    _log(tmp_path, "noload", "tt", "Total analysis time (seconds) = 3\n")
    times = cputime.bench_times(tmp_path)
    assert times["converter"] == (20.0, 2)
    assert times["noload"] == (3.0, 1)


def test_no_timing_fails(tmp_path, capsys):
    _log(tmp_path, "converter", "tt", "Total analysis time (seconds) = \n")
    assert cputime.main([str(tmp_path)]) == 1
    assert cputime.main([str(tmp_path / "missing")]) == 1


@pytest.mark.parametrize("first, second", [(600.0, 90.0), (90.0, 600.0)])
def test_longest_run_of_each_bench(tmp_path, first, second):
    _log(tmp_path, "trim", "tt_seed1", "Total analysis time (seconds) = 1\n")
    _log(tmp_path, "trim", "tt_seed2", "Total analysis time (seconds) = 1\n")
    for corner, start, end in (("tt_seed1", 1000.0, 1000.0 + first), ("tt_seed2", 1000.0, 1000.0 + second)):
        folder = tmp_path / "gersc" / "spec" / "trim" / corner
        (folder / "deck.sp").write_text("x")
        os.utime(folder / "deck.sp", (start, start))
        os.utime(folder / "run.log", (end, end))
    assert cputime.bench_walls(tmp_path)["trim"] == 600.0


def test_every_run_folder_counts_and_silent_ones_are_listed(tmp_path, capsys):
    _log(tmp_path, "bias_loop", "tt", "DC analysis done\n")
    _log(tmp_path, "trim", "tt_seed1", "Total analysis time (seconds) = 4\n")
    (tmp_path / "gersc" / "spec" / "trim" / "tt_seed1" / "trim02.log").write_text(
        "Total analysis time (seconds) = 6\n")
    times = cputime.bench_times(tmp_path)
    assert times["bias_loop"] == (0.0, 1)
    assert times["trim"] == (10.0, 1)
    assert cputime.silent_runs(tmp_path) == ["bias_loop/tt"]
    assert cputime.main([str(tmp_path)]) == 0
    assert "bias_loop/tt" in capsys.readouterr().out


def test_runs_in_folders_of_their_own_count(tmp_path):
    _log(tmp_path, "trim", "tt_sample_1", "Total analysis time (seconds) = 4\n")
    folder = tmp_path / "gersc" / "spec" / "trim" / "tt_sample_1"
    for name, seconds in (("trim01", 30), ("trim02", 200)):
        (folder / name).mkdir()
        (folder / name / f"{name}.log").write_text(f"Total analysis time (seconds) = {seconds}\n")
    assert cputime.bench_times(tmp_path)["trim"] == (234.0, 1)
    os.utime(folder / "run.log", (1000.0, 1000.0))
    os.utime(folder / "trim01" / "trim01.log", (1100.0, 1100.0))
    os.utime(folder / "trim02" / "trim02.log", (1500.0, 1500.0))
    assert cputime.bench_walls(tmp_path)["trim"] == 500.0

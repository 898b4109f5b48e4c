import pytest

from gersc import sweep


def _sample(root, corner, name, text):
    folder = root / corner / name
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


OUTPUT = "row trim_error, met\nNot a sign-off. Schematic of phase_gen, power_stage; runs in build/signoff\n"


def test_counts_passes_and_lists_misses(tmp_path):
    (tmp_path / "tt.txt").write_text(OUTPUT)
    _sample(tmp_path, "tt", "s1", "code = 7\ninsertions = 1\nerror_mv = -3.250\n")
    _sample(tmp_path, "tt", "s2", "code = 9\ninsertions = 2\nerror_mv = 19.900\n")
    _sample(tmp_path, "tt", "s3", "code = 3\ninsertions = 3\nerror_mv = 1.000\n")
    _sample(tmp_path, "tt", "s4", "code = 15\ninsertions = 1\nerror_mv = -20.500\n")
    _sample(tmp_path, "tt", "s5", "trim: no verification error was measured\n")
    output = tmp_path / "page.md"
    assert sweep.main([str(tmp_path), str(output), "# Trim"]) == 0
    text = output.read_text()
    assert "| tt | phase_gen, power_stage schematic, the rest extracted | 5 | 2 | 1 | -20.5 | 3 to 15 |" in text
    assert "- tt, s3: code 3, 3 insertions, +1.0 mV" in text
    assert "- tt, s4: code 15, 1 insertions, -20.5 mV" in text
    assert "- tt, s5: no result, trim: no verification error was measured" in text
    assert "s1:" not in text and "s2:" not in text


@pytest.mark.parametrize("first, second, expected", [(-12.0, 8.0, -12.0), (8.0, -12.0, -12.0), (12.0, -8.0, 12.0)])
def test_worst_keeps_sign_in_either_order(first, second, expected):
    samples = {"a": {"error_mv": first}, "b": {"error_mv": second}}
    assert sweep.worst(samples) == expected


def test_garbled_or_missing_input_fails(tmp_path):
    _sample(tmp_path, "tt", "s0", "code = 7\ninsertions = 1\nerror_mv = -3.2\n")
    assert sweep.main([str(tmp_path), str(tmp_path / "page.md"), "# Trim"]) == 1
    (tmp_path / "tt.txt").write_text("row trim_error, met\nSIGNOFF ERROR: another run\n")
    with pytest.raises(sweep.SweepError):
        sweep.netlists(tmp_path / "tt.txt")
    (tmp_path / "tt.txt").write_text(OUTPUT)
    assert sweep.main([str(tmp_path), str(tmp_path / "page.md"), "# Trim"]) == 0
    _sample(tmp_path, "tt", "s1", "code = 7\nerror_mv = -3.2\n")
    assert sweep.main([str(tmp_path), str(tmp_path / "page.md"), "# Trim"]) == 1
    _sample(tmp_path, "slow", "s1", "code = seven\ninsertions = 1\nerror_mv = 2\n")
    with pytest.raises(sweep.SweepError):
        sweep.read_corner(tmp_path / "slow")
    assert sweep.main([str(tmp_path / "none"), str(tmp_path / "page.md"), "# Trim"]) == 1
    (tmp_path / "fast").mkdir()
    with pytest.raises(sweep.SweepError):
        sweep.read_corner(tmp_path / "fast")

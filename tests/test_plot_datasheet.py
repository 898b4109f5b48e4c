import importlib.util
import pathlib

import pytest

from gersc.measure import MeasureError

SPEC = importlib.util.spec_from_file_location(
    "plot_datasheet", pathlib.Path(__file__).parent.parent / "tools" / "plot_datasheet.py")
plot_datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plot_datasheet)


def _run(root, name, text):
    folder = root / name
    folder.mkdir()
    (folder / "post.log").write_text(text)


def test_code_points_read_each_run(tmp_path):
    _run(tmp_path, "tt_code_0.0_iload_1e-05_vdd_3.0", "eff_pct = 56\nvout_mean = 1.06566\n")
    _run(tmp_path, "tt_code_15.0_iload_1e-05_vdd_2.7", "vout_mean = 1.13411\nripple_mv = 21\n")
    _run(tmp_path, "tt_iload_1e-06_vdd_2.7", "vout_mean = 1.2\n")
    assert plot_datasheet.code_points(tmp_path) == [(0, 3.0, 1.06566), (15, 2.7, 1.13411)]


def test_code_points_refuse_missing_figures(tmp_path):
    with pytest.raises(MeasureError):
        plot_datasheet.code_points(tmp_path)
    _run(tmp_path, "tt_code_8.0_iload_1e-05_vdd_3.0", "eff_pct = 57\n")
    with pytest.raises(MeasureError):
        plot_datasheet.code_points(tmp_path)

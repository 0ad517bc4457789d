import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def write(root, bench, corner, text, log="command.log"):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)


def test_figures_are_read_from_every_log(tmp_path):
    write(tmp_path, "model", "tt", "band 3 at 0 C: [1 2]\nbw_min_mhz = 7.5\ncpu_s = 60\n")
    write(tmp_path, "pump", "ss", "icp0_ua = 6.62\n", log="post.log")
    found = datasheet.figures(tmp_path)
    assert found["model"]["tt"] == {"bw_min_mhz": 7.5, "cpu_s": 60.0}
    assert found["pump"]["ss"]["icp0_ua"] == 6.62


def test_garbled_figure_fails(tmp_path):
    write(tmp_path, "model", "tt", "bw_min_mhz = fast\n")
    with pytest.raises(datasheet.DatasheetError, match="bw_min_mhz"):
        datasheet.figures(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.figures(tmp_path / "pll-w2")


def test_cells_side_by_side_and_not_run():
    runs = [{"model": {"tt": {"bw_min_mhz": 7.512}}}, {"model": {"tt": {"bw_min_mhz": 7.2}}}]
    assert datasheet.cell(runs, "model", "tt", "bw_min_mhz", "{:.2f}") == "7.51 / 7.20"
    assert datasheet.cell(runs, "model", "ss", "bw_min_mhz", "{:.2f}") == "not run / not run"


@pytest.mark.parametrize("second, moved", [(10.6, True), (9.4, True), (10.4, False), (9.6, False)])
def test_shifts_over_five_percent_either_way(second, moved):
    runs = [{"model": {"ss": {"bw_max_mhz": 10.0, "cpu_s": 10.0}}},
            {"model": {"ss": {"bw_max_mhz": second, "cpu_s": 20.0}}}]
    found = datasheet.shifts(runs)
    assert [entry[2] for entry in found] == (["bw_max_mhz"] if moved else [])
    if moved:
        assert found[0][5] == pytest.approx(100 * (second - 10.0) / 10.0)


def test_corner_labels():
    assert datasheet.corner_label("ss_temp_0") == "ss 0 °C"
    assert datasheet.corner_label("tt") == "tt"


def test_controller_cells_come_from_the_run_that_has_the_bench():
    runs = [{"model": {"tt": {"bw_min_mhz": 7.5}}}, {"model": {"tt": {"bw_min_mhz": 7.2}}},
            {"logic": {"tt": {"failures": 0.0}}}]
    assert datasheet.cell(runs, "logic", "tt", "failures", "{:.0f}") == "0"
    assert datasheet.cell(runs, "model", "tt", "bw_min_mhz", "{:.1f}") == "7.5 / 7.2"
    assert datasheet.cell(runs, "flow", "tt", "cells", "{:.0f}") == "not run / not run / not run"


def test_level_0_figures_come_from_the_loop_bench():
    runs = [{"loop": {"ss": {"k_lock_per_v": 2.7, "k_lock_low_per_v": 3.0, "model_error_low_pct": 6.0}}},
            {"loop": {"ss": {"k_lock_per_v": 2.7, "k_lock_low_per_v": 3.3, "model_error_low_pct": 9.0}}}]
    assert [entry[2] for entry in datasheet.shifts(runs)] == ["k_lock_low_per_v"]
    table = next(rows for title, bench, _, rows in datasheet.TABLES if title.startswith("Closed loop at level 0"))
    assert {name for _, name, _ in table} == {"model_error_low_pct", "band_low", "icp_code_low", "vctrl_lock_low_v",
                                             "k_lock_low_per_v"}
    assert not any(bench == "loop_low" for _, bench, _, _ in datasheet.TABLES)
